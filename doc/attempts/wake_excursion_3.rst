Wake-up excursion, attempt 3: first stage woken alone as a follower
===================================================================

A delayed copy of pd, made by a 2 pF MOS capacitor discharged by a sink timed from nbias (3 to 10 us), held first
at out, out at inn and the second stage off, so that the first stage would wake alone as a follower. Run:
``signoff sim signoff/spelt_whip.toml powerdown --corner C --schematic`` at tt, ss_cold and ff_cold, on
2026-12-23, on a copy of the schematic.

The output latched at vss for 4 us after pd fell, and no peak was recorded for each corner. The first stage alone
is non-inverting from inn to first, so the follower is positive feedback and latches. This macro has no input of
the right sign to use instead, because inp is vref. Not adopted. The cause and the other attempts are described in
Wake-up from power-down.
