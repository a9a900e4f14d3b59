// One instance of every cell in libs/, for crimp sdf and its checks
//   Every pin connects to a port, so that each instance's input slews and
//   output loads are those that designs/cells.sdc gives its ports.
module cells (clk, d1, d2, d3, rst1, rst2, rst3, q1, qn1, q2, qn2, q3);
  input clk, d1, d2, d3, rst1, rst2, rst3;
  output q1, qn1, q2, qn2, q3;
  sg13g2_dfrbp_1 u_dfrbp_1 (.CLK(clk), .D(d1), .RESET_B(rst1), .Q(q1), .Q_N(qn1));
  sg13g2_dfrbp_2 u_dfrbp_2 (.CLK(clk), .D(d2), .RESET_B(rst2), .Q(q2), .Q_N(qn2));
  sg13g2_dfrbpq_1 u_dfrbpq_1 (.CLK(clk), .D(d3), .RESET_B(rst3), .Q(q3));
endmodule
