# a configuration with no locked file, as the macro's
[[spec]]
name = "macro_noise"
figure = "macro_noise.en_10mhz_nv"
max = 10.0
unit = "nV/rtHz"
