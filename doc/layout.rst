Layout of sw_opamp and sw_trimdac
=================================

Both blocks are drawn from SKY130 layers by short klayout.db scripts in layout/, because the PDK's KLayout
PCell library has no Python modules on this machine. ``make gds`` writes build/gds/sw_opamp.gds and
build/gds/sw_trimdac.gds, which are never committed. Each script takes its sizes from parameters at its top.
The pictures below are made by ``make layout-png`` (scripts/layout_png.py).

sw_opamp
--------

.. image:: layout_sw_opamp.png

The block is 114.5 by 90.5 um. The rows are placed bottom to top as follows: the input pair in two LVT rows,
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
     - 24 of 10 um
   * - other NMOS
     - 10 um fingers

Magic counts 296 fF between out and comp beside the MIM device itself (the met4 top-plate strap over met3), so
the extracted Miller capacitance is about 4% above the schematic's. The extracted unity-gain frequency is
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

Sign-off
--------

Each drawn block has its own configuration of kind analog (signoff/sw_opamp.toml, signoff/sw_trimdac.toml) at
tt, ss_cold and ff_cold. It requires zero DRC errors in KLayout's deck and in Magic's full rules, an LVS match,
and one row on the block alone on its extracted netlist.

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
     - 80.4
     - 84.6
   * - dac_min_step (LSB)
     - at least 0.5
     - 1.000
     - 1.000
     - 1.000

These figures are from ``signoff run`` on each configuration on 2026-12-22, which ended SIGNOFF PASS. In the
models configuration both blocks are simulated from their extracted layouts, capacitance only. Antenna rules,
electromigration and IR drop were not checked, and the DAC row has no mismatch samples.

A planted layout fault (tests/faults/pair_drain_swapped.patch) moves the drains of one quarter of the upper pair
row to foldn, and LVS must catch it.
