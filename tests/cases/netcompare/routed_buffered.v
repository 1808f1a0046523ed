module pair (Y,
    Y_N,
    Z,
    Z_N,
    A,
    A_N);
 output Y;
 output Y_N;
 output Z;
 output Z_N;
 input [1:0] A;
 input [1:0] A_N;

 wire net1;
 wire net2;
 wire \buffered[0] ;
 wire \buffered[1] ;
 wire [1:0] buffered_n;

 endcap PHY_EDGE_ROW_0_Left_1 ();
 bias_tap TAP_TAPCELL_ROW_0_2 ();
 dcvsl_buf_x1 buffer0 (.A(A[0]),
    .A_N(A_N[0]),
    .Y(\buffered[0] ),
    .Y_N(buffered_n[0]));
 dcvsl_buf_x1 buffer1 (.A(net2),
    .A_N(A_N[1]),
    .Y(\buffered[1] ),
    .Y_N(buffered_n[1]));
 dcvsl_and2_x1 flag (.A(\buffered[0] ),
    .A_N(buffered_n[0]),
    .B(\buffered[1] ),
    .B_N(buffered_n[1]),
    .Y(Z),
    .Y_N(Z_N));
 dcvsl_xor2_x1 gate (.A(\buffered[0] ),
    .A_N(buffered_n[0]),
    .B(\buffered[1] ),
    .B_N(buffered_n[1]),
    .Y(net1),
    .Y_N(Y_N));
 buf_x2 input2 (.A(A[1]),
    .Y(net2));
 buf_x2 output1 (.A(net1),
    .Y(Y));
 fill_1 FILLER_0_0 ();
 fill_2 FILLER_0_1 ();
endmodule
