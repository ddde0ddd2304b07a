Design review
=============

The plan was read by reviewers who had no part in it, and each finding below came with a failing case. A
second reading of the plan added R1 and R2. Unless another run is named, the results are from ``signoff run
--release signoff/spelt_whip.toml`` in the clean-clone .ci/run of 281fbfa (2026-12-23), with all five blocks extracted and
20 mismatch samples where the row asks for them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - In trim mode the op-amp integrates through Cf, and a 0.1 mV overdrive needed 12 to 31 us to pull the
       output back from the opposite rail at ss_hot.
     - High
     - Each bit starts with zero high, so the output settles as a follower at the threshold. The inn to vref
       gate is LVT, 290 ohm at ss_cold, the clock is 1 MHz and trim_search waits SETTLE = 3 periods per bit.
     - trimstep at every corner gives 0.16 to 0.59 us against our own 1.5 us row (2.42 us at ss_cold before
       the gate was made LVT, see doc/failures.rst). whole at every corner with 20 samples trims every sample.
   * - DR2
     - cap_mim_m3_1 moves +12.0% and -11.4% over the cap corners, a 2.03 dB spread against the 2.0 dB gain
       window.
     - Medium
     - None within the specification. Cf is one 44.6 um square, drawn with 9.9 fF of wiring beside it.
       Three attempts at a narrower spread are recorded in doc/gain_window.rst.
     - ac at every corner prints the gain to 0.01 dB. With all five blocks extracted, 5.02 dB at ss_hot and
       ss_cold and 7.04 dB at ff_cold, so gain_1mhz and function_gain_corners miss at ff_cold. Both stand as
       out of reach with the records doc/attempts/gain_window_1.rst to _3.rst.
   * - DR3
     - Cf still holds the last decision when trim ends, and at ss_hot 0.32 mV would be left after 40 us.
     - Medium
     - zero stays high for two periods after trim falls, with Rf closed, before done rises.
     - whole prints the offset 20 and 30 us after done (40 and 60 us until 2026-12-23, when the two differed by
       at most 0.00004 mV in any worst sample). At tt the output is within 1.1 uV of its final value 20 us
       after done.
   * - DR4
     - gm/Id of the pair rises at -40 C, so a 14.5 mV range at 27 C would fall to about 11 mV.
     - Medium
     - The range is set to about 17 mV at 27 C.
     - dac at every corner. The smallest range is 13.4 mV (above centre) and 13.5 mV (below) at ss_cold.
   * - DR5
     - At ff_cold the crossover rises faster than the second pole, and ratios budgeted at typical would leave
       50 to 54 degrees.
     - Medium
     - The pole ratios are sized at typical for ff_cold.
     - stb at every corner gives 78.0 degrees at worst (ff_cold, follower mode) and 80.4 in normal mode there.
   * - DR6
     - The whole and drift runs set the length of CI.
     - Low
     - A budget of 60 s of CPU for each.
     - One whole run at ss_hot (sample 1) took 20.6 s of CPU and one drift run 18.9 s (17.1 s search, 1.8 s
       hold) on the schematic. With sw_opamp and sw_trimdac extracted one finger a device, the same whole run
       took 81 s and the drift run 75 s, and the whole signoff run of spelt_whip.toml 39 minutes on 8 cores.
       With all five blocks extracted and their fingers merged (doc/layout.rst) and the transients ended 20 us
       after the search, the whole run takes 28.5 s of CPU (10,801 accepted time points, 1,268 equations, 17.8 s
       of it in the matrix load) and the drift run 32 s (29.2 s search, 2.7 s hold), each on one thread with
       ngspice's ``rusage all`` on the decks of the signoff run of 2026-12-23. That signoff run of
       spelt_whip.toml took 12 minutes 56 s on 8 cores, and the whole clean-clone .ci/run 15 minutes 18 s, against 43 minutes before. With power-down and the
       assembled macro's configuration added, the clean-clone .ci/run of b306c44 took 14 minutes 14 s. With the
       fingers merged with m and mult, the tail bench and the wake-up row, the clean-clone .ci/run of c07bbd5
       took 12 minutes 51 s on 8 cores. With the release sign-off of every configuration in make test, the clean-clone
       .ci/run of edc6555 took 15 minutes 20 s on 8 cores (794 s in the spec check of spelt_whip.toml), with
       the runs outside CI named here sharing the machine for its first minutes, and that of c0314c7, alone on
       the machine, 13 minutes 41 s (698 s in the spec check). With the whole_pd bench and the flow's own
       planted fault added, that of 281fbfa, alone on the machine, took 17 minutes 46 s (856 s in the spec check).
   * - DR7
     - The drift budget was summed wrongly and the supply and temperature were taken one at a time.
     - Low
     - The budget is 1.76 mV, and drift holds the code at all four combinations of 1.62 or 1.98 V and
       -40 or 85 C, with the temperatures checked in its logs.
     - drift at tt, ss_hot and ff_cold with 20 samples. The worst is 0.79 mV at ff_cold (sample 19).
   * - R1
     - With zero high the reset gate shorts Cf, beta rises towards 1 and a 300 ohm gate would leave about
       8 degrees in the follower, negative at ff_cold.
     - High
     - About 10 kohm of res_high_po is in series with the reset gate, so Cf still sets beta at crossover.
     - stb runs the follower mode at every corner too, held by our own row follower_phase_margin at 55 degrees.
       It gives 78.0 to 86.3 degrees.
   * - R2
     - A half-unit sink moves the comparison by a quarter LSB, and on the wrong node it would leave 1.25 LSB.
     - High
     - A full unit is switched onto foldn in trim mode alone, which is the node that loses current as the code
       rises. It moves the comparison down by half an LSB.
     - residual searches with a bench offset in series with inp that puts the untrimmed offset just inside
       either end of the centre step, held by our own row trim_residual (at most half an LSB plus 0.16 mV) at tt
       and ss_hot. It gives 0.59 and 0.64 of that budget. shift compares trim and normal mode at codes 31 and
       32, held by our own row trim_shift at 0.4 to 0.6 LSB of the mean step. It gives 0.498 to 0.509 LSB over
       the corners. An 18% deficit of the centre step against the mean step, seen earlier at the corners, was
       an artefact of merging the fingers to the summed width with nf. On the drawn devices the centre step is
       0.996 LSB at ss_hot and 0.997 LSB at ff_cold (DR11, make fingers on 281fbfa).

