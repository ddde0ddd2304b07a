# spelt-whip

spelt-whip is the whip-antenna input amplifier of an AM and shortwave upconversion receiver on SKY130.
The whip is a voltage source behind 8 pF and drives the inverting input of an op-amp directly. The only
signal feedback is a 4 pF MIM capacitor, so the gain is -Ca/Cf = -2 (6 dB) from 150 kHz to 30 MHz, and the
lossless feedback adds no noise of its own. A megohm path holds the output at a mid-supply reference. The
output drives a current-switching mixer DC-coupled, so the input offset is trimmed once in production by a
6-bit current DAC, with the amplifier in trim mode acting as its own comparator.

```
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
```

## Results

Figures from `signoff run signoff/spelt_whip.toml` on the schematic (the first run of the first cut, tt, ss_hot,
ss_cold and ff_cold). The first cut does not work yet, and every row that is not met is in signoff/pending with
its reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_gain_typical | 5 to 7 dB | -61.0 dB | tt | missed |
| function_offset_typical | at most 0.8 mV | 553 mV | tt | missed |
| dac_monotonic | at least 0 LSB | 0.73 LSB | tt sample 11 | met |
| power | at most 9.5 mW | 25.8 mW | tt | missed |

## Blocks

| Block | File | Content |
|---|---|---|
| sw_opamp | spice/sw_opamp.spice | LVT NMOS pair, folded cascode, Miller-compensated class-A second stage |
| sw_bias | spice/sw_bias.spice | Beta multiplier on res_high_po with start-up and cascode biases |
| sw_dcfb | spice/sw_dcfb.spice | Cf, Rf and the trim gates, vref reservoir |
| sw_trimdac | spice/sw_trimdac.spice | 6-bit offset-binary current steering into the folding nodes |
| sw_latch | spice/sw_latch.spice | StrongARM comparator with NAND SR latch |
| trim_search | rtl/trim_search.sv | Binary search with a settle count per bit, code register, load |

## Tools

The project needs ngspice, Icarus Verilog, the SKY130 PDK under `PDK_ROOT` and the sign-off command `signoff`.
`signoff` judges every figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

    make sim     # the whole bench at typical: ramp, start-up, trim search, 1 MHz tone
    make test    # builds the logic, runs its testbench and the pytest tests, then signoff run on each configuration

`.ci/run` installs what the project uses and calls `make test`, then prints signoff/pending.
