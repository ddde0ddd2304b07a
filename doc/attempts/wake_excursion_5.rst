Wake-up excursion, attempt 5: second stage switched, first on a replica
=======================================================================

A delayed copy of pd, made as in attempt 3, opened series switches in both second-stage sources until it fell,
held first on a replica of its operating point (one folding-source finger into a diode of 1/30 of the
second-stage NMOS) and held out and inn on inp. All of them were released on one edge. Run: ``signoff sim
signoff/spelt_whip.toml powerdown --corner C --schematic`` at tt, ss_cold and ff_cold, on 2026-12-23, on a copy
of the schematic. It was not run on an extraction.

The peak of \|out - vref\| after pd falls was 252 mV at tt, 445 mV at ss_cold and 267 mV at ff_cold, the best of
the five attempts. The adopted design gives 669 to 719 mV on the extracted blocks at the four CI corners, the worst
719.2 mV at ff_cold, in the clean-clone .ci/run of 281fbfa (the powerdown bench of ``signoff run --release
signoff/spelt_whip.toml``, 2026-12-23).

The attempt still misses the 50 mV limit at every corner run. On release the second stage goes from no current
to 1.8 mA within a few ns, and a replica 16 mV off the gate voltage the NMOS needs leaves a 10% current imbalance,
which slews out for the 5 ns the loop needs to take over. Two variants did no better. Slower release edges (4 and
20 um gates on the drivers) gave 350 to 1250 mV, because a half-on second stage drags vref through the clamps.
Holding out a little longer than the rest let first run to a rail. The attempt would also add about 25 devices
to sw_opamp. Not adopted. The cause and the other attempts are described in Wake-up from power-down.
