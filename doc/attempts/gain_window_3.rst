Gain window, attempt 3: part of Cf in gate oxide
================================================

24% of Cf was moved into two nfet_01v8_lvt of W=80 L=4 in anti-series (gates on out and on inn, channels joined
on a node cfg), with the MIM at 39 um. Run: ``signoff sim signoff/spelt_whip.toml ac --corner C --schematic`` on
2026-12-23, and at the crossings from crossings/spelt_whip_crossings.toml.

The gain was 5.997 dB at tt, 5.300 dB at ss_hot, 5.259 dB at ss_cold and 6.723 dB at ff_cold, a spread of
1.464 dB, inside the window in simulation. It is not adopted, because the kit's MOS models do not move the oxide
thickness with the corner, cfg has no bias path but junction leakage after power-up, and gate leakage is not
modelled. The best adopted design, one 44.6 um square, gives 7.039 dB at ff_cold on the extraction. The whole
study is in doc/gain_window.rst.
