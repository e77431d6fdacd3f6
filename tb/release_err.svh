// release_err.svh: the phase error on which the loop closed, shared by the
// benches that run pll_ctrl on the real-number models (tb_logic,
// tb_lock_time). Included inside the bench module, which names the models'
// instance u_ana and the nets ref_clk, cal_hold and en_cp.
// Over the first whole reference cycle after cal_hold falls with the pump
// on: UP's time minus DN's (both include the PFD's reset pulse, which
// cancels); + = the reference leads. rel_err_ns holds the last release's,
// n_rel counts the releases measured.
real rel_err_ns = 0.0;
int  n_rel = 0;
real t_upr = 0.0, t_dnr = 0.0, up_acc = 0.0, dn_acc = 0.0;
int  rel_phase = 0;   // 0 idle, 1 waiting for a reference edge, 2 measuring
always @(posedge u_ana.up) t_upr = $realtime;
always @(negedge u_ana.up) if (rel_phase == 2) up_acc += $realtime - t_upr;
always @(posedge u_ana.dn) t_dnr = $realtime;
always @(negedge u_ana.dn) if (rel_phase == 2) dn_acc += $realtime - t_dnr;
always @(negedge cal_hold) if (en_cp === 1'b1) rel_phase = 1;
always @(posedge ref_clk)
  if (rel_phase == 1) begin
    rel_phase = 2;
    up_acc = 0.0;
    dn_acc = 0.0;
  end else if (rel_phase == 2) begin
    rel_err_ns = up_acc - dn_acc;
    n_rel++;
    rel_phase = 0;
  end
