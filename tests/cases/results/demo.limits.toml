# a locked pair of rows for the results table tests
kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 5.0
max = 7.0
unit = "dB"

[[spec]]
name = "width"
figure = "ac.f3db_mhz"
min = 45.0
unit = "MHz"
stretch = true
