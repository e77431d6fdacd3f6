# Constraints of the Slorq logic (top pll_ctrl) for the stock OpenROAD flow
# and for the per-corner timing of the routed block (flow/flow_bench.py).
# Units: ns and pF (the sky130_fd_sc_hd Liberty).
#
# Names: the flow's synthesis flattens the design, so a register is a leaf
# instance named after its RTL path with a dot, e.g. u_sync_lock.meta$_DFF_PN1_;
# the patterns below match those names (no module pin is named).

current_design pll_ctrl

# ---------------- clocks ----------------
# clk_ref: the reference, 122 to 128 MHz; timed at the fastest, 128 MHz.
set ref_period 7.8125
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# clk: the logic's clock, the reference / 2 (15.625 ns at 128 MHz), made by
# one flop toggling on clk_ref's rising edge (RTL: the flop of signal clk,
# which leaves as pclk; synthesis names the register after the port). Every
# register but those of fb's domain (below) and out_win_ref runs on it.
create_generated_clock -name clk -source [get_ports clk_ref] -divide_by 2 \
  [get_pins {pclk$_DFF_*/Q}]

# fb: the divider's output, the oscillator / 32 (125 MHz at 4.0 GHz); the
# fastest band at the fast corner reaches 140 MHz, so it is timed at 7.0 ns
# (143 MHz). It clocks band_search's 6-bit Gray counter with that domain's
# reset_sync, and the spread-spectrum mode's modulator, profile and
# synchronisers (u_ssc, rtl/ssc_ctrl.sv), the mode's output flops on its
# falling edge.
create_clock -name fb -period 7.0 [get_ports fb]

