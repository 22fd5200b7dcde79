module c2c_block (
  input  CLK,
  input  RESET_N,
  input  A0,
  input  A0_N,
  input  A1,
  input  A1_N,
  input  A2,
  input  A2_N,
  input  A3,
  input  A3_N,
  output Q0,
  output Q1,
  output Q2,
  output Q3
);

  wire [3:0] converted;

  cml2cmos converter0 (.A(A0), .A_N(A0_N), .Y(converted[0]));
  cml2cmos converter1 (.A(A1), .A_N(A1_N), .Y(converted[1]));
  cml2cmos converter2 (.A(A2), .A_N(A2_N), .Y(converted[2]));
  cml2cmos converter3 (.A(A3), .A_N(A3_N), .Y(converted[3]));

  sg13g2_dfrbp_1 register0 (.CLK(CLK), .RESET_B(RESET_N), .D(converted[0]), .Q(Q0), .Q_N());
  sg13g2_dfrbp_1 register1 (.CLK(CLK), .RESET_B(RESET_N), .D(converted[1]), .Q(Q1), .Q_N());
  sg13g2_dfrbp_1 register2 (.CLK(CLK), .RESET_B(RESET_N), .D(converted[2]), .Q(Q2), .Q_N());
  sg13g2_dfrbp_1 register3 (.CLK(CLK), .RESET_B(RESET_N), .D(converted[3]), .Q(Q3), .Q_N());

endmodule
