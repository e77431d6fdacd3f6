// Checks of the real-number model benches: each prints one line,
//   ok <name> got <x> expected <y> tol <t>   or   FAIL <name> ...
// and rn_done() prints `checks = N` and `failures = N` and ends the run.
int rn_checks = 0;
int rn_failures = 0;

task automatic rn_chk(input string name, input real got, input real exp, input real tol);
  real d;
  rn_checks++;
  d = got - exp;
  if (d < 0.0) d = -d;
  if (d > tol || d != d) begin
    rn_failures++;
    $display("FAIL %s got %.9g expected %.9g tol %.3g", name, got, exp, tol);
  end else
    $display("ok %s got %.9g expected %.9g tol %.3g", name, got, exp, tol);
endtask

task automatic rn_done();
  $display("checks = %0d", rn_checks);
  $display("failures = %0d", rn_failures);
  $finish;
endtask
