// One made-up cellx of tests/cases/sdf_tables.lib, for the SDF value check
module top (clk, d, q);
  input clk, d;
  output q;
  cellx u1 (.CLK(clk), .D(d), .Q(q));
endmodule
