Gain window against the MIM spread
==================================

The gain from the EMF is Ca/Cf, with Ca the whip's 8 pF and Cf one 4 pF square of cap_mim_m3_1. The kit moves the
MIM's area capacitance by +11.5% and -11% between its cap corners, and the whole gain moves with it. The
specification's window is 5.0 to 7.0 dB at every corner, and the spread of Ca/Cf alone is about 2.03 dB. One
passive corner is therefore expected to miss by a few hundredths of a dB whatever Cf is. Cap high falls on
ss_hot and ss_cold, and cap low on ff_cold.

Each attempt below keeps the MIM as the element that sets the gain. The figures are gain_1mhz from
``signoff sim signoff/spelt_whip.toml ac --corner C`` on the schematic, run on 2026-12-22 on a copy of the
project with only sw_dcfb changed.

.. list-table::
   :header-rows: 1

   * - Design
     - tt (dB)
     - ss_hot (dB)
     - ff_cold (dB)
     - Spread (dB)
     - Result
   * - As built: one square of 44.65 um
     - 5.998
     - 5.017
     - 7.041
     - 2.024
     - ff_cold misses by 0.041 dB
   * - Attempt 1: centred on the middle of the spread, 44.725 um
     - 5.969
     - 4.988
     - 7.012
     - 2.024
     - both ends miss, by 0.012 dB each
   * - Attempt 2: 8.7% of Cf in three cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5, MIM 42.66 um
     - 5.995
     - 4.996
     - 7.065
     - 2.069
     - both ends miss, and the spread grows
   * - Attempt 3: a share of Cf as drawn metal between out and inn, extracted
     - 
     - 
     - 
     - 
     - not run, because sw_dcfb is not drawn yet

Attempt 1 only moves the miss. Attempt 2 fails because the VPP capacitors move by -13.8% and +13.6% over the same
corners, in the same direction as the MIM, so any share in them widens the spread. The kit has no capacitor
whose corners move less than the MIM's. Attempt 3 will be run once sw_dcfb is drawn. It can narrow the spread in
simulation only because extracted metal has no corner of its own, so its figure will be recorded with that
caveat. The design keeps the as-built square, which misses at one corner only, and gain_1mhz and
function_gain_corners stay in signoff/pending with 7.04 dB as their best figure.
