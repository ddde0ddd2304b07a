spelt-whip datasheet
====================

spelt-whip is the input amplifier of an AM and shortwave upconversion receiver on SKY130. It takes an
electrically short whip antenna, modelled as its EMF behind 8 pF, directly on the inverting input of an op-amp
whose only signal feedback is a 4 pF MIM capacitor. The gain from the EMF is therefore -Ca/Cf, 6 dB from 150 kHz
to 30 MHz, and the lossless feedback adds no noise of its own. A megohm path holds the output at a mid-supply
reference far below the band. The output drives a current-switching mixer DC-coupled, so the input offset is
trimmed once in production by a 6-bit current DAC. In trim mode the amplifier is its own comparator, and a
StrongARM latch and a small binary search find the code (see doc/trim.rst).

Block diagram
-------------

::

                          Cf 4 pF MIM
                    +--------||---------+
                    +--[ sw_dcfb: Rf ]--+
          8 pF      |                   |
 EMF -----||--------+ inn  +----------+ |
 (whip)             +------|-         | |
                           | sw_opamp |-+------------------+--> out (mixer, 2 pF)
 vref --+------------------|+         |                    |
        |                  +----------+                    |
        |                   ^        ^ foldp, foldn        |
        |          sw_bias -+        +-- sw_trimdac        |
        |                                  ^ code[5:0]     |
        +----------------------------> sw_latch <----------+
                                           | dec
       clk rst_n start load code_in -> trim_search -> code done

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - inn
     - analog input
     - whip connection (EMF behind about 8 pF)
   * - vref
     - analog
     - mid-supply reference, supplied through about 10 kohm, decoupled by 20 pF on chip
   * - out
     - analog output
     - to the mixer, DC level vref, 2 pF load
   * - clk, rst_n, start, load, code_in[5:0]
     - logic inputs
     - trim clock (1 MHz), reset, search start, load of a stored code
   * - code[5:0], done
     - logic outputs
     - code in use, search or load finished
   * - pd
     - logic input
     - power-down, high to switch the macro off

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - trim
     - zero
     - Rf
     - inn to vref
     - out to inn
     - Latch
   * - Normal
     - 0
     - 0
     - closed
     - open
     - open
     - idle
   * - Trim, settle
     - 1
     - 1
     - open
     - open
     - closed (10 kohm)
     - clocked
   * - Trim, decide
     - 1
     - 0
     - open
     - closed (290 ohm at ss_cold)
     - open
     - clocked
   * - Leaving trim
     - 0
     - 1
     - closed
     - open
     - closed
     - idle

Power-down
----------

With pd high the bias core is held off, its start-up is held low and every bias line goes to its off rail, so
the op-amp, the DAC and the latch carry no current. A gate in sw_dcfb holds out at vref, so the DC-coupled mixer
input stays biased, and inn follows through Rf. The trim code stays on the pins, because the tester or the
receiver's register holds it. When pd falls, the start-up brings the core up as it does at power-up, and the
output returns to its offset with the code on the pins.

The powerdown bench ramps the supply with pd high, reads the macro's own supply current from a transient after
the ramp and the pin have settled, and then lets pd fall at 30 us. Its figures below are from
``signoff run signoff/spelt_whip.toml`` on 2026-12-23, with all five blocks extracted, and are held by our own
rows pd_current (at most 2 uA) and wakeup (at most 50 us). The wake-up is timed to the last exit of the core
current from 5% of its final value and of the output from 0.8 mV of its final offset, with the code 100000 held
on the pins. The startup row, with pd low, still gives 0.59 to 1.51 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current with pd high (uA)
     - Wake-up (us)
     - Output offset with code 100000 (mV)
   * - tt
     - 0.188
     - 22.8
     - 0.56
   * - ss_hot
     - 0.131
     - 30.2
     - 0.82
   * - ss_cold
     - 0.104
     - 28.2
     - 0.58
   * - ff_cold
     - 0.318
     - 16.1
     - 0.39

Most of the current is the start-up chain's, which flows into the pull-down that holds the start node low. The
output settles with Rf Cf after the bias is back, which takes 0.13 to 0.65 us (a schematic run outside the
benches). At ff, 85 C and 1.98 V, outside the
corners, a schematic run outside the benches drew 1.86 uA, of which 0.53 uA is the leakage of the second stage's
load, so there is little margin there. A planted fault that leaves the start-up held off after power-down
(tests/faults/startup_held_by_pd.patch) is caught by the wakeup row.

Reference source impedance
--------------------------

