# spelt-whip: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk

.PHONY: all sim test pytest signoff clean

all: build/trim_search.vvp merged macro

# whole bench at typical, for a quick look
sim: build/trim_search.vvp merged
	$(SIGNOFF) sim signoff/spelt_whip.toml whole --corner tt

# everything from source, the project's own tests, then sign-off on each configuration
test: build/trim_search.vvp merged macro logic-tb pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/trim_search.vvp merged macro
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
