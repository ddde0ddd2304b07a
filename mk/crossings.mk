# Block benches at the crossings of the ranges, outside CI; logs, a summary and the table of doc/crossings.rst
# in build/crossings/
# Each crossing is one run, so `make -j5 crossings` takes them side by side. A run exits non-zero on a missed
# row (gain_1mhz at the low MIM corner), so the summary reads the rows from the logs and fails on a log without,
# and scripts/crossings.py fails on a row of these benches that has no value at any crossing.

CROSSINGS := ff_hot_low ff_hot_high ss_cold_high ss_passives_low ff_passives_high
CROSSING_BENCHES := ac stb startup dac latch trimstep shift lowband powerdown tail

.PHONY: crossings $(CROSSINGS:%=crossing-%)
crossings: $(CROSSINGS:%=crossing-%)
	@for corner in $(CROSSINGS); do grep -h '^row ' build/crossings/$$corner.log; done > build/crossings/summary.txt
	@cat build/crossings/summary.txt
	@for corner in $(CROSSINGS); do grep -q '^row ' build/crossings/$$corner.log || { echo "$$corner printed no rows"; exit 1; }; done
	$(PYTHON) scripts/crossings.py --benches "$(CROSSING_BENCHES)" crossings/spelt_whip_crossings.toml build/crossings \
	  $(CROSSINGS) > build/crossings/table.rst

$(CROSSINGS:%=crossing-%): crossing-%: build/trim_search.vvp merged
	@mkdir -p build/crossings
	-$(SIGNOFF) sim crossings/spelt_whip_crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1

# Headroom of the op-amp's current sources and cascodes on the schematic, at every corner, outside CI
.PHONY: headroom
headroom:
	$(SIGNOFF) sim crossings/spelt_whip_crossings.toml headroom --schematic --samples 0

# Supply rejection and start-up supply for the datasheet, at the four corners, outside CI
INTEGRATION_CORNERS := tt ss_hot ss_cold ff_cold
INTEGRATION_BENCHES := psrr start_supply

.PHONY: integration
integration:
	@mkdir -p build/integration
	@status=0; for corner in $(INTEGRATION_CORNERS); do for bench in $(INTEGRATION_BENCHES); do \
	  $(SIGNOFF) sim crossings/spelt_whip_crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/integration/$${bench}_$$corner.log 2>&1 || status=1; \
	done; done; \
	grep -h -E '^[a-z_]+ [a-z_]+: [a-z0-9_]+=' build/integration/*.log | sort > build/integration/summary.txt; \
	cat build/integration/summary.txt; exit $$status
