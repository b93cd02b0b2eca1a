// An internal net y beside the port Y: one SPICE node unless renamed.
module case_clash(A, Y);
  input A;
  output Y;
  wire A;
  wire Y;
  wire y;
  sg13g2_inv_1 u0 (.A(A), .Y(y));
  sg13g2_inv_1 u1 (.A(y), .Y(Y));
endmodule
