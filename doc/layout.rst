Layout of the blocks and the macro
==================================

Every analog block is drawn from SKY130 layers by a short klayout.db script in layout/, because the PDK's
KLayout PCell library has no Python modules on this machine. The scripts share layout/sky130.py, which holds the
layer numbers, cut rows, via stacks and port pins and nothing else. ``make gds`` writes build/gds/CELL.gds, which
is never committed, and each script takes its sizes from parameters at its top. The pictures below are made by
``make layout-png`` (scripts/layout_png.py).

sw_opamp
--------

.. image:: layout_sw_opamp.png

The block is 137.1 by 100.5 um. The rows are placed bottom to top as follows: the input pair in two LVT rows,
the tail, the NMOS row (xmn5, xmn3, the xmn1/xmn2 mirror and xmn4), and in one n-well the cascode row (xmc1,
xmc2, xmp5) and the folding sources. The 59 um Miller MIM is placed on the right, with the res_generic_po
nulling resistor beside the mirror row.

The input pair is a common-centroid quad. Each row is split into four groups of five finger pairs, ABBA in one
row and BAAB in the other, with a one-finger dummy island at each end whose gate, source and drain are tied to
vss. The folding sources and the NMOS mirror are interdigitated pair by pair. Every net has its own met2 track
over each row it uses and one met3 spine. Every PMOS is LVT, so no hvtp is drawn.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fingers
   * - xm1, xm2
     - 40 of 5 um each
   * - xmp1, xmp2
     - 20 of 20 um each
   * - xmp5
     - 30 of 20 um
   * - xmc1, xmc2
     - 6 of 20 um each
   * - xmt
     - 80 of 20 um, with its diode xmtd (6 of 20 um) at the end of the row
   * - other NMOS
     - 10 um fingers

Magic counts 296 fF between out and comp beside the MIM device itself, almost all of it met4 over the met3 plate
under the top plate, so the extracted Miller capacitance is about 4% above the schematic's. The extracted unity-gain frequency is
191 MHz at tt against 205 MHz on the schematic.

sw_trimdac
----------

.. image:: layout_sw_trimdac.png

The block is 92.1 by 24.4 um. The 64 unit sinks (W=1, L=2, the 63 of the code and the trim-mode shift unit)
form one row with two dummy columns at each end and a dummy row above and below. Units are placed in mirrored
pairs about the centre, so bits 5 to 1 have their centroid exactly at the centre, and bit 0 and the shift unit
take the two middle columns. Each bit has one multi-finger cascode fed by a met2 bus, then its switch pair, and
the 14 inverters sit in a row at the top. The extracted netlist holds 208 working devices and 140 dummies, which
LVS drops.

sw_dcfb
-------

.. image:: layout_sw_dcfb.png

The block is 150.5 by 103.5 um, and most of it is the 20 pF vref reservoir on the left: four 50 um MIMs on one
vss met3 plate, with their top plates joined in met4. Cf is one 44.6 um MIM at the top right with its met3
bottom plate on out and its top plate on inn, so the bottom plate's parasitic to the substrate loads out. Its
top plate is contacted by a single 1 um met4 strap over a column of via3 (see doc/failures.rst for why). The
three gates and their drive logic sit below Cf in one NMOS and one PMOS row, with the inn to vref pair (8 fingers
of 5 um, inn on the inner strips) next to the single met3 inn line. Rf is 25 straight res_high_po strips of
0.35 by 40 um joined at their heads by li, with a dummy strip tied to vss at each end of the array, and the
reset resistor is one 1 by 30 um strip inside the same implant region.

Magic finds 9.9 fF between out and inn beside the MIM itself and 27.5 fF from inn to AC ground (15.8 fF of it to
vref, from the inn to vref pair). A 10% move of the 9.9 fF moves Cf by 0.025% and the gain by 0.002 dB.

sw_latch
--------

.. image:: layout_sw_latch.png

