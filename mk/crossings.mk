# Block benches at the crossings of the ranges, outside CI; logs and a summary in build/crossings/

CROSSINGS := ff_hot_low ss_cold_high ss_passives_low ff_passives_high
CROSSING_BENCHES := ac stb startup dac latch trimstep shift

.PHONY: crossings
crossings: build/trim_search.vvp
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/spelt_whip_crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$${bench}_$$corner.log 2>&1 || status=1; \
	done; done; \
	grep -h '^row ' build/crossings/*.log | sort > build/crossings/summary.txt; \
	cat build/crossings/summary.txt; exit $$status

# Headroom of the op-amp's current sources and cascodes on the schematic, at every corner, outside CI
.PHONY: headroom
headroom:
	$(SIGNOFF) sim crossings/spelt_whip_crossings.toml headroom --schematic --samples 0
