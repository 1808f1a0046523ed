module carry (CO,
    S,
    S_N,
    A,
    A_N,
    B,
    B_N,
    CI);
 output CO;
 output S;
 output S_N;
 input A;
 input A_N;
 input B;
 input B_N;
 input CI;

 wire net3;
 wire net4;
 wire [1:0] carry;
 wire [1:0] carry_n;

 buf_x2 carry_in (.A(CI),
    .Y(carry[0]));
 inv_x1 carry_in_n (.A(CI),
    .Y(carry_n[0]));
 dcvsl_fa_x1 adder0 (.A(A),
    .A_N(A_N),
    .B(B),
    .B_N(B_N),
    .CI(net4),
    .CI_N(carry_n[0]),
    .S(S),
    .S_N(S_N),
    .CO(carry[1]),
    .CO_N(carry_n[1]));
 buf_x2 carry_out (.A(carry[1]),
    .Y(CO));
 buf_x2 rebuffer3 (.A(carry[0]),
    .Y(net3));
 buf_x2 rebuffer4 (.A(net3),
    .Y(net4));
endmodule