The block is 18.7 by 32.2 um. Everything that sets the offset is mirrored about the vertical centre line, with
the inp side on the left: the input pair in one LVT diffusion (xp, inp gate, tail, inn gate, xn), the row of the
first isolation inverters, integration capacitors, NMOS regenerative pair and tail, and the PMOS row with the
reset switches and the PMOS pair on one diffusion. The clock and the tail run on the centre line, and sn and rn
each have a vertical met3 line on their own side and cross once, in a channel between two taps. The matched rows
end in floating dummy poly, so the block has no dummy transistors. The second isolation inverters, the NAND
latch, the output buffers and the clock gate and driver are placed in rows at the top, away from the inputs,
which enter at the bottom edge.

sw_bias
-------

.. image:: layout_sw_bias.png

The block is 62.9 by 85.0 um. The 1:8 core pair is one LVT row of 20 um fingers placed xmn7, 4 of xmn2, xmn1,
4 of xmn2, xmn7, symmetric about xmn1 at the centre. The PMOS mirror row (4 um fingers) is xmp3 xmp3 xmp4, xmp1
xmp2, xmp4 xmp3 xmp3, also symmetric. Matched rows end in dummy poly of the same length. The core resistor is
6 and the ncas resistor 12 straight res_high_po strips of W=1.41, joined on li at their heads, with a bare poly
dummy strip at each end. The start-up devices sit in their own column 4 um to the right of the core, and the
three long-channel pull-ups share one gate at the end of the top row.

The assembled macro
-------------------

.. image:: layout_spelt_whip.png

layout/spelt_whip.py places the five drawn blocks as instances of their own GDS and draws the wires between them
as straight routes in the script. It reads each block's pins from its GDS labels, so a block drawn again with a
pin moved still routes, and it stops with a message where a route would no longer fit. The same script writes the
LEF abstract (build/lef/spelt_whip.lef). The macro is 254.7 by 245.6 um (62,568 um2) since the tail was widened on 2389505.

sw_dcfb sits at the bottom left and sw_opamp 3 um above it, shifted so that its inn trunk lies straight over
Cf's inn strap. inn is one met4 line from the bottom-edge port up to the pair, crossed once by the vref met5 line
and by no out or clock wire. sw_trimdac is at the top, with foldp and foldn side by side on met4, 2.1 um apart and
30 to 40 um long. sw_bias is left of the op-amp, with its lines in a met3 channel above it under two met5 supply
stripes. sw_latch is mirrored, right of sw_dcfb and under the op-amp, next to Cf's out pin. vdd, vss and vref
enter on the left edge, inn at the bottom, out, zero, clk, dec and pd on the right, and the code and trim at the
top.

The table compares Magic's capacitance of four nets on the extracted macro with the sum of the blocks' own
extractions, and the difference, which the wires between blocks add, with the estimates that the whole-circuit
benches add to the blocks' extractions (bench/wiring.inc). Every estimate is above what the layout shows, so the
benches stay pessimistic and the estimates are kept.

.. list-table::
   :header-rows: 1

   * - Net
     - Macro (fF)
     - Blocks' own (fF)
     - Added by the wires (fF)
     - Estimate in the benches (fF)
   * - inn
     - 73.1
     - 67.0
     - 6.1
     - 60
   * - out
     - 535.1
     - 506.1
     - 29.0
     - 150
   * - foldp
     - 205.3
     - 196.6
     - 8.7
     - 40
   * - foldn
     - 203.1
     - 195.1
     - 8.0
     - 40

The figures are Magic's parasitic capacitors only (the MIM devices are not counted), from ``signoff extract``
on 2026-12-23.

Extraction and simulation
-------------------------

Each block's own configuration simulates Magic's capacitance extraction as it is. The whole-circuit
configuration (signoff/spelt_whip.toml) takes the same extraction with the parallel fingers of each device merged
and the shorted dummies dropped, by scripts/merge_fingers.py, and the sign-off matches it against the schematic.
Fingers of the same model, nets, w and l become one instance of the finger's own w and l with m=N mult=N and the
mean junction geometry of the fingers, with the drain and source sides kept on their nets. ngspice multiplies
the instance by m, and the kit divides the mismatch draw by sqrt(mult), as it would for N separate fingers. Every
capacitor and resistor is kept as extracted. With capacitance only, every finger of a device sits on the same four
nets, so the merged netlist is the same circuit. The schematics write each multi-finger device the same way, with
the drawn finger (for example xm1 is w=5 l=0.5 m=40 mult=40, and bit 5 of the DAC is w=1 l=2 m=32 mult=32).

