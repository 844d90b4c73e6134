// parity_row: a two-row design for the block tests (tests/block/test_flow.py): an 8-bit parity tree (XOR2 cells)
// whose result fans out to four outputs and an enable gate. At MET_PERIOD it misses timing at ss_125 as placed
// and repair_timing closes it; at MISSED_PERIOD it cannot be closed and the command must exit 1 naming the path.
module parity_row (
  input  [7:0] d,
  input        en,
  output       par,
  output [3:0] q
);
  wire p = ^d;
  assign par = p & en;
  assign q = {4{p}} ^ d[3:0];
endmodule
