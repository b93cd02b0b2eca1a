module garbled(A, Y);
  input A;
  output Y;
  sg13g2_inv_1 u0 (.A(A) .Y(Y));
endmodule
