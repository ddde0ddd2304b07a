Gain window, attempt 1: Cf centred on the spread
================================================

Cf was one cap_mim_m3_1 square of 44.725 um, sized so that the gain at 1 MHz sits in the middle of the MIM's
spread over the cap corners. Run: ``signoff sim signoff/spelt_whip.toml ac --corner C`` on the schematic, on
2026-12-22, on a copy of the project with only sw_dcfb changed.

The gain was 5.969 dB at tt, 4.988 dB at ss_hot and 7.012 dB at ff_cold, a spread of 2.024 dB against the 2.0 dB
window, so both ends miss by 0.012 dB. Centring only moves the miss. Not adopted. The whole study is in
doc/gain_window.rst.
