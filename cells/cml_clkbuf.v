module cml_clkbuf (A, A_N, Y, Y_N, VRFP, VRFN, VDD, VSS);
  input A;
  input A_N;
  output Y;
  output Y_N;
  input VRFP;
  input VRFN;
  inout VDD;
  inout VSS;

  assign Y = A;
  assign Y_N = A_N;
endmodule
