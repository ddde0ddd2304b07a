Design failures and their fixes
===============================

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

Standard-threshold PMOS leaves no headroom
------------------------------------------
A pfet_01v8 of W=4 L=0.5 needs 1.14 V of Vsg at 10 uA at tt and 1.26 V at ss_cold (dev sweep at the four corners).
A folding source and a cascode in series cannot both stay saturated on 1.62 V with that.
Fix: every PMOS in the signal path of sw_opamp is pfet_01v8_lvt, which needs 0.61 V at tt and 0.79 V at ss_cold.

Folding sources at L 0.5 stole the signal current
-------------------------------------------------
With the folding sources at L=0.5 the open-loop gain at 1 MHz was 35.8 dB, which is a GBW near 62 MHz instead
of the 170 MHz that gm1/Cc predicts. The LVT PMOS at L=0.5 has an Early voltage near 1 V, so each source's
output conductance (0.65 mS) took a large share of the pair's signal current from the cascode (0.88 mS), and its
drain current fell to 0.69 mA instead of 0.9 mA, which left the cascodes with 64 uA.
Fix: the folding sources are L=1 and 100 units (1 mA) each, and the cascode bias keeps them about 0.1 V above
saturation. GBW is now about 170 MHz at tt.

Nulling resistor moved the crossover
------------------------------------
A res_high_po of W=1 L=1 as the Miller nulling resistor is about 700 ohm, most of it head resistance. Its zero
sat at 44 MHz, the loop gain flattened near 0 dB above it, and the loop crossed at 330 MHz with 56 degrees.
Fix: a res_generic_po of W=1 L=3 (about 150 ohm), just above 1/gm of the second stage, which puts the zero in
the left half plane far above the crossover. The loop now crosses at 54 MHz with about 80 degrees at tt.

Measurements that ngspice does not take
---------------------------------------
``meas`` refuses noise analyses, so the noise bench runs a one-point ``.noise`` at 10 MHz and prints
inoise_spectrum directly. A control loop of 64 ``op`` runs kept its results in a plot that each ``op``
replaced, so the dac bench sweeps one source with ``dc`` and derives the six code pins from it.
In the control language ``>`` redirects output, so comparisons in ``let`` use ``gt`` and ``lt``.

Standard-threshold PMOS in the bias references
----------------------------------------------
The first whole run drew 25.8 mW, the output sat at 0.30 V and the loop was open. The pbias and pcas diodes in
sw_bias were still pfet_01v8, while the devices they bias in sw_opamp had moved to pfet_01v8_lvt. pbias then sat
0.4 V too low, so every LVT folding source and the second-stage load ran several times their current.
Fix: the pbias diode and its cascode, and both pcas devices, are pfet_01v8_lvt, with the pbias diode at W=4 L=1,
the unit of the op-amp's PMOS sources. The op point at tt then gives 0.94 mA per folding source, 1.54 mA in the
second stage, out 1.2 mV from vref and 6.7 mW.

Wire loads inside a block that is to be drawn
---------------------------------------------
LVS refuses ideal capacitors, and the extraction of a drawn block carries its own wiring. The estimated loads
on inn, out, foldp and foldn therefore moved out of sw_opamp into sw_wiring in spice/spelt_whip.spice, which the
benches that wire the blocks themselves (stb, trimstep) instantiate too. The 30 fF estimate on the op-amp's
first-stage output had no place outside the block and was dropped. It is small beside the 7 pF Miller capacitor
on that node, and the extracted layout restores the real figure.

Trim decisions slow at ss_cold
------------------------------
The trimstep bench needed 2.42 us at ss_cold to carry a 0.1 mV decision 20 mV past vref, against 0.24 to
0.99 us at the other corners. The output ramped at 7.8 mV/us, and it scaled with the overdrive, so the op-amp
was not at fault. Probing the inn to vref gate during the ramp gave 2.6 kohm, not the 400 ohm that an early
operating point had shown. That point was run without ngspice's hsa mode, in which the kit's multi-finger devices
simulate wrongly. At mid-rail on 1.62 V the standard NMOS of that gate has almost no gate drive at -40 C, and
Ron Cf (12 ns) dominated the integrator's time constant.
Fix: both devices of the gate are LVT, each W=40 in eight fingers, which gives 290 ohm at ss_cold and 31 ohm at
ff_cold. trimstep then gives 0.16 to 0.49 us over the corners. Every quick deck outside signoff now loads a
.spiceinit with ``set ngbehavior=hsa``.

Implants drawn per island in sw_opamp
-------------------------------------
The first DRC run of the op-amp layout failed nsdm.1, psdm.1 and lvtn.2. Each finger island had its own implant
and lvtn rectangle, and the 0.4 to 0.6 um gaps between islands fell under the spacing rules once each
rectangle's margin was added.
Fix: one implant rectangle and one lvtn rectangle for each row, across all its islands.

