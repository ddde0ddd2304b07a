Wake-up from power-down
=======================

When pd falls, the bias core restarts in 0.3 to 1.5 us and the op-amp comes back as a closed loop through Cf
and Rf. The output then has to stay near vref, because the mixer behind it is DC-coupled. Our own row
wake_excursion limits the peak of \|out - vref\| after pd falls to 50 mV, and the adopted design does not meet
it. The powerdown bench on the extracted blocks gives 669 to 719 mV at the four CI corners (719.2 mV at ff_cold
in the clean-clone .ci/run of 281fbfa) and 682 to 742 mV at the crossings (``make -j5 crossings`` on 281fbfa).
The output is more than 50 mV from vref for 3.2 to 7.9 us at the CI corners. The code on the
pins is kept, and the trim logic starts a search again when pd was high during it (Production trim, Power-down
during a search), so the jump costs settling time but no wrong code.

After the five attempts below, the design review takes the row as out of reach (Review of the release
candidate, Decision on DR10). The row keeps its 50 mV limit and stays printed as unmet in signoff/pending, with
719.2 mV as the adopted design's figure and attempt 5 as the best attempt. Its out_of_reach names the records
of attempts 2, 4 and 5, the three aimed at the second stage's start-up.

Why the output jumps
--------------------

In power-down the first-stage output (first) is held at vss, so that the second stage draws nothing, while
out is held at vref by the power-down gate in sw_dcfb. The 7 pF Miller capacitor therefore sits at about
0.9 V. When pd falls, the pbias line comes down within about 0.3 us and turns on the 600 um second-stage
PMOS at once, while first still has to climb 0.87 V before the second-stage NMOS conducts. Until it does,
nothing pulls out down, and first's own rise is coupled onto out through the Miller capacitor. The loop
cannot help, because the first stage is itself still starting. Each fix must therefore bring first near its
operating point, keep the second stage off while the first stage starts, and then turn the second stage on
with the loop already closed, without a switch in series with out.

In the receiver
---------------

Because the jump is not mended in the macro, the receiver must keep it from the mixer. After pd falls, the
mixer is held off, or its output ignored, until the wake-up time has passed. The row wakeup bounds that time at
50 us, and the datasheet gives its figure at each corner. The power-down section of the datasheet also gives
the peak of the excursion and its duration at each corner.

Attempts
--------

Each attempt was run on a copy of the schematic with the powerdown bench at tt, ss_cold and ff_cold
(``signoff sim signoff/spelt_whip.toml powerdown --corner C --schematic``) on 2026-12-23, reading the peak of
\|out - vref\| after pd falls. None was adopted beyond the first's tail reference. The row is taken as out of
reach on these five attempts, and each has a record numbered as in the table, from
doc/attempts/wake_excursion_1.rst to doc/attempts/wake_excursion_5.rst.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Attempt
     - Peak of \|out - vref\| (tt, ss_cold, ff_cold)
     - Result
   * - 1. The tail mirrors pbias instead of nbias, so it cannot drain the folding nodes ahead of the
       sources, and Cf is held empty in power-down through the reset gate.
     - 728, 741, 750 mV
     - The slow tail through Rf and Cf is gone (wake-up 9 to 14 us), the jump is not. The tail reference
       went in for the tail's headroom.
   * - 2. As 1, with the second-stage PMOS gate fed from pbias through 100 kohm of res_high_po, so that the
       load turns on about 0.5 us after the folding sources.
     - 712, 735, 737 mV
     - No better. The Miller coupling of first's rise carries out up by itself.
   * - 3. A delayed copy of pd (a 2 pF MOS capacitor discharged by a nbias-timed sink, 3 to 10 us) that
       holds first at out, out at inn and the second stage off, so the first stage wakes alone as a follower.
     - out at vss for 4 us
     - The first stage alone is non-inverting from inn to first, so that follower is positive feedback and
       latches. It has no input of the right sign on this macro, since inp is vref.
   * - 4. first held at out in power-down (Miller capacitor empty), and both second-stage devices ramped
       over about 5 us (a series NMOS in the NMOS source, its gate on a ramp, and the PMOS gate through an
       RC from pbias).
     - 958 mV (tt), 1051 mV (ff_cold), ss_cold not recorded
     - The loop latched with first at the rail while the NMOS was still starved, then swung out low.

   * - 5. A delayed copy of pd (as in 3) that, until it falls, opens series switches in both second-stage
       sources, holds first on a replica of its operating point (one folding-source finger into a diode of
       1/30 of the second-stage NMOS) and holds out and inn on inp. All are released on one edge.
     - 252, 445, 267 mV
     - The best so far, but not adopted. The second stage goes from nothing to 1.8 mA within a few ns, and
       a replica 16 mV off the needed gate voltage leaves a 10% current imbalance that slews out for the
       5 ns the loop needs. Slowing the release edges (4 and 20 um gates on the drivers) gave 350 to
       1250 mV, since a half-on second stage drags vref through the clamps, and holding out a little longer
       than the rest let first run to a rail. It would also add about 25 devices to sw_opamp.

A check beside these, with the DAC's nbias delayed by 1 Mohm and 5 pF in the bench alone, gave 710 and
734 mV at tt and ff_cold, so the DAC draining the folding nodes is not the cause.

What is left to try is a series switch in out that isolates the mixer until the op-amp has settled as a
follower, at the cost of a switch in the signal path, or a class-AB second stage whose quiescent current does
not have to be built up from nothing on every wake-up.