Review of the landed circuit
----------------------------

The landed circuit, with sw_opamp and sw_trimdac drawn, was read and simulated by one reviewer who had no part
in it, with a few cases run beside the benches. The results below are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR8
     - The Rf gate sat at the out end of Rf and saw the whole output swing. At ss_cold its NMOS is off and its
       LVT PMOS has about 0.1 V of overdrive, so a 50 mV EMF at 150 kHz moved the mean of out minus vref by
       -2.24 mV with HD2 at -51.7 dBc, three times the trimmed-offset limit, following the AM envelope.
     - High
     - The gate is at the inn end of Rf, where both its terminals sit at vref, and both its devices are LVT.
     - lowband at every corner, held by our own rows lowband_shift (at most 0.2 mV), lowband_hd2 and lowband_hd3
       (at most -60 dBc). On the old circuit the bench gives -2.22 mV and -51.8 dBc at ss_cold
       (``signoff sim signoff/spelt_whip.toml lowband --corner ss_cold`` on a copy of the landed commit).
       With the fix, lowband at every corner gives a shift of at most 0.003 mV (ss_cold), HD2 of at most
       -103.6 dBc and HD3 of at most -112.4 dBc (ss_hot).
   * - DR9
     - Each decision drags vref through Cf while inn is tied to it, and trimstep only ran the decision opposite
       to the previous push, which gets a head start. Behind 50 kohm vref is still 13 to 15 mV off when the
       next window opens.
     - Medium
     - trimstep runs four rounds: a full push either way followed by a 0.1 mV decision the other way and the
       same way, and trim_decide takes the slowest. The datasheet states the vref source impedances run.
     - trimstep at every corner gives 0.16 to 0.59 us against our own 1.5 us row, the slowest
       being the same-way decision at ss_cold. At ss_cold with vref behind 10 kohm to 10 Mohm every decision is
       correct, the slowest 1.07 us at 100 kohm (doc/datasheet.rst, on 281fbfa).

Review of the drawn macro
-------------------------

