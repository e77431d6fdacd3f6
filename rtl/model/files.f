rtl/model/bias_model.sv
rtl/model/pfd_model.sv
rtl/model/cp_model.sv
rtl/model/lf_model.sv
rtl/model/vco_model.sv
rtl/model/div32_model.sv
rtl/model/retime_model.sv
rtl/model/pll_analog_model.sv
