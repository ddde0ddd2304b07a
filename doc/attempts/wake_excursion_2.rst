Wake-up excursion, attempt 2: second-stage load turned on late
==============================================================

As attempt 1, with the gate of the second-stage PMOS fed from pbias through 100 kohm of res_high_po, so that the
load turns on about 0.5 us after the folding sources. Run: ``signoff sim signoff/spelt_whip.toml powerdown
--corner C --schematic`` at tt, ss_cold and ff_cold, on 2026-12-23, on a copy of the schematic.

The peak of \|out - vref\| after pd falls was 712 mV at tt, 735 mV at ss_cold and 737 mV at ff_cold, no better
than attempt 1. The Miller coupling of first's rise carries out up by itself, so turning the load on later does
not help. Not adopted. The cause and the other attempts are described in Wake-up from power-down.
