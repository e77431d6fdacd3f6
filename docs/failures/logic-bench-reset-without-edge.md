# logic bench: no reset edge at time 0 in Icarus

- Seen: the first run of tb/tb_logic.sv read x from every register after
  reset (ctrl 000xXxXX), and the model flagged x on band and icp.
- Cause: the bench declared `logic rst_n = 1'b0`, which gives the variable
  its value with no event, so no `always_ff @(posedge clk or negedge rst_n)`
  ran its reset branch; the logic's clock (the reference / 2) is held low by
  that same reset, so no clock edge cleared anything either.
- Fix (bench): rst_n starts as x and the bench drives it low 1 ns in (a
  real negedge). The reset test (tb/tb_reset.sv) does the same and looks at
  every output before the first clock edge, so a flop without an
  asynchronous reset is caught there (checked: with prdata's reset removed
  in a copy it counts 32 unknown bits).
