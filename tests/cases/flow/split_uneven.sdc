# each kind set apart; the net derate is the smaller one
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.97
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.08
