Production trim
===============

The output of spelt-whip drives the mixer DC-coupled, so its input offset is trimmed once on the tester. The
amplifier itself acts as the comparator: in trim mode the DC feedback opens, the inverting input is tied to
vref, and the output runs towards the rail on the side of the offset. The latch samples the sign on every rising
clock edge, and trim_search runs a six-bit binary search on the DAC code. The tester then reads the code and
stores it, and in the field the stored code is loaded at power-up.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V (trim at 1.8 V)
   * - clk
     - input
     - 1 MHz trim clock, idle low outside trim
   * - rst_n
     - input
     - asynchronous reset, active low, code register to 100000
   * - start
     - input
     - starts a search, sampled on a rising clk edge while idle
   * - load
     - input
     - copies code_in into the code register, sampled while idle
   * - pd
     - input
     - powers the macro down when high, sampled by the logic on rising clk edges
   * - code_in[5:0]
     - input
     - stored code for load
   * - code[5:0]
     - output
     - the DAC code in use, the search result once done is high
   * - done
     - output
     - high after a search or a load

Step by step
------------

1. Apply 1.8 V at 27 C with pd low, the whip input (or its 8 pF stand-in) at rest and the mixer load
   connected. The bias starts within 5 us of the supply ramp.
2. Hold rst_n low for at least one clk period, then release it. code reads 100000 and done is low.
3. Run clk at 1 MHz (a 50% duty cycle with edges of a few ns is fine).
4. Raise start for one rising clk edge. trim and zero go high and the search begins with the centre code.
5. Each bit takes four periods: one with zero high, in which the amplifier settles as a follower at its offset,
   and three with zero low, in which the output ramps away from vref and the latch decides. The last decision is
   followed by two periods with zero high and the DC feedback closed, which empty the feedback capacitor.
   done rises 26 periods after the start edge (26 us at 1 MHz).
6. Read code[5:0] once done is high and store it in the tester's non-volatile memory for the part. start and load
   are ignored while the search runs.
7. To check the result, wait at least 20 us after done and measure out against vref. It should be within
   0.8 mV. Within the first 20 us the Rf Cf time constant can still show the last decision (the whole bench
   reads the offset 20 and 30 us after done).

In the field
------------

After power-up and reset, put the stored code on code_in and raise load for one rising clk edge. code takes the
stored value and done rises. The clock can then stop. The code register holds its value until the next reset,
load or start. Power-down (pd high) leaves the code on the pins, so the receiver does not load it again when pd
falls, and the output is back within 0.8 mV of its offset at most 30.2 us later (doc/datasheet.rst).

Power-down during a search
--------------------------

pd should stay low for the whole search. If it is raised while a search runs, the search is abandoned at the
next rising clk edge. trim and zero fall, code goes back to 100000 and done stays low. The logic then waits for
64 clk periods (WAKE in rtl/trim_search.sv) after the last edge that saw pd high and runs the whole search again
from the centre code, as if start had been raised. The wait is there because the output swings for up to 50 us
after pd falls (doc/datasheet.rst), and a decision taken in that time would store a wrong code with done high.

At 1 MHz the new search starts 63 to 64 us after pd falls and done rises 26 us later, so 89 to 90 us after pd
falls. For example, in a search whose start edge is at 0 us, a pd pulse from 9.5 to 11.5 us (in the third bit)
gives done at 101 us instead of 26 us. start and load are ignored while the logic waits, and a start taken with
pd high waits in the same way. The tester only needs to keep the clock running and wait for done. Outside a
search pd leaves code and done alone.

Rail codes
----------

A search that ends on 000000 or 111111 means that the offset lies beyond the trim range (at least 12 mV
referred to the input at every corner). The residual can then be several millivolts. Such a part must be
rejected, because neither a repeated search nor a load can bring the output closer to vref.
