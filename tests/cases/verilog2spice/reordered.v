// An a21o whose pins are written B1, X, A2, A1: the SPICE order is X A1 A2 B1.
module reordered(P, Q, R, Z);
  input P;
  input Q;
  input R;
  output Z;
  wire P;
  wire Q;
  wire R;
  wire Z;
  sg13g2_a21o_1 u0 (.B1(R), .X(Z), .A2(Q), .A1(P));
endmodule
