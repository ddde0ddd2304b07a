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

ff_hot_high is where leakage is largest, so it sets the worst power-down current over the specified range.

Results
-------

The table is from ``make -j5 crossings`` on c0314c7 (2026-12-23), the circuit of the final release candidate.
Each cell is the worst figure of the row at that crossing, and "(missed)" marks a figure outside the row's
limit. Every block works at every crossing. Three rows miss:

- gain_1mhz at ss_passives_low (7.034 dB), which has the low MIM corner of ff_cold and misses for the same
  reason, the spread of cap_mim_m3_1 over its corners (doc/gain_window.rst). The row is out of reach with
  three records in doc/attempts/.
- tail_headroom at ss_passives_low (46.8 mV against our own 50 mV). Low resistors raise the bias current by a
  third at 85 C and the low supply takes the tail's Vds. Every CI corner keeps 77 mV or more and no other row
  moves there, so it is listed in signoff/pending and not mended.
- wake_excursion at every crossing, as at every CI corner. It is out of reach (doc/wakeup.rst).

The power-down current is highest at ff_hot_high, 1.92 uA against the 2 uA row. Before ntail got its
pull-down it was 2.40 uA there (doc/failures.rst). The trim range is narrowest at ss_cold_high, 13.17 mV
against 12 mV, and reaches 22.5 mV at ss_passives_low. No row bounds it from above, and the wider range costs
only resolution there (an LSB of 0.70 mV).

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - ff_hot_high
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - trim_range_pos (mV)
     - 22.11
     - 21.29
     - 13.17
     - 22.24
     - 13.62
   * - trim_range_neg (mV)
     - 22.23
     - 21.35
     - 13.21
     - 22.48
     - 13.66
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
     - -0.8901
     - -0.6712
     - -0.6718
     - -0.7064
     - -0.8725
   * - bandwidth (MHz)
     - 66.13
     - 78.56
     - 78.76
     - 73.95
     - 69.14
   * - phase_margin (deg)
     - 79.13
     - 78.2
     - 82.5
     - 78.04
     - 83.87
   * - startup (us)
     - 0.9769
     - 0.6433
     - 0.6786
     - 1.161
     - 0.5834
   * - trim_decide (us)
     - 0.2806
     - 0.2255
     - 0.2269
     - 0.3072
     - 0.2437
   * - latch_decisions (count)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_shift (LSB)
     - 0.5076
     - 0.5081
     - 0.4982
     - 0.506
     - 0.4978
   * - follower_phase_margin (deg)
     - 79.13
     - 78.2
     - 82.5
     - 78.04
     - 83.87
   * - lowband_shift (mV)
     - 0.0006
     - 0.0005
     - 0.0002
     - 0.001
     - 0.0017
   * - lowband_hd2 (dBc)
     - -105.4
     - -111.2
     - -116.8
     - -98.68
     - -106.8
   * - lowband_hd3 (dBc)
     - -118.4
     - -124.1
     - -131.6
     - -111.2
     - -111.3
   * - pd_current (uA)
     - 1.314
     - 1.917
     - 0.2621
     - 0.1363
     - 0.3182
   * - wakeup (us)
     - 24.88
     - 25.56
     - 21.4
     - 16.75
     - 30.85
   * - tail_headroom (mV)
     - 109.5
     - 257.3
     - 217.3
     - 46.77 (missed)
     - 274.2
   * - wake_excursion (mV)
     - 681.5 (missed)
     - 697.5 (missed)
     - 739.9 (missed)
     - 685.8 (missed)
     - 699 (missed)
