// test_mux: SystemVerilog (always_comb, unique case, logic) for the synthesis tests: a test-mode
// multiplexer in front of a 3-bit pad bus with a parity output.
module test_mux (
  input  logic [1:0] mode,     // 0: data, 1: test pattern, 2: all low, 3: all high
  input  logic [2:0] data,
  input  logic [2:0] pattern,
  output logic [2:0] pad,
  output logic       parity
);
  always_comb begin
    unique case (mode)
      2'd0: pad = data;
      2'd1: pad = pattern;
      2'd2: pad = '0;
      default: pad = '1;
    endcase
  end
  assign parity = ^pad;
endmodule
