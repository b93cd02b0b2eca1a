// Pinwake model read access

`timescale 1ns / 1ps

module access_tb;

  `include "parameters.svh"

  localparam real PERIOD = 10.0;
  localparam logic [15:0] WORD = 16'hA5C3;

  logic        CLK = 0, RST_N = 0, CS = 0, WE = 0, SLEEP = 0;
  logic [3:0]  ADDR = 0;
  logic [15:0] DIN = 0;
  wire  [15:0] DOUT;
  wire         READY;
  realtime     edge_at, worst = 0.0;
  integer      failures = 0;

  pinwake #(
      .T_CLK_WLGO(T_CLK_WLGO), .T_WLGO_SAE(T_WLGO_SAE), .T_SAE_DOUT(T_SAE_DOUT),
      .T_SETUP(T_SETUP), .T_HOLD(T_HOLD), .T_CLK_READY(T_CLK_READY), .T_WAKE(T_WAKE)
  ) u_model (.CLK, .RST_N, .CS, .WE, .SLEEP, .ADDR, .DIN, .DOUT, .READY);

  always #(PERIOD / 2) CLK = !CLK;

  // Drive one access half a cycle ahead of its edge
  task automatic access(input logic write, input logic [3:0] addr, input logic [15:0] data);
    @(negedge CLK);
    CS = 1;
    WE = write;
    ADDR = addr;
    DIN = data;
    @(posedge CLK);
    edge_at = $realtime;
  endtask

  // Time the read in flight until every bit holds the word
  task automatic time_read(input logic [15:0] want);
    realtime settled;
    wait (DOUT === want);
    settled = $realtime - edge_at;
    $display("model read of %h: %0.4f ns after the clock edge", want, settled);
    if (settled > worst) worst = settled;
    #(PERIOD / 4);
    if (DOUT !== want) begin
      $display("FAIL: DOUT %h, expected %h", DOUT, want);
      failures = failures + 1;
    end
  endtask

  initial begin
    $display("model parameters: clock to WLGO %0.4f, WLGO to SAE %0.4f, SAE to DOUT %0.4f ns",
             T_CLK_WLGO, T_WLGO_SAE, T_SAE_DOUT);
    #2 RST_N = 1;

    // Wait for READY after reset
    @(negedge CLK);
    @(posedge CLK);
    #(PERIOD / 4);
    if (READY !== 1'b1) begin
      $display("FAIL: READY %b after the first edge", READY);
      failures = failures + 1;
    end

    // Write a word and its complement, then read both so every bit toggles
    access(1, 9, WORD);
    access(1, 6, ~WORD);
    access(0, 9, 0);
    time_read(WORD);
    access(0, 6, 0);
    time_read(~WORD);
    @(negedge CLK);
    CS = 0;

    $display("access_ns = %0.4f", worst);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "model access bench failed");
    $finish;
  end

  // Give up on a stuck read
  initial begin
    #(20 * PERIOD);
    $fatal(1, "model access bench timed out");
  end

endmodule
