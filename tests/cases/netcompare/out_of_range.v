module pair (A, Y);
 input [1:0] A;
 output Y;
 buf_x2 first (.A(A[2]), .Y(Y));
endmodule