DAC dummies on the nbias gate
-----------------------------
LVS drops a dummy only when its gate is on vss too. The dummies at the ends of the unit row first shared the
nbias poly and were counted as devices.
Fix: the nbias poly is cut beside the edge dummies and contacted in a wider gap there, and the dummies' own
poly goes to the vss spines.

Unit columns overlapping when resized
-------------------------------------
The DAC array was first given as a column pitch, so a wider unit made the columns overlap (325 licon.2 errors).
Fix: the array takes the gap between columns as its parameter and derives the pitch, and each contact row
starts on the 5 nm grid.

KLayout's output variable
-------------------------
KLayout passes ``-rd output=...`` as a global named output. A module variable of that name replaced it, and
``Layout.write`` could not tell the format. No script variable is named output now.

Model offset stuck at zero in Icarus
------------------------------------
In Icarus an ``always @*`` block on real signals did not run at time zero, so the model's offset stayed at zero
until an input changed. Fix: continuous assignments for the offset and the mode.

Follower time constant measured with a step on inp
--------------------------------------------------
A step on inp passes straight through the follower, scaled by (Cf + Ca + Cp)/Cf, and only then relaxes through
the reset resistor and Cf. Timing that step gave 0.43 ns. Fix: the model bench times the decay of Cf's charge
after a decide phase instead, which gives 35 to 96 ns over the corners.

Values lost between operating points
------------------------------------
A value made with ``let`` belongs to the plot of its analysis, and the next ``op`` opens a new plot. The shift,
residual and model decks carry such values in ``set`` variables.

Unannotated clock-tree load in the flow's timing
------------------------------------------------
The first timing run of the routed trim logic reported one driver without parasitics, the dummy load that the
clock-tree step adds, whose output has no net. Fix: flow/run.py excuses only drivers with no net and fails on any
connected driver without parasitics. ORFS's make rules track the RTL and the SDC but not config.mk, so the
script also removes build/flow before every run to avoid reusing old results.

A pd pulse between two clock edges went unseen
----------------------------------------------
trim_search read pd only on rising clk edges, while pd switches the blocks off at once. A 0.8 us pulse between
two edges in the compare window of bit 4 left the search running, and the decisions taken while the amplifier
woke up were stored with done high. With the testbench's comparator, a search from 15 LSB then ended on code 0
instead of 16.
Fix: pd also sets a flag without the clock, which reaches the logic through a two-flop synchroniser, and the wait
restarts on every edge that sees pd or the flag. The search now starts again on the 67th edge after pd falls,
three periods later than before for a pd that covers an edge.

The flow could not map the pd flag
----------------------------------
The flag has an asynchronous set and reset. read_slang accepts only one asynchronous load for each flop, so both
share one, and dfflibmap leaves such a flop unmapped, which failed synthesis. Mapped through dfflibmap as a
set-reset flop, its Q_N drove a net with no load, which the timing run of flow/run.py rejected as a driver
without parasitics.
Fix: a synthesis hook in the flow configuration legalises that one flop to a set-reset flop before synthesis and
places it as dfbbp with Q_N left open.

The Rf gate rectified long-wave tones
-------------------------------------
The gate that opens Rf in trim mode sat at the out end of Rf, so its source followed the output swing. At
ss_cold its NMOS is off (Vgs 0.81 V against a threshold near 1 V) and the LVT PMOS has about 0.1 V of overdrive,
so its resistance followed the signal. The lowband bench (a 50 mV EMF at 150 kHz) at ss_cold moved the mean of
out minus vref by -2.22 mV, with HD2 at -51.8 dBc. IM3 at 10 MHz could not see it, because Rf carries little of
the feedback current there.
Fix: the gate is at the inn end of Rf, where both its terminals sit at vref, and both its devices are LVT. The
same bench gives a shift of 0.003 mV and HD2 of -116 dBc at ss_cold on the schematic.

Magic counts the MIM's top plate metal twice
--------------------------------------------
With met4 over the whole top plate of Cf, as on sw_opamp's Miller capacitor, Magic extracted 170 fF between out
and inn beside the MIM device itself (met4 to met3 at 84 aF/um2 under the plate, which the top plate shields in
silicon). That is 4% of Cf and would have moved the gain down by 0.36 dB, out of the window at cap high.
Fix: Cf's top plate is contacted by one 1 um met4 strap over a column of via3, and Magic then finds 9.9 fF
between out and inn. Cf is 44.6 um square so that the low end of the window keeps 0.02 dB at ss_hot.

