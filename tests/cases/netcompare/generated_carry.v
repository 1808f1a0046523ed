// carry: a single-rail carry-in split into a pair, one full adder and a single-rail carry-out
module carry (A, A_N, B, B_N, CI, S, S_N, CO);
  input A, A_N, B, B_N, CI;
  output S, S_N, CO;
  wire [1:0] carry, carry_n;
  buf_x2 carry_in (.A(CI), .Y(carry[0]));
  inv_x1 carry_in_n (.A(CI), .Y(carry_n[0]));
  dcvsl_fa_x1 adder0 (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CI(carry[0]), .CI_N(carry_n[0]), .S(S), .S_N(S_N), .CO(carry[1]), .CO_N(carry_n[1]));
  buf_x2 carry_out (.A(carry[1]), .Y(CO));
endmodule
