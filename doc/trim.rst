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
     - powers the macro down when high, and a pulse that rises before a search's last decision abandons it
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
   reads the offset 20 and 30 us after done). This wait holds with vref supplied through about 10 kohm, as in
   the pin table of the datasheet. Every decision drags vref through Cf, and vref recovers through its own
   source, so with a higher source impedance out is still far from vref 20 and 30 us after done. The check
   fails there and must wait longer.

In the field
------------

After power-up and reset, put the stored code on code_in and raise load for one rising clk edge. code takes the
stored value and done rises. The clock can then stop. The code register holds its value until the next reset,
load or start. Power-down (pd high) leaves the code on the pins, so the receiver does not load it again when pd
falls, and the output is back within 0.8 mV of its offset at most 30.3 us later at the CI corners (doc/datasheet.rst).

Power-down during a search
--------------------------

pd should stay low for the whole search. If it is raised while a search runs, the search is abandoned. trim and
zero fall, code goes back to 100000 and done stays low. The logic then waits for 64 clk periods (the WAKE
parameter of trim_search) and runs the whole search again from the centre code, as if start had been raised.
The wait is there because the output swings for up to 50 us after pd falls (see the datasheet), and a decision
taken in that time would store a wrong code with done high.

pd is asynchronous to clk, so it never reaches the state of the search directly. It sets a flag without the
clock, and the flag reaches the logic through a two-flop synchroniser, so a pulse between two edges is never
missed, however short it is. The first rising edge after pd rises takes the flag into the synchroniser, and
the search is abandoned on the third rising edge after pd rises. The logic sees the flag for the last time on
the third rising edge after pd falls, and the wait starts there. The new search therefore starts on the 67th
rising edge after pd falls and done rises 26 periods later, which at 1 MHz is 66 to 67 us and 92 to 93 us after
pd falls. start and load are ignored while the logic waits, and a start taken while the logic still sees the
flag waits in the same way.

Whether a pulse abandons the search depends on where it rises. The edges below count from the start edge (edge
0), and at 1 MHz edge n of a search started at 7.5 us lies at 7.5 + n us.

.. list-table::
   :header-rows: 1

   * - pd rises
     - The logic
     - Code and done
   * - before edge 24, the last decision
     - abandons the search on or before edge 26, the done edge, and runs it again after the wait
     - 100000 and low until the new search ends
   * - after edge 24, in the discharge
     - acts after done has risen, when the search is over
     - the final code, with done high from edge 26
   * - in idle
     - leaves the code register alone
     - unchanged

The split falls at edge 24 because the latch decides on each rising edge and the logic applies that decision on
the next one. The last bit is stored on edge 24 from the latch's comparison at edge 23, which the latch holds
on dec until edge 24. pd switches the latch and the amplifier off at once, so a pulse that rises before edge 24
can change dec and the stored bit. Its first edge is then edge 24 at the latest, and the flag acts two edges
later, on edge 26. With DISCHARGE at two periods that is exactly the done edge, so the search is abandoned
before done rises. A pulse that rises after edge 24 comes after every comparison that the code holds, and the
flag first acts on edge 27, after done, so the code stands.

For example, a search started on the edge at 7.5 us normally ends with done at 33.5 us. A pd pulse from 12.6 to
13.4 us falls between the edges at 12.5 and 13.5 us, in the compare window of bit 4. The search runs on at 13.5
and 14.5 us, is abandoned at 15.5 us and starts again at 79.5 us, and done rises at 105.5 us. A pulse from 9.6
to 11.6 us covers the edges at 10.5 and 11.5 us. The search is abandoned at 12.5 us, starts again at 78.5 us,
and done rises at 104.5 us. A pulse from 30.6 to 30.9 us, in the last compare window, is seen on the done edge
at 33.5 us, so done stays low and the search ends again at 123.5 us. A pulse from 31.6 to 31.9 us comes after
the last decision and leaves the code and done high at 33.5 us. The output still swings for up to 50 us after
such a pulse, so the check of step 7 must wait that long.

Rail codes
----------

A search that ends on 000000 or 111111 means that the offset lies beyond the trim range (at least 12 mV
referred to the input at every corner). The residual can then be several millivolts. Such a part must be
rejected, because neither a repeated search nor a load can bring the output closer to vref.
