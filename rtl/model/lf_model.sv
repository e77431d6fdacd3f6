// lf_model: real-number model of the Slorq loop filter (analog/lf.spice).
//
// Third-order passive filter; states (volts):
//   x0 = v_in  the pump node: C2 to ground, R1 to n1, R3 to the output
//   x1 = v1    node n1: C1 to ground
//   x2 = vtune the output: C3 plus the oscillator's load CL to ground
// State equations, i the pump current into v_in:
//   C2  dx0/dt = i - (x0 - x1)/R1 - (x0 - x2)/R3
//   C1  dx1/dt = (x0 - x1)/R1
//   C3t dx2/dt = (x0 - x2)/R3,            C3t = C3 + CL
// i.e. dx/dt = A x + B i with B = [1/C2, 0, 0]. The pump's current is
// piecewise constant (it changes only at UP/DN edges, at code changes,
// and, under cal_hold, at this model's ticks), and between changes the
// state is solved in closed form, exactly:
//   x(t + h) = sum_k [ exp(l_k h) P_k x(t) + phi_k(h) P_k B i ],
//   phi_k(h) = (exp(l_k h) - 1) / l_k,    phi_0(h) = h,
// with l_0 = 0 (charge is conserved: the filter integrates), l_1 and l_2
// the two negative roots of l^2 - tr(A) l + m2(A) = 0 (m2 the sum of
// A's principal 2x2 minors), and P_k the Sylvester projectors
//   P_0 = (A - l_1)(A - l_2) / (l_1 l_2),
//   P_1 = A (A - l_2) / (l_1 (l_1 - l_2)),  P_2 = A (A - l_1) / (l_2 (l_2 - l_1)).
// Closed form, not a fixed-step integration: no step size enters the
// solution (the whole-tick propagator and mean are the same closed form,
// precomputed for h = TICK_S). The state is advanced at each change of the
// current and at every TICK_S, where it publishes v_in and vtune (the
// values at that instant) and vtune_avg, the mean of vtune over the coming
// TICK_S at the present current, also in closed form:
//   mean = (1/h) sum_k [ phi_k(h) P_k x + psi_k(h) P_k B i ]  (row of vtune),
//   psi_k(h) = (phi_k(h) - h) / l_k,       psi_0(h) = h^2 / 2.
// The oscillator model holds its frequency at f(vtune_avg) until the next
// publication, so its phase integral is exact over every whole tick; over
// a tick cut short by a change of the current the error is second order in
// the cut interval.
// While the current is zero and the nodes are equal (within 1 nV) the
// state cannot move and the ticks stop until the current changes.
// The load CL is the characterised c_load_f (at mid-range, 0.9 V): the
// filter is linear, so the varactors' change of capacitance with vtune is
// not followed.
// V0 is the voltage of every node at time 0 (0 V: discharged); preset(v)
// sets every node to v (benches).
`timescale 1ns/1fs
`include "slorq_params.svh"

