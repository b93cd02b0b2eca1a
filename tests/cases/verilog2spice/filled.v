/* An inverter beside a fill cell, as a routed netlist holds them. */
module filled(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sg13g2_inv_1 u0 (
    .A(A),
    .Y(Y)
  );
  sg13g2_fill_1 fill0 ();
endmodule
