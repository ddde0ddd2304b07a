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

Figures from `signoff run signoff/spelt_whip.toml` run by `.ci/run` on a clean clone on 2026-12-22, at tt, ss_hot,
ss_cold and ff_cold, with 20 fixed-seed mismatch samples where a row asks for them. sw_opamp and sw_trimdac are
simulated from their extracted layouts (capacitance only), and sw_bias, sw_dcfb and sw_latch from their
schematics with estimated wire loads, so every transistor figure below is of that mixed netlist. The model,
logic and flow rows come from Icarus and the stock OpenROAD flow. Rows marked own are the project's own. The
two drawn blocks also pass DRC, LVS and a row of their own (doc/layout.rst).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function_gain_typical | at least 5, at most 7 | 5.993 | dB | tt | met |
| function_gain_corners | at least 5, at most 7 | 7.035 | dB | ff_cold | missed, pending |
| function_offset_typical | at most 0.8 | 0.0015 | mV | tt | met |
| function_offset_corners | at most 0.8 | 0.1029 | mV | ss_cold | met |
| offset_trimmed | at most 0.8 | 0.3124 | mV | ss_hot sample 17 | met |
| trim_search | at least 1 | 1 | pass | tt sample 1 | met |
| offset_drift | at most 2 | 0.777 | mV | ss_hot sample 1 | met |
| trim_range_pos | at least 12 | 13.26 | mV | ss_cold | met |
| trim_range_neg | at least 12 | 13.46 | mV | ss_cold | met |
| dac_monotonic | at least 0 | 0.6339 | LSB | tt sample 11 | met |
| offset_untrimmed_sigma | at most 3 | 0.8268 | mV | tt, sigma of 20 samples | met (stretch) |
| gain_1mhz | at least 5, at most 7 | 7.042 | dB | ff_cold | missed, pending |
| flatness | at most 1 | 0.4741 | dB | ff_cold | met |
| rolloff_30mhz | at least -3 | -1.359 | dB | ss_hot | met |
| bandwidth | at least 45 | 52 | MHz | ss_hot | met (stretch) |
| phase_margin | at least 55 | 78.73 | deg | ff_cold | met |
| startup | at most 5 | 1.289 | us | ss_cold | met |
| noise_10mhz | at most 10 | 7.372 | nV/rtHz | ss_hot | met |
| im3 | at most -50 | -72.83 | dBc | ss_cold | met |
| power | at most 9.5 | 6.723 | mW | tt | met |
| model_gain_10mhz | at most 0.5 | 0.0352 | dB | ss_cold | met |
| logic_bench | at most 0 | 0 | count | tt | met |
| logic_reset | at most 0 | 0 | count | tt | met |
| flow_violations | at most 0 | 0 | count | tt | met |
| flow_setup_slack | at least 0 | 5.511 | ns | tt | met |
| flow_hold_slack | at least 0 | 0.1285 | ns | tt | met |
| trim_decide (own) | at most 1.5 | 0.5077 | us | ss_cold | met |
| latch_decisions (own) | at most 0 | 0 | count | tt | met |
| trim_shift (own) | at least 0.4, at most 0.6 | 0.507 | LSB | ss_hot | met |
| follower_phase_margin (own) | at least 55 | 78.73 | deg | ff_cold | met |
| trim_residual (own) | at most 1 | 0.6554 | share | ss_hot | met |

The gain rows miss at ff_cold because cap_mim_m3_1 spreads 2.03 dB over its corners against the 2.0 dB window
(doc/gain_window.rst). Both stay in signoff/pending. The worst margins corner by corner are in doc/margins.rst.

## Blocks

| Block | File | Content | View in sign-off |
|---|---|---|---|
| sw_opamp | spice/sw_opamp.spice, layout/sw_opamp.py | LVT NMOS pair, folded cascode, Miller-compensated class-A second stage | extracted (C only) |
| sw_bias | spice/sw_bias.spice | Beta multiplier on res_high_po with start-up and cascode biases | schematic |
| sw_dcfb | spice/sw_dcfb.spice | Cf, Rf and the trim gates, vref reservoir | schematic |
| sw_trimdac | spice/sw_trimdac.spice, layout/sw_trimdac.py | 6-bit offset-binary current steering into the folding nodes | extracted (C only) |
| sw_latch | spice/sw_latch.spice | StrongARM comparator with NAND SR latch | schematic |
| trim_search | rtl/trim_search.sv, flow/ | Binary search with a settle count per bit, code register, load | Icarus, stock OpenROAD flow on sky130hd |
| model | model/spelt_whip_model.sv | Real-number model: gain, one pole, saturation, offset against code | Icarus |

The configurations are signoff/spelt_whip.toml (every locked row, kind models), signoff/sw_opamp.toml and
signoff/sw_trimdac.toml (DRC, LVS and one row on each drawn block). The documents are in doc/: the datasheet,
the production trim procedure, the layouts, the design review, the crossings of the ranges, the margins, the
gain window and the design failures met on the way.

## Tools

The project needs ngspice, Icarus Verilog, KLayout, Magic, Netgen, the SKY130 PDK under `PDK_ROOT`, the stock
OpenROAD flow under `FLOW_HOME` and the sign-off command `signoff`. `signoff` judges every figure against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

## Use

    make sim        # the whole bench at typical: ramp, start-up, trim search, 1 MHz tone
    make test       # builds the logic and the layouts, runs the logic testbench and the pytest tests,
                    # then signoff run on each configuration in signoff/
    make gds        # the layouts of sw_opamp and sw_trimdac, into build/gds/
    make crossings  # the block benches at the crossings of the ranges, outside CI (doc/crossings.rst)
    make plots      # the datasheet's plots (needs matplotlib)
    make layout-png # the pictures of the layouts in doc/

`.ci/run` installs what the project uses and calls `make test`, then prints signoff/pending.
