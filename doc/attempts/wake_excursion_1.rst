Wake-up excursion, attempt 1: tail from pbias, Cf held empty
============================================================

The op-amp's tail mirrored pbias instead of nbias, so that it could not drain the folding nodes ahead of the
folding sources, and Cf was held empty in power-down through the reset gate. Run: ``signoff sim
signoff/spelt_whip.toml powerdown --corner C --schematic`` at tt, ss_cold and ff_cold, on 2026-12-23, on a copy
of the schematic, reading the peak of \|out - vref\| after pd falls.

The peak was 728 mV at tt, 741 mV at ss_cold and 750 mV at ff_cold. The slow tail through Rf and Cf was gone
(wake-up 9 to 14 us), but the jump was not, so the attempt was not adopted as a fix. Only the tail reference went
in, for the tail's headroom (DR12 of the design review). The cause and the other attempts are described in
Wake-up from power-down.