The drawn macro, with all five blocks simulated from their merged extractions, power-down and the assembled
layout, was read and simulated by one reviewer who had no part in it, and cases that the benches did not hold
were run beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR10
     - When pd falls, the second-stage PMOS comes back with pbias while first is still at vss, so out runs to
       within 0.1 V of vdd for about 3 us (+794 mV at tt). A pd pulse during a trim search then stored a wrong
       code with done high (3.49 mV left at ss_cold).
     - High
     - Not mended in the circuit after five attempts (doc/wakeup.rst), and taken as out of reach (see the
       decision below). The trim logic drops a search when pd rises and starts it again after a wake-up
       count, and done rises only after a search without pd (DR15).
     - powerdown at every corner prints wake_excursion, our own row of at most 50 mV. It reads 669 to 719 mV
       and stands as out of reach. The logic bench's pd cases end on the right code with done low until
       the restarted search ends, and fail on the old logic.
   * - DR11
     - scripts/merge_fingers.py wrote a device's fingers as one instance of the summed width with nf, and the
       schematics did the same. The kit takes the corner threshold shift from the instance's whole w, so the
       merged DAC's centre step was 0.823 LSB against 0.996 on the extraction finger by finger at ff_cold and
       1.124 against 0.995 at ss_hot. At tt, the only corner compared, the two agreed.
     - Medium
     - Identical fingers are merged into one instance of the finger's own w and l with m=N mult=N and the
       mean junction geometry, and every multi-finger schematic device is written so with its drawn finger.
     - ``make fingers`` on 945f48b (dac, ac and stb at ss_hot and ff_cold, no samples) gives the same ranges,
       smallest and centre steps, gain at 1 MHz and phase margins on both netlists to every printed digit,
       against up to 17.4% off in the centre step with the old merge (doc/layout.rst). The known-answer tests
       in tests/test_merge_fingers.py hold the merge to this form.
   * - DR12
     - The op-amp's tail was 41.9 mV into triode at ss_hot on the extraction and 0.2 mV from it at ss_cold, so
       gm1, the bandwidth and the rejection there hung on vref being exactly vdd/2.
     - Medium
     - The tail is W/L 1600 at L 0.5 (40 fingers of 20 um) and mirrors two folding-source fingers through a
       three-finger diode, so nbias feeds only the DAC and sw_bias.
     - tail, a command bench that finds the tail in the simulated netlist, at every corner for our own row
       tail_headroom (at least 50 mV): 77.5 mV at ss_hot, 79 mV at ss_cold and 252 mV at ff_cold (extracted,
       commit 6ad84c9). At the crossings 46.8 mV at ss_passives_low is listed in doc/crossings.rst. Supply
       rejection with vref from a clean supply is -34 to -44 dB (doc/datasheet.rst).
   * - DR13
     - With the start-up chain disabled, the core reads 0.013 mV and the startup bench still printed a start
       time of 16.6 us.
     - Low
     - The start time is printed only when the core ends at least at half its running level (n Ut ln 8 with
       n = 1.25).
     - With startup_pullup_off applied to a copy, startup gives no start time at tt and ss_cold (core 0.05 and
       0.0001 mV), so the row fails, and the [[fault]] stays caught.

Review of the release candidate
-------------------------------

The release candidate (exact drawn devices with m and mult, the new tail reference, the pd-aware search and
the release verdicts) was read and simulated by one reviewer who had no part in it, with the held-out cases run
beside the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR14
     - The tail's reference diode on ntail had no pull-down in power-down, so xmtp's leakage was mirrored
       about 13 times into the tail. At ff, 1.98 V, 85 C the powerdown bench gave 2.40 uA against the 2 uA
       row, and that point was neither a CI corner nor a crossing.
     - High
     - A pd-gated 0.42/0.5 NMOS (xntd) pulls ntail to vss, as xnpd does for first. sw_opamp and the macro are
       drawn again and pass DRC and LVS. ff_hot_high (ff, 1.98 V, 85 C) is a crossing.
     - powerdown for our own row pd_current (at most 2 uA): 0.11 to 0.32 uA at the CI corners, and 0.14 to
       1.92 uA at the crossings, the worst at ff_hot_high (``make -j5 crossings`` on 281fbfa).
   * - DR15
     - The search read pd only on rising clk edges, so a 0.8 us pd pulse between two edges left it running
       while the amplifier was off and the output swung by most of a volt.
     - High
     - pd sets a flag at once, without the clock, and a two-flop synchroniser brings it into the clock domain.
       An edge that sees pd or the synchronised flag abandons the search, which starts again after the
       wake-up count (doc/trim.rst). A pulse wholly inside the two discharge periods, after the last
       decision, reaches the logic only after done has risen with the final code.
     - The logic bench and trim_search_tb have cases with a 300 ns pulse between edges and with a pulse across
       an edge. All pass on the new logic (logic_bench 0 failures, trim_search_tb 93 passed), and the new cases
       fail on the old logic (16 and 33 failures in the two benches). The flow gives 0 violations, setup slack
       3.50 ns and hold slack 0.106 ns. These figures are from the clean-clone .ci/run of c0314c7, before DR17.
       The whole bench was not run with a pd pulse then (DR19).
   * - DR16
     - doc/crossings.rst held the run of 2026-12-22, before the Rf gate move, the pd pin, the exact devices
       and the new tail.
     - Medium
     - The crossings are run again on the release candidate with the lowband, powerdown and tail benches
       added, and at ff_hot_high.
     - ``make -j5 crossings`` on c0314c7 (doc/crossings.rst). Every block works at every crossing. gain_1mhz
       misses at ss_passives_low (7.03 dB, out of reach as at ff_cold), tail_headroom reads 46.8 mV there
       against our own 50 mV and was listed in signoff/pending (mended in DR18), and wake_excursion misses everywhere. The
       narrowest trim range is 13.17 mV at ss_cold_high.