# Reference jitter and the margin of the tree's modelling: setup 0.2 ns,
# hold 0.05 ns.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---------------- derate ----------------
# 5 % on every cell and net delay, clock and data paths alike: late paths
# 5 % slower, early paths 5 % faster, at each corner.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ---------------- drivers and loads ----------------
# Every input is driven by a kit buffer (the APB master's or the analog's
# output stage); every output drives 10 fF (an analog block's input or the
# APB master's input and a short wire).
set clock_ports [get_ports {clk_ref fb}]
set data_inputs [get_ports {rst_n psel penable pwrite paddr* pwdata* lock_smp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# ---------------- port budgets ----------------
# The APB port is synchronous to the logic's clock: the master runs on pclk.
# Its outputs (psel, penable, pwrite, paddr, pwdata) are given 40 % of the
# period (6.25 ns) for the master's clock-to-output, logic and wire; the
# other 60 % is the logic's. No credit is taken for pclk's own delay to the
# master (which only makes the master's outputs later): the least input
# delay is 0, so the hold check assumes the master's outputs may move at
# clk's ideal edge.
set apb_in [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay -clock clk -max 6.25 $apb_in
set_input_delay -clock clk -min 0.0 $apb_in

# Every output but pclk and the modulator's ph_adv, ph_n (below) leaves a register on clk: 40 %
# of the period for the wire and the receiver's setup (the APB master's for
# prdata, pready and pslverr; the analog's for band, icp and the enables,
# which are levels that change at most once a few clk cycles); a receiver's
# hold of 0. pclk has no output delay: it is the clock itself, which the
# APB master runs on (the timer reports it as the one unconstrained
# endpoint).
set data_outputs [get_ports {prdata* pready pslverr band* icp* cal_hold en_bias en_vco en_cp rst_div locked cal_fail}]
set_output_delay -clock clk -max 6.25 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# lock_smp: the retiming flop's output, clocked by the reference's rising
# edge; it settles 0.16 to 0.29 ns after that edge (bench retime, over the
# corners). out_win_ref samples it on clk_ref's falling edge, half a period
# later: a synchronous input of clk_ref.
set_input_delay -clock clk_ref -max 0.30 [get_ports lock_smp]
set_input_delay -clock clk_ref -min 0.16 [get_ports lock_smp]

# ---------------- asynchronous inputs and synchronisers ----------------
# rst_n: asynchronous, active low. It asserts every reset at once; its
# release reaches each domain's registers only through that domain's
# reset_sync (u_rst on clk, u_search.u_fb_rst on fb), whose first stage may
# go metastable and has a whole cycle to resolve. The divider flop and
# out_win_ref are cleared by it directly (the RTL's header says why the
# release is harmless there). No path from rst_n is timed.
set_false_path -from [get_ports rst_n]

# lock_smp into sync2 u_sync_lock on clk: clk's edges lag the reference's
# rising edge by one flop and so race lock_smp; the sync2's first stage takes
# it as an asynchronous level.
set_false_path -from [get_ports lock_smp] -to [get_pins {u_sync_lock.meta*/D}]

# band_search's Gray count (fb domain) into sync2 u_search.u_sync (first
# stage, clk domain): one bit changes an fb edge, so the bits' paths need
# only a bound well under one fb period (7.0 ns) to keep each sample a valid
# count: 5 ns, without the clocks' latencies, and no hold check. Synthesis
# keeps the Gray register's top bit as the binary one (they are equal), so
# both registers are named.
set gray_regs [get_cells {u_search.fb_gray*$_DFF_* u_search.fb_bin*$_DFF_*}]
set gray_sync [get_pins {u_search.u_sync.meta*/D}]
set_max_delay -ignore_clock_latency 5.0 -from $gray_regs -to $gray_sync
set_false_path -hold -from $gray_regs -to $gray_sync

# ---------------- the spread-spectrum mode (rtl/ssc_ctrl.sv) ----------------
# ph_adv, ph_n: the modulator forms them on fb's rising edge (u_ssc.u_dsm)
# and u_ssc registers them once more on fb's FALLING edge (flops u_ssc.ph_*,
# the ports' drivers): the path between is a half period of fb's own clock
# (3.5 ns here), timed as such, with no exception. The phase-switching stage
# reads them at the 3rd rising edge of its 1 GHz clock after fb's NEXT
# rising edge, at least 2.5 ns after it, and that edge comes at least 14.5
# oscillator cycles after the fall (3.54 ns at 4.096 GHz): at least 6.04 ns
# after the fall (rtl/ssc_ctrl.sv's header gives the arithmetic). The
# budget: settled at the logic's port 4.0 ns after fb's fall (the clock
# tree, the flop and the output's wire included), 2.0 ns before that read:
# an output delay of the period less 4.0 ns on fb's falling edge (with the
# 0.2 ns setup uncertainty, 3.8 ns for the path). They must not change
# before the fall that launches them: a receiver's hold of 0 on that edge
# (the stage's read lies 0.48 ns or more before the following fall).
set ph_outputs [get_ports {ph_adv ph_n*}]
set_output_delay -clock fb -clock_fall -max [expr 7.0 - 4.0] $ph_outputs
set_output_delay -clock fb -clock_fall -min 0.0 $ph_outputs

# Crossings 1 and 2 of rtl/ssc_ctrl.sv: the modulator's enable (dsm_on,
# register u_ssc.st_dsm_on) and the profile's run (u_ssc.st_ssc_run), clk
# registers, into sync2 u_ssc.u_sync_on and u_ssc.u_sync_run on fb: levels,
# taken by each first stage as asynchronous.
set_false_path -to [get_pins {u_ssc.u_sync_on.meta*/D u_ssc.u_sync_run.meta*/D}]

# Crossing 3: the mode's latched configuration (u_ssc.qs_period, qs_inc,
# qs_word: clk registers) into sync2 u_ssc.u_sync_cfg on fb:
# quasi-static, constant from two clk cycles before dsm_on rises until 4
# clk cycles after it falls (rtl/ssc_ctrl.sv). Bounded by one fb period
# (7.0 ns, without the clocks' latencies), as band_search's Gray count; no
# hold check.
set qs_regs [get_cells {u_ssc.qs_period*$_DFF* u_ssc.qs_inc*$_DFF* u_ssc.qs_word*$_DFF*}]
set cfg_sync [get_pins {u_ssc.u_sync_cfg.meta*/D}]
set_max_delay -ignore_clock_latency 7.0 -from $qs_regs -to $cfg_sync
set_false_path -hold -from $qs_regs -to $cfg_sync

# Crossing 4: the divider's reset rst_div (the sequencer's register on clk)
# with rst_n into reset_sync u_ssc.u_fb_rst on fb: it asserts that domain's
# reset at once while the divider is held (fb stopped) and its release
# reaches the domain's registers only through u_fb_rst's two flops, as
# rst_n's does (above). No path from it into fb's domain is timed.
set_false_path -from [get_cells {u_seq.rst_div$_DFF_*}] -to [get_clocks fb]
