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

 wire [1:0] buffered;
 wire [1:0] buffered_n;

 dcvsl_buf_x1 buffer0 (.A(A[0]),
    .A_N(A_N[0]),
    .Y(buffered[0]),
    .Y_N(buffered_n[0]));
 dcvsl_buf_x1 buffer1 (.A(A[1]),
    .A_N(A_N[1]),
    .Y(buffered[1]),
    .Y_N(buffered_n[1]));
 dcvsl_and2_x1 flag (.A(buffered_n[0]),
    .A_N(buffered[0]),
    .B(buffered[1]),
    .B_N(buffered_n[1]),
    .Y(Z),
    .Y_N(Z_N));
 dcvsl_xor2_x1 gate (.A(buffered[0]),
    .A_N(buffered_n[0]),
    .B(buffered[1]),
    .B_N(buffered_n[1]),
    .Y(Y),
    .Y_N(Y_N));
endmodule
