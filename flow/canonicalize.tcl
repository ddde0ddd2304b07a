# Flops with asynchronous set and reset
# read_slang gives every flop with an asynchronous control as an asynchronous load. opt_dff turns those that
# load a constant into flops with a reset, which leaves the pd flag of trim_search, whose set and reset share
# one load, and dfflibmap does not map that. It is legalised to a set-reset flop and placed as dfbbp here,
# with Q_N left open, because dfflibmap would put Q_N on a net with no load and no parasitics, which run.py
# rejects. Only the design is touched, not the cell models read from the Liberty files.
set design $::env(DESIGN_NAME)
opt_dff -nodffe -nosdff $design
simplemap "$design/t:\$aldff"
dfflegalize -cell {$_DFFSR_PNN_} 01 "$design/t:\$_ALDFF_*"
techmap -map [file dirname [info script]]/set_reset_flop.v "$design/t:\$_DFFSR_PNN_"
