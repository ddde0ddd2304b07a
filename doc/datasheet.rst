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

Results
-------

RESULTS

Plots
-----

The plots are made by ``make plots`` (scripts/plots.py) from records written by the ac, noise and dac benches
of ``signoff sim`` at the four corners, with sw_opamp and sw_trimdac extracted.

.. image:: plot_gain.png
.. image:: plot_noise.png
.. image:: plot_offset.png

The noise of the clocked parts (latch and logic) is not in these figures. ngspice has no periodic noise
analysis, so the input noise is a ``.noise`` result in normal mode with the latch idle, which is how the
amplifier is used.

Layout
------

.. image:: layout_sw_opamp.png
.. image:: layout_sw_trimdac.png

sw_opamp (114.5 by 90.5 um) and sw_trimdac (92.1 by 24.4 um) are drawn and extracted (capacitance only). sw_bias,
sw_dcfb and sw_latch are simulated from their schematics with estimated wire loads. See doc/layout.rst.
