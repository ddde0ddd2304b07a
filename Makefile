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

# everything from source, the project's own tests, then the release sign-off of each configuration
test: build/trim_search.vvp merged macro logic-tb pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# At a release only rows recorded as out of reach may stand open, and those print SIGNOFF OPEN with exit 0.
signoff: build/trim_search.vvp merged macro
	@for config in $(CONFIGS); do echo "== signoff run --release $$config"; $(SIGNOFF) run --release $$config || exit 1; done

clean:
	rm -rf build
