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

Every figure below is a schematic figure, from `signoff run signoff/spelt_whip.toml` at tt, ss_hot, ss_cold and
ff_cold, with 20 fixed-seed mismatch samples where a row asks for them (run of 2026-12-22, first cut). Nothing is
drawn or extracted yet. Rows that are missed or not measured are listed in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function_gain_typical | 5 to 7 | 5.99 | dB | tt | met |
| function_gain_corners | 5 to 7 | 7.03 | dB | ff_cold | missed |
| function_offset_typical | at most 0.8 | 0.0005 | mV | tt | met |
| function_offset_corners | at most 0.8 | 0.051 | mV | ss_cold | met |
| offset_trimmed | at most 0.8 | 0.50 | mV | ss_hot sample 17 | met |
| trim_search | at least 1 | 1 | pass | every sample | met |
| offset_drift | at most 2 | 0.80 | mV | ff_cold sample 7 | met |
| trim_range_pos | at least 12 | 13.5 | mV | ss_cold | met |
| trim_range_neg | at least 12 | 13.7 | mV | ss_cold | met |
| dac_monotonic | at least 0 | 0.66 | LSB | tt sample 18 | met |
| offset_untrimmed_sigma | at most 3 | 1.02 | mV | tt, 20 samples | met (stretch) |
| gain_1mhz | 5 to 7 | 7.04 | dB | ff_cold | missed |
| flatness | at most 1 | 0.47 | dB | ff_cold | met |
| rolloff_30mhz | at least -3 | -1.23 | dB | ss_hot | met |
| bandwidth | at least 45 | 55.4 | MHz | ss_hot | met (stretch) |
| phase_margin | at least 55 | 79.9 | deg | ff_cold | met |
| startup | at most 5 | 1.26 | us | ss_cold | met |
| noise_10mhz | at most 10 | 7.16 | nV/rtHz | ss_hot | met |
| im3 | at most -50 | -73.8 | dBc | ss_cold | met |
| power | at most 9.5 | 6.70 | mW | tt | met |
| model_gain_10mhz | at most 0.5 | | dB | | not built |
| logic_bench, logic_reset | 0 | | count | | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0 | | | | not built |
| trim_decide (own) | at most 1.5 | 2.42 | us | ss_cold | missed |
| latch_decisions (own) | 0 | 0 | count | every corner | met |
| trim_shift (own) | 0.4 to 0.6 | 0.476 | LSB | ss_cold | met |
| follower_phase_margin (own) | at least 55 | 79.9 | deg | ff_cold | met |

The gain rows miss at ff_cold because cap_mim_m3_1 spreads 2.03 dB over its corners against the 2.0 dB window.
The notes in doc/ keep each design failure, and doc/design_review.rst the findings of the plan's review.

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
