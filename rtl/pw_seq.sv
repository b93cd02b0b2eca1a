// pw_seq: Pinwake access and power sequencer, always-on VDD domain.
//
// One rising CLK edge starts an access. The sequencer registers the address and data, times the
// word-line window from a chain of kit delay cells, and runs the periphery header and isolation
// for sleep and wake. Every state flop runs on gclk, which stops while the periphery is gated off.
//
//   acc   = CS & READY & ~SLEEP at the rising edge (READY as it was before the edge)
//   PRE_N = clk_a | clk_a_dly   precharge released at the edge, back on one chain delay after the fall
//   WLGO  = clk_a & clk_a_dly   word lines allowed once the decode has settled, off at the fall
//   WE_P  = clk_d & clk_a_dly   write pulse once D_Q is valid, off at the fall
//   HDR_N = asleep_q & SLEEP    combinational from the pin: the header turns on as soon as SLEEP falls
//
// Kit cells instantiated by name (kept through synthesis): the latch clock gates sg13g2_lgcp_1,
// the delay chain sg13g2_dlygate4sd*_1 and the buffers on the heavy periphery nets.
module pw_seq (
    input  logic        CLK,    // 100 MHz; may run during sleep
    input  logic        RST_N,  // asynchronous, low active: wake sequence, header on, ISO held
    input  logic        CS,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [3:0]  A_Q,    // registered address, to the predecoders
    output logic [15:0] D_Q,    // registered write data, to the write drivers
    output logic        WLGO,   // word-line window, to pw_rtim
    output logic        RD,     // read cycle, a level through the cycle
    output logic        PRE_N,  // bitline precharge, low = precharge on
    output logic        WE_P,   // write pulse, to the write drivers
    output logic        ISO,    // 1 = periphery outputs clamped (VDDP may be collapsed)
    output logic        HDR_N,  // 0 = periphery header on
    output logic        READY   // 1 = an access at the next rising edge is accepted
);

  logic gclk, clk_a, clk_d, clk_a_dly;
  logic ready_q, asleep_q, rd_q, iso_q;
  logic hdr_n_i, gclk_en, acc, wr_en;
  logic pre_n_i, we_p_i, wlgo_i;
  logic dly_1;

  // ---- sleep control and the main clock gate -------------------------------------------------
  assign hdr_n_i   = asleep_q & SLEEP;
  assign gclk_en = ~hdr_n_i;

  // Latch-based gate: its enable is sampled while CLK is low, so gclk never glitches.
  sg13g2_lgcp_1 u_cg_main (.GCLK(gclk), .CLK(CLK), .GATE(gclk_en));

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      ready_q  <= 1'b0;
      asleep_q <= 1'b0;   // header on during and after reset
      rd_q     <= 1'b0;
    end else begin
      ready_q  <= ~SLEEP;
      asleep_q <= SLEEP & ~ready_q;
      rd_q     <= acc & ~WE;
    end
  end

  // ISO changes on the falling edge: half a cycle after the sleep edge it clamps, half a cycle
  // after the wake edge (VDDP settled) it releases.
  always_ff @(negedge gclk or negedge RST_N) begin
    if (!RST_N) iso_q <= 1'b1;
    else        iso_q <= ~ready_q;
  end

  // ---- access clocks ----------------------------------------------------------------------------
  assign acc   = CS & ready_q & ~SLEEP;
  assign wr_en = acc & WE;

  sg13g2_lgcp_1 u_cg_addr (.GCLK(clk_a), .CLK(gclk), .GATE(acc));    // reads and writes
  sg13g2_lgcp_1 u_cg_data (.GCLK(clk_d), .CLK(gclk), .GATE(wr_en));  // writes only

  always_ff @(posedge clk_a or negedge RST_N) begin
    if (!RST_N) A_Q <= '0;
    else        A_Q <= ADDR;
  end

  always_ff @(posedge clk_d or negedge RST_N) begin
    if (!RST_N) D_Q <= '0;
    else        D_Q <= DIN;
  end

  // Decode-settle delay: A_Q clock-to-output plus predecoder and row NAND3 plus margin.
  // sd3 (about 0.40 ns tt) + sd1 (about 0.13 ns tt); all delays scale with the flops across corners.
  sg13g2_dlygate4sd3_1 u_dly0 (.X(dly_1),     .A(clk_a));
  sg13g2_dlygate4sd1_1 u_dly1 (.X(clk_a_dly), .A(dly_1));

  assign pre_n_i = clk_a | clk_a_dly;
  assign wlgo_i  = clk_a & clk_a_dly;
  assign we_p_i  = clk_d & clk_a_dly;

  // ---- output drive -----------------------------------------------------------------------------
  // PRE_N: 17 pw_pre, about 60 fF of gates plus 30 fF wire; WE_P: 16 write drivers, 40 + 30 fF;
  // ISO: row clamps, pw_dout and pw_rtim, 40 + 30 fF. buf_4 gives about 0.1 ns edges into 90 fF.
  sg13g2_buf_4 u_buf_pre  (.X(PRE_N), .A(pre_n_i));
  sg13g2_buf_4 u_buf_wep  (.X(WE_P),  .A(we_p_i));
  sg13g2_buf_4 u_buf_iso  (.X(ISO),   .A(iso_q));
  sg13g2_buf_1 u_buf_wlgo (.X(WLGO),  .A(wlgo_i));   // pw_rtim only, about 5 fF
  // HDR_N: the header's gate, 340 um of L = 0.18 um PMOS, about 0.9 pF; buf_4 turns it on in about
  // 1 ns, which also spreads the periphery's inrush at wake.
  sg13g2_buf_4 u_buf_hdr  (.X(HDR_N), .A(hdr_n_i));

  assign RD    = rd_q;
  assign READY = ready_q;

endmodule