res_high_po exists in five widths only
--------------------------------------
The bias core resistors were res_high_po of W=1, which the kit does not offer. Its KLayout LVS deck and Magic
recognise 0.35, 0.69, 1.41, 2.85 and 5.73 um only.
Fix: xr1 and xr2 are strips of W=1.41 in series (6 of 19.285 um and 12 of 18.91 um), which keep the resistance
at tt once the heads of each strip are counted.

The latch's offset follows a fraction of a femtofarad
-----------------------------------------------------
The first drawing of sw_latch routed sn and rn up to the logic rows, where each picked up about 0.5 fF from q,
qd and ckb, and the latch_offset bench read -2.0 mV. A 0.2 fF difference in the clock's coupling to sn and rn
was worth 1.2 mV.
Fix: the first isolation inverters sit in the mirrored rows, the clock and the tail are on the centre line,
and sn and rn each get a vertical line on their own side and cross once. The offset is 0.04 to 0.09 mV.

One finger a device made the whole run slow
-------------------------------------------
Magic writes a device for each finger, and with sw_opamp and sw_trimdac drawn one whole run took 81 s of CPU,
most of it in device evaluation (ngspice's statistics of one whole run at tt, on one thread of a busy machine:
79 of 110 s in the matrix load, for 682 instances). The DAC's 140 dummies
alone were more devices than the other three blocks.
Fix: scripts/merge_fingers.py merges the parallel fingers of Magic's extraction into multi-finger devices and
drops the dummies before the whole-circuit benches take it, with every capacitor kept.

The op-amp bench lost its operating point with the power-down switches
---------------------------------------------------------------------
With the power-down switches in sw_bias, the operating point of bench/opamp_a0.sp failed at ss_cold, and ngspice
fell back to a transient in which the 1 F capacitor held inn at 0 and out ended at vdd, giving -164 dB. Nodesets
did not help.
Fix: the bench sets ``.option rshunt=1e12`` (1 Tohm from every node to ground), which leaves the gain unchanged to
four digits and lets every corner converge.

A new buffer changed every mismatch sample of the drift bench
-------------------------------------------------------------
The kit buffer added on dec went first in bench/trim_logic.inc, but not into bench/trim_hold.inc, so the search
and the hold decks drew their mismatch in a different order. The drift command found the held offset at 27 C and
1.8 V 0.78 mV away from the searched one in 59 of 60 runs and gave no figure.
Fix: the buffer comes last in trim_logic and is repeated last in trim_hold, so both decks draw the same devices in
the same order. drift at tt then gave all 20 samples, the worst 0.68 mV.

The tail ran into triode at the slow corners
--------------------------------------------
The tail was W/L 240 at L 1, a mirror of the nbias reference. At ss_hot the pair's source sits 0.18 V above
vss and the tail needed 0.22 V of Vdsat, so it was 42 mV into triode on the extraction, and 82 mV at the
ss_passives_low crossing, where low resistors raise the bias current. No row saw it, because the headroom
bench ran outside CI on the schematic.
Fix: the tail is W/L 1600 at L 0.5 with its own diode, fed from two folding-source fingers, and the tail bench
holds Vds - Vdsat to 50 mV at every corner on the extraction. A wider tail on nbias would have moved the DAC's
unit current with it.

Magic writes perimeters with scale letters
------------------------------------------
One dummy finger of the redrawn op-amp came out with a source perimeter of 1287 um, which Magic wrote as
ps=1.28694k. The merge read numbers with float() and stopped, so the whole-circuit benches had no op-amp netlist.
Fix: the merge reads SPICE's scale letters (k, meg, m, u, n, p, f and the rest), with a test.

The startup bench timed a dead core
-----------------------------------
With the start-up chain disabled, the core sits at 0.013 mV and drifts, and the bench timed its last exit
from a 5% band of that drift as a start (16.6 us). The planted fault was caught only by that late drift.
Fix: the start time is printed only when the core ends at least at half of n Ut ln 8 with n = 1.25, so a dead
core gives no figure and the row fails.

The output jumps when pd falls
------------------------------
The second-stage PMOS comes back with pbias while first is still at vss, and first's rise is coupled onto out
through the Miller capacitor, so out runs 0.7 V above vref and stays more than 50 mV off for a few us. Five
attempts did not mend it, each recorded in doc/attempts/, and the row is taken as out of reach (doc/wakeup.rst).
The trim logic starts a search again after pd, so no wrong code is stored.

