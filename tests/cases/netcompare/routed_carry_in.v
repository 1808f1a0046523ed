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

 wire net1;
 wire \carry[0] ;
 wire \carry[1] ;
 wire \carry_n[0] ;
 wire \carry_n[1] ;

 endcap PHY_EDGE_ROW_0_Left_1 ();
 bias_tap TAP_TAPCELL_ROW_0_2 ();
 buf_x2 input1 (.A(CI),
    .Y(net1));
 buf_x2 carry_in (.A(net1),
    .Y(\carry[0] ));
 inv_x1 carry_in_n (.A(net1),
    .Y(\carry_n[0] ));
 dcvsl_fa_x1 adder0 (.A(A),
    .A_N(A_N),
    .B(B),
    .B_N(B_N),
    .CI(\carry[0] ),
    .CI_N(\carry_n[0] ),
    .S(S),
    .S_N(S_N),
    .CO(\carry[1] ),
    .CO_N(\carry_n[1] ));
 buf_x2 carry_out (.A(\carry[1] ),
    .Y(CO));
 fill_1 FILLER_0_0 ();
 fill_2 FILLER_0_1 ();
endmodule
