module cml2cmos (A, A_N, Y, VDD, VSS);
  input A;
  input A_N;
  output Y;
  inout VDD;
  inout VSS;

  assign Y = A;
endmodule