Decision on DR10. Five recorded attempts show that the jump comes from building the class-A second stage's
current from nothing at each wake-up, and the two routes left, a switch in series with out and a class-AB
second stage, are outside the specification. wake_excursion is therefore taken as out of reach. Its out_of_reach
names doc/attempts/wake_excursion_2.rst, _4.rst and _5.rst, the row keeps its 50 mV limit and stays printed in
signoff/pending with its figure (719 mV at ff_cold, best attempt 252 to 445 mV on the schematic), and the
datasheet tells the integrator to hold the mixer off for the wake-up time. The release run of spelt_whip.toml
in the clean-clone .ci/run of 281fbfa prints it as unmet and recorded as out of reach, with SIGNOFF OPEN.

Review of the signed release
----------------------------

The landed release was read by one reviewer who had no part in it, with two short runs and the held-out cases
beside it. The findings were mended in the release below, whose figures are from the clean-clone .ci/run of
281fbfa unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR17
     - The search took halt = pd || seen[1], so the raw pin, asynchronous to clk, fed the next-state logic of
       about twenty flops. A pd rise within their D-path delay spread around an edge could split phase into
       IDLE, where the synchronised flag is ignored, or raise done over a code partly reset to 100000. The
       flow timed pd as a synchronous input.
     - High
     - Only the synchronised flag acts on the state (halt = seen[1]). pd has a false path in the flow's SDC,
       and drives nothing but the flag flop's set pin. With DISCHARGE at two periods a pulse that rises before
       the last decision is seen on the done edge at the latest, and one that rises after it finds the final
       code stored (Production trim, Power-down during a search).
     - Our own row flow_pd_endpoints counts the timing endpoints that pd reaches on the routed netlist besides
       that pin: 0. The planted patch tests/faults/logic_pd_unsynchronised.patch gives 25 and is caught (5 of
       5 faults). The logic benches keep every pd case, with the abandon two edges later, and pass (93 cases,
       logic_bench 0 failures). The flow gives 0 violations, setup slack 3.725 ns and hold slack 0.1235 ns.
   * - DR18
     - tail_headroom read 46.8 mV against our own 50 mV at ss_passives_low (ss, 1.62 V, 85 C, resistors and
       capacitors low) and 77.5 mV at ss_hot, which differs only in its resistors. The beta multiplier's
       current rises by about a third with low res_high_po and the tail's Vdsat with it, while pending gave the
       supply and the heat as the cause.
     - High
     - The tail and its diode are twice as wide (xmt 80 fingers of 20/0.5, xmtd 6, W/L 3200, the mirror ratio
       kept). vref and the pair are unchanged. sw_opamp and the macro are drawn again and pass DRC and LVS.
     - The tail bench gives 91.1 to 265.9 mV at the four CI corners and 69.1 to 286.0 mV at the crossings, the
       least at ss_passives_low (``make -j5 crossings`` on 281fbfa). Of the other rows only pd_current moves
       by more than about 2% (0.104 to 0.109 uA at ss_cold). The macro grows from 235.6 to 254.7 um wide.
   * - DR19
     - No run put a pd pulse into a search on the transistors, and the datasheet said that any pd pulse
       abandons a search, which is not true of a pulse after the last decision. Two wake-up records were loose.
     - Low
     - The whole_pd bench runs the whole circuit with pd high from 12.6 to 13.4 us, between two clock edges in
       bit 4's compare window. The datasheet now says what a pulse does at each point of a search. The fourth
       wake-up record says that its ss_cold figure was not written down, and the fifth names this run.
     - Our own rows pd_search_offset (at most 0.8 mV) and pd_search_pass at the four CI corners: the search is
       abandoned at 15.5 us, starts again at 79.5 us and ends at 105.5 us on code 31, with 0.002 to 0.100 mV
       of offset after it. The undisturbed whole bench ends at 33.5 us on the same code and offset.

Notes
-----

The tail's headroom is now held by a row of its own (DR12). Its earlier note, 36 mV into triode at ss_hot and
82 mV at the ss_passives_low crossing, was taken on the schematic before that change.
