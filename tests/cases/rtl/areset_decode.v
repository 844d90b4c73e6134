// areset_decode: a four-stage shift register whose asynchronous active-low clear is decoded from a 32-bit
// configuration word (the clear holds while cfg has even parity). The clear's recovery path (cfg -> five XOR
// levels -> RN) is the long one; the register paths (d -> s[0], s[k] -> s[k+1], s[2] -> q, q -> port) are short.
// tests/block/test_timing_groups.py runs it at a period where the recovery fails and every register path
// passes (exit 1).
module areset_decode (
  input         clk,
  input  [31:0] cfg,
  input         d,
  output reg    q
);
  wire clr_n = ^cfg;
  reg [2:0] s;
  always @(posedge clk or negedge clr_n)
    if (!clr_n) {q, s} <= 4'h0;
    else        {q, s} <= {s, d};
endmodule
