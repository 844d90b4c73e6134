// gate_row: the one-row design of the block tests (tests/block/test_flow.py): a 4-bit parity tree (XOR2 cells)
// gating six outputs, nine cells; signed off at a 5 ns period.
module gate_row (
  input  [3:0] d,
  input  [5:0] g,
  output       par,
  output [5:0] q
);
  wire p = ^d;
  assign par = p;
  assign q = ~({6{p}} & g);
endmodule
