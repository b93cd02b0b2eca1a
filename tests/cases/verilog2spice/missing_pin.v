module missing_pin(A, Y);
  input A;
  output Y;
  sg13g2_nand2_1 u0 (.A(A), .Y(Y));
endmodule
