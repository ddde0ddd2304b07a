# Layouts of the drawn blocks, from their klayout.db scripts

KLAYOUT ?= klayout
DRAWN := sw_opamp sw_trimdac sw_dcfb sw_latch sw_bias

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd output=$@

# The assembled macro and its LEF abstract, from one script over the five blocks' GDS
build/gds/spelt_whip.gds build/lef/spelt_whip.lef &: layout/spelt_whip.py layout/sky130.py $(DRAWN:%=build/gds/%.gds)
	@mkdir -p build/gds build/lef
	$(KLAYOUT) -zz -r $< -rd output=build/gds/spelt_whip.gds -rd lef=build/lef/spelt_whip.lef

.PHONY: gds merged macro
macro: build/gds/spelt_whip.gds

gds: $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).py),build/gds/$(cell).gds))

# Magic's extraction with the parallel fingers merged, for the whole-circuit benches
build/merged/%.spice: build/gds/%.gds spice/%.spice signoff/%.toml scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

merged: $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).py),build/merged/$(cell).spice))

# merged extraction against Magic's finger by finger, at the two extreme corners (doc/layout.rst)
FINGERS_SIM = $(SIGNOFF) sim signoff/spelt_whip.toml dac ac stb --corner ss_hot,ff_cold --samples 0 -j 4

# sim exits non-zero on a missed row (gain_1mhz is pending at ff_cold), so the table reads the figures from
# the run logs and fails on any that is missing.
.PHONY: fingers
fingers: merged
	rm -rf build/signoff/fingers_extracted build/signoff/fingers_merged
	-$(FINGERS_SIM) -D netlist=extracted --out build/signoff/fingers_extracted
	-$(FINGERS_SIM) -D netlist=merged --out build/signoff/fingers_merged
	$(PYTHON) scripts/fingers.py build/signoff/fingers_extracted build/signoff/fingers_merged

# pictures of the layouts for doc/, made by scripts/layout_png.py and committed
.PHONY: layout-png
layout-png: $(foreach cell,$(DRAWN),build/gds/$(cell).gds) build/gds/spelt_whip.gds
	for cell in $(DRAWN) spelt_whip; do test -f layout/$$cell.py || continue; $(KLAYOUT) -zz -r scripts/layout_png.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png; done

# datasheet plots from the ac, noise and dac benches at every corner
.PHONY: plots
plots: build/trim_search.vvp merged
	for bench in ac noise; do $(SIGNOFF) sim signoff/spelt_whip.toml $$bench; done
	$(SIGNOFF) sim signoff/spelt_whip.toml dac --samples 0
	$(PYTHON) scripts/plots.py

# long records on the model, with the parameters of the last model bench run (doc/records.rst)
.PHONY: records
records:
	$(PYTHON) scripts/records.py | tee build/records.txt