During trim, every decision drags vref through Cf while inn is tied to it, and vref recovers through its own
source impedance and the 20 pF reservoir. The trimstep bench runs a full push either way followed by a 0.1 mV
decision the other way and the same way, and the search decides correctly when each decision carries the output
20 mV past vref within 1.5 us (the logic samples the latch 2 us after zero falls). We ran it at ss_cold, the
slowest corner, with vref behind 10 kohm, 100 kohm, 1, 3 and 10 Mohm (``signoff sim signoff/spelt_whip.toml
trimstep --corner ss_cold --samples 0 --at rvref=...``, all five blocks extracted, 2026-12-23). Every decision was
correct, and the slowest took 1.08 us, at 100 kohm, where the recovery time of vref (2 us) matches the decision
window. Above that the reservoir holds vref through the decision. The search therefore decides correctly with
vref behind any source impedance from 10 kohm to at least 10 Mohm, the largest that was run. The offset after
trim, and its drift, were run with the benches' 10 kohm only.

Integration
-----------

The figures an integrator asks for first, each from the bench named beside it, on all five blocks extracted,
from ``make integration`` and ``signoff run`` on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst corner
     - Bench
   * - Supply to out at 150 kHz, 1 MHz, 10 MHz, vref from the benches' divider
     - +3.79, +0.51, -17.5 dB
     - ff_cold
     - psrr
   * - The same with vref from a clean supply
     - -34.2, -37.1, -42.5 dB
     - ff_cold, ff_cold, ss_hot
     - psrr
   * - Largest vref source impedance run at which the trim decides correctly
     - 10 Mohm (every impedance run from 10 kohm)
     - ss_cold
     - trimstep
   * - Supply at which the bias starts, 100 us ramp
     - 1.536 V, against the 1.62 V minimum
     - ss_cold
     - start_supply
   * - Supply current in power-down
     - 0.318 uA
     - ff_cold
     - powerdown
   * - Wake-up from pd falling
     - 30.2 us
     - ss_hot
     - powerdown
   * - Area of the macro
     - 235.6 by 245.6 um (57,861 um2)
     -
     - signoff/spelt_whip_macro.toml

