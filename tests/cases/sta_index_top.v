// One flip-flop between ports
module top (D, CLK, RESET_B, Q);
  input D, CLK, RESET_B;
  output Q;
  sg13g2_dfrbp_1 flop (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));
endmodule
