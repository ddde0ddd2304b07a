# Layouts of the drawn blocks, from their klayout.db scripts

KLAYOUT ?= klayout
DRAWN := sw_opamp sw_trimdac

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd output=$@

.PHONY: gds
gds: $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).py),build/gds/$(cell).gds))
