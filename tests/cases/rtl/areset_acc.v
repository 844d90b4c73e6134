// areset_acc: a four-bit register that steps acc <= 3 acc + d each clock, cleared by an asynchronous active-low
// reset straight from its port. The register-to-register path (acc -> multiply-add -> acc) is the long one;
// the reset's recovery path is short. tests/block/test_timing_groups.py runs it at a period where the register
// path fails and the recovery passes (exit 1), and at one where every path group is met (exit 0).
module areset_acc (
  input            clk,
  input            rst_n,
  input      [3:0] d,
  output reg [3:0] acc
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) acc <= 4'h0;
    else        acc <= acc * 4'd3 + d;
endmodule