module lf_model #(
  parameter real TICK_S = 200e-12,
  parameter real V0 = 0.0
) (
  input  real i_in,     // pump current into the filter [A]
  output real v_in,     // pump node [V]
  output real vtune,    // filter output, the oscillator's tuning input [V]
  output real vtune_avg // mean of vtune over the coming TICK_S [V]
);
  import slorq_params::*;

  real a [0:8];         // A, row-major
  real m [0:8];         // A * A
  real p [0:26];        // P_k, row-major, k * 9 + r * 3 + c
  real l [0:2];         // eigenvalues
  real et [0:8];        // the propagator over one whole tick: x <- Et x + Ft i
  real ft [0:2];
  real mx [0:2];        // mean of vtune over one tick: Mx . x + Mi i
  real mi;
  real x0, x1, x2;      // state
  real i_now;           // current since t_last [A]
  real t_last_ns;
  bit  whole;           // the last interval was a whole tick

  function automatic real phi(input real lam, input real h);
    real z;
    z = lam * h;
    if (z > -1e-6 && z < 1e-6) return h * (1.0 + z / 2.0 + z * z / 6.0);
    return ($exp(z) - 1.0) / lam;
  endfunction

  // integral of phi over 0..h
  function automatic real psi(input real lam, input real h);
    real z;
    z = lam * h;
    if (z > -1e-4 && z < 1e-4) return h * h * (0.5 + z / 6.0 + z * z / 24.0);
    return (phi(lam, h) - h) / lam;
  endfunction


  // advance the state by h seconds at constant current i
  task automatic advance(input real h, input real i);
    real y0, y1, y2, e, f, px, bi;
    y0 = 0.0; y1 = 0.0; y2 = 0.0;
    for (int k = 0; k < 3; k++) begin
      e = $exp(l[k] * h);
      f = (k == 0) ? h : phi(l[k], h);
      bi = f * i / LF_C2_F;
      px = p[k*9+0] * x0 + p[k*9+1] * x1 + p[k*9+2] * x2;
      y0 = y0 + e * px + p[k*9+0] * bi;
      px = p[k*9+3] * x0 + p[k*9+4] * x1 + p[k*9+5] * x2;
      y1 = y1 + e * px + p[k*9+3] * bi;
      px = p[k*9+6] * x0 + p[k*9+7] * x1 + p[k*9+8] * x2;
      y2 = y2 + e * px + p[k*9+6] * bi;
    end
    x0 = y0; x1 = y1; x2 = y2;
  endtask

  // advance by one whole tick (the precomputed propagator)
  task automatic advance_tick(input real i);
    real y0, y1, y2;
    y0 = et[0] * x0 + et[1] * x1 + et[2] * x2 + ft[0] * i;
    y1 = et[3] * x0 + et[4] * x1 + et[5] * x2 + ft[1] * i;
    y2 = et[6] * x0 + et[7] * x1 + et[8] * x2 + ft[2] * i;
    x0 = y0; x1 = y1; x2 = y2;
  endtask

  task automatic build();
    real g1, g3, c3t, tr, m2, disc, d;
    g1 = 1.0 / LF_R1_OHM;
    g3 = 1.0 / LF_R3_OHM;
    c3t = LF_C3_F + LF_CLOAD_F;
    a[0] = -(g1 + g3) / LF_C2_F; a[1] = g1 / LF_C2_F; a[2] = g3 / LF_C2_F;
    a[3] = g1 / LF_C1_F;         a[4] = -g1 / LF_C1_F; a[5] = 0.0;
    a[6] = g3 / c3t;             a[7] = 0.0;           a[8] = -g3 / c3t;
    for (int r = 0; r < 3; r++)
      for (int c = 0; c < 3; c++)
        m[r*3+c] = a[r*3+0] * a[0*3+c] + a[r*3+1] * a[1*3+c] + a[r*3+2] * a[2*3+c];
    tr = a[0] + a[4] + a[8];
    m2 = (a[0] * a[4] - a[1] * a[3]) + (a[0] * a[8] - a[2] * a[6])
       + (a[4] * a[8] - a[5] * a[7]);
    disc = tr * tr - 4.0 * m2;
    if (disc <= 0.0) $fatal(1, "lf_model: filter eigenvalues not real and distinct");
    l[0] = 0.0;
    l[1] = (tr + $sqrt(disc)) / 2.0;      // the slower pole
    l[2] = (tr - $sqrt(disc)) / 2.0;
    for (int r = 0; r < 3; r++)
      for (int c = 0; c < 3; c++) begin
        d = (r == c) ? 1.0 : 0.0;
        p[0*9+r*3+c] = (m[r*3+c] - (l[1] + l[2]) * a[r*3+c] + l[1] * l[2] * d)
                       / (l[1] * l[2]);
        p[1*9+r*3+c] = (m[r*3+c] - l[2] * a[r*3+c]) / (l[1] * (l[1] - l[2]));
        p[2*9+r*3+c] = (m[r*3+c] - l[1] * a[r*3+c]) / (l[2] * (l[2] - l[1]));
      end
    // the same solution over one whole tick, precomputed
    for (int r = 0; r < 9; r++) et[r] = 0.0;
    for (int r = 0; r < 3; r++) begin ft[r] = 0.0; mx[r] = 0.0; end
    mi = 0.0;
    for (int k = 0; k < 3; k++) begin
      for (int r = 0; r < 9; r++) et[r] = et[r] + $exp(l[k] * TICK_S) * p[k*9+r];
      for (int r = 0; r < 3; r++) begin
        ft[r] = ft[r] + ((k == 0) ? TICK_S : phi(l[k], TICK_S)) * p[k*9+r*3] / LF_C2_F;
        mx[r] = mx[r] + ((k == 0) ? TICK_S : phi(l[k], TICK_S)) * p[k*9+6+r] / TICK_S;
      end
      mi = mi + ((k == 0) ? TICK_S * TICK_S / 2.0 : psi(l[k], TICK_S)) * p[k*9+6]
              / LF_C2_F / TICK_S;
    end
  endtask

  // set every node to v (at the present time)
  task automatic preset(input real v);
    x0 = v; x1 = v; x2 = v;
    t_last_ns = $realtime;
    v_in = v;
    vtune = v;
    vtune_avg = v;
  endtask

  function automatic bit at_rest();
    real d1, d2;
    d1 = x0 - x1; d2 = x0 - x2;
    if (d1 < 0.0) d1 = -d1;
    if (d2 < 0.0) d2 = -d2;
    return (i_now == 0.0) && (d1 < 1e-9) && (d2 < 1e-9);
  endfunction

  initial begin
    build();
    x0 = V0; x1 = V0; x2 = V0;
    v_in = V0;
    vtune = V0;
    vtune_avg = V0;
    i_now = 0.0;
    t_last_ns = $realtime;
    forever begin
      whole = 1'b0;
      if (at_rest())
        @(i_in);
      else begin
        fork
          begin #(TICK_S * 1e9); whole = 1'b1; end
          @(i_in);
        join_any
        disable fork;
      end
      // (no step at all when no time has passed: sum_k P_k is the identity
      // only to rounding, and a state that moved by rounding would wake the
      // pump's hold again in the same time step)
      if (whole)                        advance_tick(i_now);
      else if ($realtime > t_last_ns)   advance(($realtime - t_last_ns) * 1e-9, i_now);
      t_last_ns = $realtime;
      i_now = i_in;
      v_in = x0;
      vtune = x2;
      vtune_avg = at_rest() ? x2 : mx[0] * x0 + mx[1] * x1 + mx[2] * x2 + mi * i_now;
    end
  end
endmodule
