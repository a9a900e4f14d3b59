// The cell that .ci/run characterises afresh, alone, for crimp sdf and its
// checks on the fresh build; its slews and loads are those of u_dfrbp_1 in
// designs/cells.v
module sample (clk, d1, rst1, q1, qn1);
  input clk, d1, rst1;
  output q1, qn1;
  sg13g2_dfrbp_1 u_dfrbp_1 (.CLK(clk), .D(d1), .RESET_B(rst1), .Q(q1), .Q_N(qn1));
endmodule
