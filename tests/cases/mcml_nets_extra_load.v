module block (A0, A0_N, CLK, Q0);
 input A0;
 input A0_N;
 input CLK;
 output Q0;
 wire \converted[0] ;
 wire net1;

 cml2cmos converter0 (.A(A0),
    .A_N(A0_N),
    .Y(\converted[0] ));
 sg13g2_dfrbp_1 register0 (.CLK(CLK),
    .D(\converted[0] ),
    .Q(net1),
    .Q_N());
 sg13g2_buf_1 probe0 (.A(A0),
    .X());
 sg13g2_buf_1 output1 (.A(net1),
    .X(Q0));
endmodule
