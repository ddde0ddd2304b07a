Gain window against the MIM spread
==================================

The gain from the EMF is Ca/Cf, with Ca the whip's 8 pF and Cf one 4 pF square of cap_mim_m3_1. The kit moves the
MIM's area capacitance by +11.5% and -11% between its cap corners, and the whole gain moves with it. The
specification's window is 5.0 to 7.0 dB at every corner, and the spread of Ca/Cf alone is about 2.03 dB. One
passive corner is therefore expected to miss by a few hundredths of a dB whatever Cf is. Cap high falls on
ss_hot and ss_cold, and cap low on ff_cold.

Each attempt below keeps the MIM as the element that sets the gain. The figures of attempts 1 and 2 are
gain_1mhz from ``signoff sim signoff/spelt_whip.toml ac --corner C`` on the schematic, run on 2026-12-22 on a
copy of the project with only sw_dcfb changed. Attempt 3 was run the same way on 2026-12-23 with ``--schematic``,
and the crossings of the specification's ranges from crossings/spelt_whip_crossings.toml.

.. list-table::
   :header-rows: 1

   * - Design
     - tt (dB)
     - ss_hot (dB)
     - ss_cold (dB)
     - ff_cold (dB)
     - Spread (dB)
     - Result
   * - First cut: one square of 44.65 um, schematic
     - 5.998
     - 5.017
     - 5.018
     - 7.041
     - 2.024
     - ff_cold misses by 0.041 dB
   * - Attempt 1: centred on the middle of the spread, 44.725 um
     - 5.969
     - 4.988
     -
     - 7.012
     - 2.024
     - both ends miss, by 0.012 dB each
   * - Attempt 2: 8.7% of Cf in three cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5, MIM 42.66 um
     - 5.995
     - 4.996
     -
     - 7.065
     - 2.069
     - both ends miss, and the spread grows
   * - Attempt 3: 24% of Cf in two LVT gate oxides in anti-series, MIM 39 um, schematic
     - 5.997
     - 5.300
     - 5.259
     - 6.723
     - 1.464
     - inside the window at every corner in simulation, not adopted (see below)
   * - As drawn: one square of 44.6 um, extracted
     - 5.998
     - 5.019
     - 5.020
     - 7.039
     - 2.020
     - ff_cold misses by 0.039 dB

Attempt 1 only moves the miss. Attempt 2 fails because the VPP capacitors move by -13.8% and +13.6% over the same
corners, in the same direction as the MIM, so any share in them widens the spread. The kit has no other capacitor
whose corners move less than the MIM's, and both of its MIMs share one corner parameter.

Attempt 3 moves a share of Cf into thin gate oxide, which moves by about 3.6% over the process corners instead
of the MIM's 12%. Any share of an element that moves less than the MIM narrows the spread, even where both move
the same way, as at the ss_passives_low crossing. Two nfet_01v8_lvt of W=80 L=4 (4 fingers) have their gates on
out and on inn and their channels joined on a node cfg, whose junctions hold it near vss, so each oxide carries
vref and sits in inversion. The gates on opposite ends cancel the first order of C(V). The gain was 6.857 dB at
ss_passives_low and 5.184 dB at ff_passives_high, and IM3 (-75.1 dBc at ss_hot), noise at 10 MHz (7.38 nV/rtHz
at ss_hot) and phase margin (79.3 degrees at ff_cold) stayed met. HD2 of the lowband bench fell from -117 to
-73 dBc at ss_cold. The attempt is not adopted, for three reasons:

- The kit's MOS models do not move the oxide thickness with the corner (sw_tox_lv_corner reaches only the
  overlap capacitance), so the simulated narrowing comes from the C(V) slope at vref, which follows vdd/2 and the
  threshold, and not from the oxide. Taking the oxide's 3.6% by hand leaves ss_passives_low at about 6.93 dB, an
  estimate that no bench checks.
- cfg has no path to vss but reverse junction leakage. When the supply ramps, the channels draw their charge from
  cfg, which rises until the gates sit near threshold, and it returns only as fast as the leakage allows. From
  the junction area we estimate seconds at -40 C (not simulated), far longer than any bench runs. Until then
  the share is small and non-linear. A bias path that holds cfg without loading it at 150 kHz needs about
  9 Mohm of res_high_po, or a switch driven from a mode that a loaded code never enters.
- Gate leakage, which the models leave out, lifts cfg by an amount that nothing here can show.

Attempt 3 was run on the schematic only (ac at six corners, im3, noise, stb and lowband at the corners named),
and its layout was not drawn. The design keeps the drawn single square, which misses at ff_cold only, and
gain_1mhz and function_gain_corners stay in signoff/pending with 7.04 and 7.03 dB as their best figures. These
three attempts are the record for the out-of-reach request of both rows.

The drawn Cf adds 9.9 fF between out and inn beside the MIM device itself (Magic, capacitance only), so a 10%
move of that wiring moves Cf by 0.025% and the gain by 0.002 dB. Its top plate is contacted by one met4 strap,
because Magic counts met4 over a whole top plate as another 170 fF, which the top plate shields in silicon
(doc/failures.rst). The as-drawn figures are from ``signoff run signoff/spelt_whip.toml`` on 2026-12-23 with all
five blocks extracted.
