// One made-up cellx of tests/cases/sdf_tables_ps.lib, for the SDF check of TIMESCALE
module top (clk, d, q);
  input clk, d;
  output q;
  cellx u1 (.CLK(clk), .D(d), .Q(q));
endmodule