Note that a merge to the summed width with nf is not the same circuit away from tt. The models bin on w/nf, but
the corner threshold shift is computed from the instance's whole w, so such a netlist moves the DAC's steps at ss
and ff (doc/failures.rst).

We compare the merged netlist with Magic's extraction finger by finger with ``make fingers``. It runs the dac, ac
and stb benches at ss_hot and ff_cold with no mismatch samples, once with ``-D netlist=extracted`` (which points the
configuration's ``extracted`` at build/extracted/) and once on the merged netlists, and prints the figures side by
side with scripts/fingers.py. The script fails when a figure is missing or the two differ by more than 1% (0.01 dB
for the gain). The table below is from ``make fingers`` on 945f48b. The last column is the earlier merge to the
summed width with nf (scripts/merge_fingers.py of 11e211c run by hand on the same extraction), simulated the same
way for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Finger by finger
     - Merged, m and mult
     - Merged, summed w and nf
   * - range above centre (mV)
     - ss_hot
     - 20.841
     - 20.841
     - 21.439
   * - range above centre (mV)
     - ff_cold
     - 15.342
     - 15.342
     - 14.783
   * - range below centre (mV)
     - ss_hot
     - 21.360
     - 21.360
     - 21.988
   * - range below centre (mV)
     - ff_cold
     - 15.371
     - 15.371
     - 14.810
   * - smallest step (LSB)
     - ss_hot
     - 0.9850
     - 0.9850
     - 0.9560
   * - smallest step (LSB)
     - ff_cold
     - 0.9960
     - 0.9960
     - 0.8230
   * - centre step, code 31 to 32 (LSB)
     - ss_hot
     - 0.9949
     - 0.9949
     - 1.1243
   * - centre step, code 31 to 32 (LSB)
     - ff_cold
     - 0.9961
     - 0.9961
     - 0.8230
   * - gain at 1 MHz (dB)
     - ss_hot
     - 5.0194
     - 5.0194
     - 5.0194
   * - gain at 1 MHz (dB)
     - ff_cold
     - 7.0388
     - 7.0388
     - 7.0388
   * - phase margin, normal mode (deg)
     - ss_hot
     - 84.85
     - 84.85
     - 84.88
   * - phase margin, normal mode (deg)
     - ff_cold
     - 81.46
     - 81.46
     - 81.42
   * - phase margin, follower mode (deg)
     - ss_hot
     - 83.35
     - 83.35
     - 83.39
   * - phase margin, follower mode (deg)
     - ff_cold
     - 78.98
     - 78.98
     - 78.92

``make fingers`` was run again on 133e3aa, after the op-amp's tail got its own reference and sw_opamp was redrawn,
on 5e671f5, after the pull-down on ntail went in, and on 281fbfa, after the tail was made twice as wide, each
time with the two netlists agreeing to every printed digit (0 figures outside 1%). On 281fbfa the DAC's range is
20.298 and 20.425 mV at ss_hot and 14.629 and 14.670 mV at ff_cold, the smallest step 0.9949 and 0.9964 LSB, the
centre step 0.9957 and 0.9967 LSB, the gain at 1 MHz 5.0188 and 7.0376 dB, and the phase margins 84.58 and
80.38 deg in normal mode and 83.13 and 77.99 deg as a follower. The range at ff_cold is lower than in the table
above because the tail, since it got its own reference, carries more current there, which raises gm1.

The merged netlist agrees with the extraction to every digit that the benches print. The gain at 1 MHz is set by
the capacitors, and the phase margin moves by less than 0.1% even with the summed width. The DAC is where that
merge did harm, because its 1 um units are where the shift depends most on w (the factor 0.035 7/w + 0.965 is
1.21 for one unit and 0.97 for w=32).

The merge is for simulation time. One whole run at ss_hot (``signoff sim signoff/spelt_whip.toml whole --corner
ss_hot --samples 0``), repeated on its own deck with ngspice's ``rusage all`` on one thread of a shared machine, took
36.6 s with the summed-width merge and 30.7 s with m and mult (1,341 equations in both, 10,781 and 10,570 accepted
time points). The sign-off command as a whole used 43.5 and 51.2 s of CPU for the same two runs, including the
netlist match and the .lib read, so the difference between the two forms is within the load of the machine.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Schematic instances
     - Magic's devices
     - Merged devices
   * - sw_opamp
     - 137.1 by 100.5
     - 19
     - 290 (4 dummies)
     - 17 MOS, 2 passives
   * - sw_trimdac
     - 92.1 by 24.4
     - 55
     - 362 (140 dummies)
     - 56
   * - sw_dcfb
     - 150.5 by 103.5
     - 30
     - 67 (2 dummy strips)
     - 20 MOS, 33 passives
   * - sw_latch
     - 18.7 by 32.2
     - 39
     - 39
     - 39
   * - sw_bias
     - 62.9 by 85.0
     - 48
     - 60
     - 30 MOS, 18 strips

The power-down switches (nine in sw_bias, the pull-downs on first and ntail in sw_opamp and the out to vref gate
with its inverter in sw_dcfb) are placed outside the matched rows, and each of the three blocks has pd as a pin
at its edge. In sw_opamp both pull-downs sit on the one met2 line that runs from the pd pin, the ntail one level
with the tail row's ntail bus, which is carried past the row to its drain.

Sign-off
--------

Each drawn block has its own configuration of kind analog (signoff/sw_opamp.toml, sw_trimdac.toml,
sw_dcfb.toml, sw_latch.toml and sw_bias.toml) at tt, ss_cold and ff_cold. It requires zero DRC errors in
KLayout's deck and in Magic's full rules, an LVS match, and one row on the block alone on its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_cold
   * - opamp_dc_gain (dB)
     - at least 60
     - 81.9
     - 80.3
     - 84.6
   * - dac_min_step (LSB)
     - at least 0.5
     - 1.000
     - 1.000
     - 1.000
   * - dcfb_corner (kHz), the Rf Cf corner
     - 20 to 55
     - 38.9
     - 32.0
     - 51.2
   * - latch_offset (mV), from a slow ramp
     - at most 2
     - 0.038
     - 0.092
     - 0.006
   * - bias_unit_current (uA), one nbias unit after a 1 us ramp
     - 7.6 to 17.5
     - 11.7
     - 8.65
     - 12.8

These figures are from ``signoff run`` on each configuration on 2026-12-23, which ended SIGNOFF PASS for every
block in 6 to 22 s. Antenna rules, electromigration and IR drop were not checked, and no block row has mismatch
samples.

The macro has its own configuration, signoff/spelt_whip_macro.toml, at the same three corners. It requires zero
DRC errors, an LVS match against spice/spelt_whip.spice, a LEF abstract that passes the lef check, and two rows
on the extracted macro: the gain from the whip EMF at 1 MHz and the input noise at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_cold
   * - macro_gain_1mhz (dB)
     - 5 to 7
     - 6.000
     - 5.022
     - 7.041, missed
   * - macro_noise_10mhz (nV/rtHz)
     - at most 10
     - 5.67
     - 5.38
     - 4.38

These are from the clean-clone CI run of b306c44 on 2026-12-23, which ended SIGNOFF OPEN for the macro with
macro_gain_1mhz in signoff/pending. It misses at ff_cold for the same MIM spread as the whole circuit's gain rows
(doc/gain_window.rst).

A planted layout fault (tests/faults/pair_drain_swapped.patch) moves the drains of one quarter of the upper pair
row to foldn, and LVS must catch it. The start-up and Cf faults of the whole-circuit configuration patch the
layout scripts of sw_bias and sw_dcfb together with their schematics, so their layouts still match.
