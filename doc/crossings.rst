Crossings of the ranges
=======================

The four CI corners leave out some crossings of process, supply, temperature and passives. ``make -j5
crossings`` runs the block benches once at each of them, from crossings/spelt_whip_crossings.toml, with all five
blocks simulated from their merged extractions and without mismatch. The benches are ac, stb, startup, dac,
latch, trimstep, shift, lowband, powerdown and tail. The logs, a summary and the table below land in
build/crossings/, and the table is written by scripts/crossings.py, which fails on a row of those benches that has
no value at any crossing (a bench that failed everywhere). It is not part of CI, and a full run takes
about 2 minutes on 5 cores.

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
   * - ff_hot_high
     - ff
     - 1.98 V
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

The crossings take the process between ss and ff only. ff_hot_high is where leakage is largest among them, so
it sets the worst power-down current over the supply and temperature range at the tt, ss and ff corners.

Results
-------

The table is from ``make -j5 crossings`` on 281fbfa (2026-12-23), the circuit of the final release. Each
cell is the worst figure of the row at that crossing, and "(missed)" marks a figure outside the row's limit.
Every block works at every crossing. Two rows miss:

- gain_1mhz at ss_passives_low (7.034 dB), which has the low MIM corner of ff_cold and misses for the same
  reason, the spread of cap_mim_m3_1 over its corners (doc/gain_window.rst). The row is out of reach with
  three records in doc/attempts/.
- wake_excursion at every crossing, as at every CI corner. It is out of reach (doc/wakeup.rst).

The tail's headroom is least at ss_passives_low, 69.1 mV against our own 50 mV row. Low resistors raise every
bias current of the beta multiplier by about a third, and the tail's Vdsat with it, so the tail was made twice
as wide after it read 46.8 mV there (doc/failures.rst). Of these crossings the power-down current is highest
at ff_hot_high, 1.92 uA against the 2 uA row. Before ntail got its pull-down it was 2.40 uA there. The trim
range is narrowest at ss_cold_high, 13.17 mV against 12 mV, and reaches 22.2 mV at ss_passives_low. No row
bounds it from above, and the wider range costs only resolution there (an LSB of 0.70 mV).

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - ff_hot_high
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - trim_range_pos (mV)
     - 21.97
     - 21.18
     - 13.17
     - 22.05
     - 13.6
   * - trim_range_neg (mV)
     - 22.09
     - 21.25
     - 13.21
     - 22.22
     - 13.64
   * - gain_1mhz (dB)
     - 5.995
     - 5.997
     - 5.997
     - 7.034 (missed)
     - 5.019
   * - flatness (dB)
     - 0.2386
     - 0.2397
     - 0.3058
     - 0.4592
     - 0.1682
   * - rolloff_30mhz (dB)
     - -0.8695
     - -0.6566
     - -0.6686
     - -0.6813
     - -0.8653
   * - bandwidth (MHz)
     - 67.23
     - 79.85
     - 79.29
     - 75.72
     - 69.72
   * - phase_margin (deg)
     - 78.89
     - 77.91
     - 82.34
     - 77.75
     - 83.68
   * - startup (us)
     - 0.9769
     - 0.6427
     - 0.6797
     - 1.162
     - 0.5839
   * - trim_decide (us)
     - 0.2791
     - 0.2246
     - 0.2269
     - 0.3048
     - 0.2434
   * - latch_decisions (count)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_shift (LSB)
     - 0.5077
     - 0.5082
     - 0.4982
     - 0.5063
     - 0.4978
   * - follower_phase_margin (deg)
     - 78.89
     - 77.91
     - 82.34
     - 77.75
     - 83.68
   * - lowband_shift (mV)
     - 0.0006
     - 0.0005
     - 0.0002
     - 0.001
     - 0.0017
   * - lowband_hd2 (dBc)
     - -105.5
     - -111.2
     - -116.9
     - -98.98
     - -106.5
   * - lowband_hd3 (dBc)
     - -118.5
     - -124.1
     - -131.7
     - -111.4
     - -111.5
   * - pd_current (uA)
     - 1.315
     - 1.918
     - 0.2659
     - 0.138
     - 0.3246
   * - wakeup (us)
     - 24.85
     - 25.55
     - 21.2
     - 16.47
     - 30.72
   * - tail_headroom (mV)
     - 129.7
     - 278.3
     - 230.8
     - 69.08
     - 286
   * - wake_excursion (mV)
     - 682.4 (missed)
     - 699.4 (missed)
     - 741.8 (missed)
     - 686.2 (missed)
     - 700.2 (missed)
