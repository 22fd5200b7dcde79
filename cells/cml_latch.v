module cml_latch (D, D_N, CLK, CLK_N, Q, Q_N, VRFP, VRFN, VDD, VSS);
  input D;
  input D_N;
  input CLK;
  input CLK_N;
  output Q;
  output Q_N;
  input VRFP;
  input VRFN;
  inout VDD;
  inout VSS;

  reg state;

  always @(*)
    if (CLK)
      state = D;

  assign Q = state;
  assign Q_N = ~state;
endmodule
