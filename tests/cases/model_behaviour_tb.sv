// Pinwake model behaviour

`timescale 1ns / 1ps

module model_behaviour_tb;

  localparam real PERIOD = 10.0;
  localparam real T_ACCESS = 0.777 + 0.915 + 0.238;

  logic        CLK = 0, RST_N = 0, CS = 0, WE = 0, SLEEP = 0;
  logic [3:0]  ADDR = 0;
  logic [15:0] DIN = 0;
  wire  [15:0] DOUT;
  wire         READY;
  integer      checks = 0, failures = 0;

  pinwake u_model (.CLK, .RST_N, .CS, .WE, .SLEEP, .ADDR, .DIN, .DOUT, .READY);

  always #(PERIOD / 2) CLK = !CLK;

  // Compare one output with its expected value
  task automatic expect_out(input string what, input logic [16:0] got, input logic [16:0] want);
    checks = checks + 1;
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL at %0.2f ns: %s is %h, expected %h", $realtime, what, got, want);
    end
  endtask

  // Set the pins for the next edge at the falling edge
  task automatic cycle(input logic cs, input logic we, input logic sleep, input logic [3:0] addr,
                       input logic [15:0] din);
    @(negedge CLK);
    CS = cs;
    WE = we;
    SLEEP = sleep;
    ADDR = addr;
    DIN = din;
    @(posedge CLK);
  endtask

  initial begin
    // Reset, then READY after the first edge
    #1 expect_out("DOUT in reset", DOUT, 16'h0000);
    #1 RST_N = 1;
    @(posedge CLK);
    #0.1 expect_out("READY before its delay", READY, 1'b0);
    #0.4 expect_out("READY after the first edge", READY, 1'b1);
    expect_out("DOUT after reset", DOUT, 16'h0000);

    // Write, then read with DOUT unknown until the access time
    cycle(1, 1, 0, 3, 16'h1234);
    cycle(1, 0, 0, 3, 16'h0000);
    #(T_ACCESS - 0.05) expect_out("DOUT before the access time", DOUT, 16'hxxxx);
    #0.1 expect_out("DOUT after the access time", DOUT, 16'h1234);

    // DOUT holds through an idle and a write
    cycle(0, 0, 0, 7, 16'hFFFF);
    #3 expect_out("DOUT through an idle", DOUT, 16'h1234);
    cycle(1, 1, 0, 4, 16'hBEEF);
    #3 expect_out("DOUT through a write", DOUT, 16'h1234);

    // Sleep edge: the read is ignored, READY falls and ISO clears DOUT at the falling edge
    cycle(1, 0, 1, 4, 16'h0000);
    #1 expect_out("READY after the sleep edge", READY, 1'b0);
    expect_out("DOUT before the clamp", DOUT, 16'h1234);
    #5 expect_out("DOUT asleep", DOUT, 16'h0000);
    cycle(0, 0, 1, 0, 16'h0000);
    cycle(1, 1, 1, 4, 16'h0000);
    cycle(1, 1, 1, 4, 16'h0000);
    #1 expect_out("DOUT asleep, clock stopped", DOUT, 16'h0000);
    expect_out("READY asleep", READY, 1'b0);

    // Wake edge: the access held across it is ignored, the next edge takes it
    cycle(1, 0, 0, 4, 16'h0000);
    #1 expect_out("READY after the wake edge", READY, 1'b1);
    #3 expect_out("DOUT after the wake edge", DOUT, 16'h0000);
    cycle(1, 0, 0, 4, 16'h0000);
    #(T_ACCESS + 0.05) expect_out("first read after the wake", DOUT, 16'hBEEF);

    // An address moved inside the setup window spoils the read
    @(negedge CLK);
    CS = 1;
    WE = 0;
    ADDR = 3;
    #(PERIOD / 2 - 0.1) ADDR = 4;
    @(posedge CLK);
    #(T_ACCESS + 0.05) expect_out("read after a setup violation", DOUT, 16'hxxxx);

    // Reset acts like a wake
    @(negedge CLK);
    CS = 0;
    RST_N = 0;
    #0.5 expect_out("DOUT in reset", DOUT, 16'h0000);
    #0.5 expect_out("READY in reset", READY, 1'b0);
    RST_N = 1;
    @(posedge CLK);
    #1 expect_out("READY after reset", READY, 1'b1);
    cycle(1, 0, 0, 3, 16'h0000);
    #(T_ACCESS + 0.05) expect_out("read after reset", DOUT, 16'h1234);

    // A data move inside the hold window spoils the written word
    cycle(1, 1, 0, 5, 16'h5555);
    #0.05 DIN = 16'hAAAA;
    cycle(1, 0, 0, 5, 16'h0000);
    #(T_ACCESS + 0.05) expect_out("read of a word written with a hold violation", DOUT, 16'hxxxx);

    // An access without CS is an idle
    cycle(0, 1, 0, 3, 16'h0000);
    cycle(1, 0, 0, 3, 16'h0000);
    #(T_ACCESS + 0.05) expect_out("word after a write without CS", DOUT, 16'h1234);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "model behaviour failed");
    $finish;
  end

endmodule
