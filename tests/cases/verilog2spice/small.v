/* A registered 2-bit NAND with a clock gate, as write_verilog -noattr -noexpr writes it. */
module small(A, B, CLK, EN, RST_N, Y);
  input [1:0] A;
  wire [1:0] A;
  input [1:0] B;
  wire [1:0] B;
  input CLK;
  wire CLK;
  input EN;
  wire EN;
  input RST_N;
  wire RST_N;
  output [1:0] Y;
  wire [1:0] Y;
  wire _0_;
  wire [1:0] n;
  wire gclk;
  sg13g2_lgcp_1 cg (
    .CLK(CLK),
    .GATE(EN),
    .GCLK(gclk)
  );
  sg13g2_nand2_1 _1_ (
    .A(A[0]),
    .B(B[0]),
    .Y(n[0])
  );
  sg13g2_nand2_1 _2_ (
    .A(A[1]),
    .B(B[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \q0.reg  (
    .CLK(gclk),
    .D(n[0]),
    .Q(Y[0]),
    .RESET_B(RST_N)
  );
  sg13g2_dfrbpq_1 q1 (
    .CLK(gclk),
    .D(n[1]),
    .Q(Y[1]),
    .RESET_B(RST_N)
  );
  assign n[1] = _0_;
endmodule
