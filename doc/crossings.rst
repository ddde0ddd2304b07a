Crossings of the ranges
=======================

The four CI corners leave out some crossings of process, supply, temperature and passives. ``make crossings``
runs the short block benches once at each of them, from crossings/spelt_whip_crossings.toml, on the schematic
and without mismatch. The logs and a summary land in build/crossings/. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - typical
   * - ss_passives_low
     - ss
     - 1.62 V
     - 85 C
     - res and cap low
   * - ff_passives_high
     - ff
     - 1.98 V
     - -40 C
     - res and cap high

Results of the run of 2026-12-22 (benches ac, stb, startup, dac, latch, trimstep and shift, after the inn to vref
gate was made LVT). Every block works at every crossing. The only row missed is gain_1mhz at ss_passives_low,
which has the low MIM corner of ff_cold and misses for the same reason (the 2.03 dB spread of cap_mim_m3_1).

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - gain_1mhz (dB)
     - 5.996
     - 5.998
     - 7.037 (missed)
     - 5.018
   * - flatness (dB)
     - 0.24
     - 0.31
     - 0.45
     - 0.17
   * - rolloff_30mhz (dB)
     - -0.93
     - -0.61
     - -0.75
     - -0.93
   * - bandwidth (MHz)
     - 63.9
     - 82.3
     - 71.0
     - 65.3
   * - phase_margin, worst mode (deg)
     - 80.8
     - 83.5
     - 79.6
     - 85.7
   * - startup (us)
     - 0.83
     - 0.63
     - 0.95
     - 0.57
   * - trim_range_pos / neg (mV)
     - 22.1 / 22.4
     - 13.4 / 13.5
     - 23.7 / 24.6
     - 13.5 / 13.5
   * - dac min_step_lsb
     - 0.87
     - 0.96
     - 0.95
     - 0.80
   * - latch_decisions (errors)
     - 0
     - 0
     - 0
     - 0
   * - trim_decide (us)
     - 0.28
     - 0.22
     - 0.30
     - 0.25
   * - trim_shift (LSB)
     - 0.520
     - 0.478
     - 0.490
     - 0.520

Note that the trim range reaches 24.6 mV at ss_passives_low, above the 20 mV that the plan budgeted at 85 C.
No row bounds it from above, and the wider range costs only resolution there (an LSB of 0.77 mV, so the
trimmed residual can reach 0.38 mV plus the other errors).

Power-down and the low band at the crossings
--------------------------------------------

The powerdown and lowband benches were added after that run, so they were run at the four crossings on
2026-12-23 with all five blocks extracted (``signoff sim crossings/spelt_whip_crossings.toml BENCH --corner C
--samples 0``). Every row is met there. The power-down current is highest at ff_hot_low, where leakage is
largest.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - pd_current (uA)
     - 1.26
     - 0.26
     - 0.13
     - 0.32
   * - wakeup (us)
     - 24.4
     - 21.1
     - 16.3
     - 30.7
   * - lowband_shift (mV)
     - 0.0006
     - 0.0002
     - 0.0011
     - 0.0017
   * - lowband_hd2 (dBc)
     - -104.6
     - -117.6
     - -96.6
     - -106.6
   * - lowband_hd3 (dBc)
     - -117.9
     - -131.7
     - -109.1
     - -111.5

Tail headroom and the wake-up at the crossings
----------------------------------------------

After the op-amp's tail got its own reference, the tail and powerdown benches were run at the four crossings
on commit 6ad84c9 with all five blocks extracted (``signoff sim crossings/spelt_whip_crossings.toml tail
powerdown --corner ff_hot_low,ss_cold_high,ss_passives_low,ff_passives_high --samples 0``). The tail keeps
at least 50 mV of Vds over Vdsat at three crossings and misses by 3 mV at ss_passives_low, where low resistors
raise the bias current by a third at 85 C. That crossing is listed here and not mended, since every CI corner
has 77 mV or more and no other row moves there. The power-down current at ff_hot_low rose from 1.26 to 1.71 uA
with the new tail reference, whose diode has no pull-down of its own in power-down. The wake-up excursion misses at every
crossing, as at every CI corner (doc/wakeup.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - tail_headroom (mV)
     - 109.5
     - 217.3
     - 46.8 (missed)
     - 274.2
   * - pd_current (uA)
     - 1.71
     - 0.26
     - 0.14
     - 0.32
   * - wakeup (us)
     - 24.6
     - 21.4
     - 16.6
     - 30.9
   * - wake_excursion (mV)
     - 711 (missed)
     - 740 (missed)
     - 686 (missed)
     - 699 (missed)
