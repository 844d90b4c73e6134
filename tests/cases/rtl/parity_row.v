// parity_row: a one-row design for the block tests (tests/block/test_flow.py): XOR logic (a parity tree,
// no XOR cell in the library, so abc builds it from NAND/NOR/AOI/OAI) with every output loaded as a pad
// predriver input. Used at a clock period too short for it: the command must exit 1 and name the path.
module parity_row (
  input  [2:0] d,
  output       par,
  output       par_n
);
  assign par   = ^d;
  assign par_n = ~(d[0] ^ d[1]);
endmodule