The supply rejection is that of the reference. vref is vdd/2 from the benches' divider, with a pole near
0.8 MHz from its 10 kohm against the 20 pF reservoir, and out follows vref with a gain of 1 + Ca/Cf, about 3
(+9.4 dB). With the divider fed from a clean supply, out over vdd is -34.2 to -43.3 dB at the four corners
(the psrr bench's second run, on commit 6ad84c9 with the tail on its own reference), so a receiver that wants
better rejection should filter vref or derive it from a clean supply. The figure at 150 kHz is +2.65 dB at the
ss corners (cap high) and +3.79 dB at ff_cold (cap low). At ss_cold the core creeps from 1.52 V and snaps on by
1.54 V, 85 mV under the minimum supply.

Macro pins
----------

The assembled macro (layout/spelt_whip.py, build/lef/spelt_whip.lef) has the pins below, each on metal at its
edge. The trim logic sits outside the macro and drives trim, zero and the code through kit buffers.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Edge
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - left
   * - vref
     - analog input
     - vdd/2 through about 10 kohm
     - left
   * - inn
     - analog input
     - whip, EMF behind about 8 pF, DC at vref
     - bottom
   * - out
     - analog output
     - vref plus the trimmed offset, into 2 pF
     - right
   * - clk
     - logic input
     - CMOS, 1 MHz during trim, with 1 ns edges
     - right
   * - trim, zero, code5 to code0
     - logic inputs
     - CMOS, from sky130_fd_sc_hd__buf_2
     - top (zero on the right)
   * - dec
     - logic output
     - CMOS, into one kit gate
     - right
   * - pd
     - logic input
     - CMOS, high for power-down
     - right

.. image:: layout_spelt_whip.png

Results
-------

Every row of the specification and the project's own rows, with the worst figure over the corners and samples
that the row names. The figures are from ``signoff run signoff/spelt_whip.toml`` run by ``.ci/run`` on a clean
clone on 2026-12-23, with all five blocks simulated from their extracted layouts (capacitance only, fingers
merged) and the estimated wiring between blocks. The model, logic and flow rows come from Icarus and the stock
OpenROAD flow. Two rows are not met: the gain at 1 MHz reaches 7.04 dB at ff_cold against 7.0 dB, because the
MIM capacitor's corners span 2.02 dB against the 2.0 dB window (doc/gain_window.rst). The table is generated by
scripts/results.py from the run's report.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - function_gain_typical
     - at least 5, at most 7
     - 5.992
     - dB
     - tt
     - met
   * - function_gain_corners
     - at least 5, at most 7
     - 7.031
     - dB
     - ff_cold
     - missed, pending
   * - function_offset_typical
     - at most 0.8
     - 0.00411
     - mV
     - tt
     - met
   * - function_offset_corners
     - at most 0.8
     - 0.05221
     - mV
     - ss_cold
     - met
   * - offset_trimmed
     - at most 0.8
     - 0.4828
     - mV
     - ss_hot sample 18
     - met
   * - trim_search
     - at least 1
     - 1
     - pass
     - tt sample 1
     - met
   * - offset_drift
     - at most 2
     - 0.9242
     - mV
     - ff_cold sample 1
     - met
   * - trim_range_pos
     - at least 12
     - 13.86
     - mV
     - ss_cold
     - met
   * - trim_range_neg
     - at least 12
     - 14.08
     - mV
     - ss_cold
     - met
   * - dac_monotonic
     - at least 0
     - 0.776
     - LSB
     - tt sample 7
     - met
   * - offset_untrimmed_sigma
     - at most 3
     - 0.8879
     - mV
     - tt, sigma of 20 samples
     - met (stretch)
   * - gain_1mhz
     - at least 5, at most 7
     - 7.039
     - dB
     - ff_cold
     - missed, pending
   * - flatness
     - at most 1
     - 0.4615
     - dB
     - ff_cold
     - met
   * - rolloff_30mhz
     - at least -3
     - -1.362
     - dB
     - ss_hot
     - met
   * - bandwidth
     - at least 45
     - 51.98
     - MHz
     - ss_hot
     - met (stretch)
   * - phase_margin
     - at least 55
     - 78.92
     - deg
     - ff_cold
     - met
   * - startup
     - at most 5
     - 1.51
     - us
     - ss_cold
     - met
   * - noise_10mhz
     - at most 10
     - 7.38
     - nV/rtHz
     - ss_hot
     - met
   * - im3
     - at most -50
     - -73.56
     - dBc
     - ss_cold
     - met
   * - power
     - at most 9.5
     - 6.681
     - mW
     - tt
     - met
   * - model_gain_10mhz
     - at most 0.5
     - 0.0396
     - dB
     - ss_cold
     - met
   * - logic_bench
     - at most 0
     - 0
     - count
     - tt
     - met
   * - logic_reset
     - at most 0
     - 0
     - count
     - tt
     - met
   * - flow_violations
     - at most 0
     - 0
     - count
     - tt
     - met
   * - flow_setup_slack
     - at least 0
     - 5.511
     - ns
     - tt
     - met
   * - flow_hold_slack
     - at least 0
     - 0.1285
     - ns
     - tt
     - met
   * - trim_decide (own)
     - at most 1.5
     - 0.5731
     - us
     - ss_cold
     - met
   * - latch_decisions (own)
     - at most 0
     - 0
     - count
     - tt
     - met
   * - trim_shift (own)
     - at least 0.4, at most 0.6
     - 0.4754
     - LSB
     - ss_cold
     - met
   * - follower_phase_margin (own)
     - at least 55
     - 78.92
     - deg
     - ff_cold
     - met
   * - trim_residual (own)
     - at most 1
     - 0.82
     - share
     - ss_hot
     - met
   * - lowband_shift (own)
     - at most 0.2
     - 0.0028
     - mV
     - ss_cold
     - met
   * - lowband_hd2 (own)
     - at most -60
     - -103.2
     - dBc
     - ss_hot
     - met
   * - lowband_hd3 (own)
     - at most -60
     - -112.5
     - dBc
     - ss_hot
     - met
   * - pd_current (own)
     - at most 2
     - 0.3178
     - uA
     - ff_cold
     - met
   * - wakeup (own)
     - at most 50
     - 30.16
     - us
     - ss_hot
     - met

Plots
-----

The plots are made by ``make plots`` (scripts/plots.py) from records written by the ac, noise and dac benches
of ``signoff sim`` at the four corners, with all five blocks extracted, on 2026-12-23.

.. image:: plot_gain.png
.. image:: plot_noise.png
.. image:: plot_offset.png

The noise of the clocked parts (latch and logic) is not in these figures. ngspice has no periodic noise
analysis, so the input noise is a ``.noise`` result in normal mode with the latch idle, which is how the
amplifier is used.

Layout
------

.. image:: layout_sw_opamp.png
.. image:: layout_sw_dcfb.png

The macro is 235.6 by 245.6 um. Every block is drawn and extracted (capacitance only): sw_opamp (118.0 by 100.5 um), sw_dcfb (150.5 by 103.5 um),
sw_bias (62.9 by 85.0 um), sw_trimdac (92.1 by 24.4 um) and sw_latch (18.7 by 32.2 um). See doc/layout.rst.
