create_clock -name clk_ref -period 7.8125 [get_ports {clk_ref}]
