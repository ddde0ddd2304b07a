Gain window, attempt 2: part of Cf in VPP capacitors
====================================================

8.7% of Cf was moved into three cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5, with the MIM at 42.66 um. Run: ``signoff
sim signoff/spelt_whip.toml ac --corner C`` on the schematic, on 2026-12-22, on a copy of the project with only
sw_dcfb changed.

The gain was 5.995 dB at tt, 4.996 dB at ss_hot and 7.065 dB at ff_cold, a spread of 2.069 dB. The VPP
capacitors move by -13.8% and +13.6% over the same corners, in the same direction as the MIM, so any share in
them widens the spread. Not adopted. The whole study is in doc/gain_window.rst.
