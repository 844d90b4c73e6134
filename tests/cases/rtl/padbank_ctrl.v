// padbank_ctrl: a small pad-bank controller for the synthesis tests (tests/test_synth.py).
// Two modules (hierarchy to flatten), lower-case port names, buses, a constant output pair and a
// feed-through (tdata_o = tdata, an assign of port to port).
module pad_gate (input d, input oe, input en, output pg, output ng);
  wire on = oe & en;
  assign pg = ~(d & on);   // PMOS gate: low pulls the pad up
  assign ng = ~d & on;     // NMOS gate: high pulls the pad down
endmodule

module padbank_ctrl (
  input  [3:0] d,
  input  [3:0] oe,
  input        en,
  input        rst,
  input        tdata,
  output [3:0] pg,
  output [3:0] ng,
  output       oe_any,
  output [1:0] ver,        // constant: a version code 2'b01 (TIEHI / TIELO)
  output       tdata_o     // feed-through of tdata (a buffer)
);
  wire en_eff = en & ~rst;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_pad
      pad_gate u_pad (.d(d[i]), .oe(oe[i]), .en(en_eff), .pg(pg[i]), .ng(ng[i]));
    end
  endgenerate
  assign oe_any  = |oe;
  assign ver     = 2'b01;
  assign tdata_o = tdata;
endmodule
