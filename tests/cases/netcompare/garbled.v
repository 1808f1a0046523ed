module pair (A, Y);
 input A;
 output Y;
 buf_x2 lost (.A(A),
    .Y(Y)
endmodule
