module pair (A, Y);
 input A;
 output Y;
 buf_x2 first (.A(A), .Y(Y));
endmodule
module pair_copy (A, Y);
 input A;
 output Y;
 buf_x2 first (.A(A), .Y(Y));
endmodule
