// parity_row: a one-row design for the block tests (tests/block/test_flow.py): XOR logic (no XOR cell in the
// library, so abc builds it from NAND/NOR/OAI). At a 1.8 ns period it misses timing at ss_125 as placed and
// repair_timing (sizing) closes it; at 1.0 ns it cannot be closed and the command must exit 1 naming the path.
module parity_row (
  input  [2:0] d,
  output       par,
  output       par_n
);
  assign par   = ^d;
  assign par_n = ~(d[0] ^ d[1]);
endmodule