Merged fingers lost the corner shift of the drawn device
--------------------------------------------------------
scripts/merge_fingers.py first wrote a device's fingers as one instance of the summed width with nf, and the
schematics wrote their multi-finger devices the same way. The models bin on w/nf, so at tt the merged netlist
gave the same figures as Magic's extraction finger by finger, and tt was the only corner where the two had been
compared. The kit computes the corner threshold shift from the instance's whole w, however (delvto = swx_vth
(0.008 8/l + 0.992)(0.035 7/w + 0.965)(0.001 56/(w l) + 0.999) for nfet_01v8), so bit 5 of the DAC as w=32 nf=32
had a smaller shift than its 32 unit fingers. With no mismatch samples, the dac bench gave a centre step of
0.823 LSB against 0.996 at ff_cold and 1.124 against 0.995 at ss_hot, and ranges of 14.78 and 14.81 mV against
15.34 and 15.37 mV at ff_cold.
Fix: identical fingers are merged into one instance of the finger's own w and l with m=N mult=N and the mean
junction geometry of the fingers, and every multi-finger device in the schematics is written in that form with
the drawn finger. ``make fingers`` compares the two netlists at ss_hot and ff_cold (doc/layout.rst), and they now
agree to every printed digit.

The tail mirrored leakage in power-down
---------------------------------------
When the tail got its own reference (xmtp into the diode xmtd on ntail), ntail was left without a pull-down in
power-down. pbias at vdd leaves the 40 um LVT xmtp leaking, and the diode mirrored that leakage about 13 times
into the tail, so the powerdown bench gave 2.40 uA at ff, 1.98 V, 85 C against our own 2 uA row. That crossing
was in neither the CI corners nor the crossings, where the worst point was ff_hot_low at 1.71 uA.
Fix: a pd-gated 0.42/0.5 NMOS pulls ntail to vss, as xnpd does for first, and ff_hot_high is a crossing. The same
bench now gives 1.92 uA there. What is left is mostly the plain off current of the LVT PMOS. A probe of the device
currents in the powerdown deck on the schematic at that crossing put 0.54 uA in the second-stage load xmp5 and
0.21 uA in the folding source xmp1, which reaches vss through xmc1 and the pull-down on first.

pd reached the search's state without its synchroniser
------------------------------------------------------
The search took halt = pd || seen[1], so that an edge at which pd was high stopped the search at once. pd is
asynchronous to clk, however, and the raw pin then fed the next-state logic of about twenty flops. A rise of pd
within the spread of their D-path delays around an edge could leave some flops in the halt state and the rest
in the next state of the search. phase is binary-coded, so it could land in IDLE, where the synchronised flag
two edges later is ignored, and at the done edge done could rise over a code partly reset to 100000. Icarus has
zero delay, so no logic bench could show it, and the flow's SDC timed pd like a synchronous input.
Fix: only the synchronised flag acts on the state (halt = seen[1]), and pd drives nothing but the set pin of
the flag flop. The flow's SDC gives pd a false path, and flow/run.py counts the timing endpoints that pd reaches
on the routed netlist besides that pin, with our own row flow_pd_endpoints at 0. The planted patch
tests/faults/logic_pd_unsynchronised.patch puts the raw pin back and gives 25 endpoints. With DISCHARGE at two
periods a pulse that rises before the last decision is still seen on the done edge (Production trim,
Power-down during a search).

The wider tail moved sw_opamp's pd past the macro's pd line
-----------------------------------------------------------
At W/L 3200 the tail row of sw_opamp is 69.1 um long instead of 35.2 um, and the Miller resistor, the two
pd pull-downs and their pd pin moved right with it. Both placements had relied on the old row length. The Miller
capacitor was kept 3 um clear of the rows and the resistor only, so the pd pin's met3 came 1.1 um from its
bottom plate (KLayout capm.2b_a, Magic capm.11). In the macro the pd line under sw_opamp ran from sw_opamp's pd
pin to the right edge, so sw_dcfb's pd climb, now 16.8 um left of that pin, missed the line and LVS found
sw_dcfb's three pd gates on a net of their own.
Fix: the capacitor clears the pull-downs by the same 3 um, and the line starts at whichever of the two lies
further left. With the old tail both give the same layout as before.

The tail ran short of headroom with low resistors
-------------------------------------------------
The tail (W/L 1600 at L 0.5) kept 77.5 mV of Vds over Vdsat at ss_hot, but only 46.8 mV at ss, 1.62 V, 85 C
with resistors and capacitors low, against our own 50 mV row. The two points differ only in the resistors. The
beta multiplier sets every bias current against res_high_po, so low resistors raise the tail's current by about
a third and its Vdsat with it (113 mV against 102 mV), while its Vds stays at vref less the pair's Vgs
(160 mV). The first note on this miss put it down to the low supply and the heat, which ss_hot shares.
Fix: the tail and its diode are twice as wide (xmt 80 fingers, xmtd 6, the mirror ratio and so the current
kept), which lowers Vdsat by about a fifth at every corner. The tail bench gives 69.1 mV at that crossing and at
least 91.1 mV at the four CI corners. vref and the input pair are unchanged.
