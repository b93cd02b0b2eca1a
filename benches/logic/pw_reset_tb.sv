// Pinwake reset test

`timescale 1ns / 10ps

module pw_reset_tb;

  localparam real PERIOD = 10.0;

  // Pins, every input at a defined level from time 0
  logic        CLK;
  logic        RST_N = 1'b1;
  logic        CS = 1'b0;
  logic        WE = 1'b0;
  logic        SLEEP = 1'b0;
  logic [3:0]  ADDR = '0;
  logic [15:0] DIN = '0;

  wire [3:0]  A_Q;
  wire [15:0] D_Q;
  wire        WLGO, RD, PRE_N, WE_P, ISO, HDR_N, READY;
  wire [15:0] DOUT;
  wire        MODEL_READY;

  pw_seq u_seq (
      .CLK, .RST_N, .CS, .WE, .SLEEP, .ADDR, .DIN,
      .A_Q, .D_Q, .WLGO, .RD, .PRE_N, .WE_P, .ISO, .HDR_N, .READY
  );

  pinwake u_model (
      .CLK, .RST_N, .CS, .WE, .SLEEP, .ADDR, .DIN, .DOUT, .READY(MODEL_READY)
  );

  // Every output bit in one vector: pw_seq's 27, then the model's 17
  localparam integer OUTPUTS = 44;
  wire [OUTPUTS-1:0] outputs = {A_Q, D_Q, WLGO, RD, PRE_N, WE_P, ISO, HDR_N, READY, DOUT,
                                MODEL_READY};

  function automatic string output_name(input integer bit_index);
    if (bit_index == 0) return "pinwake.READY";
    if (bit_index <= 16) return $sformatf("pinwake.DOUT[%0d]", bit_index - 1);
    case (bit_index)
      17: return "pw_seq.READY";
      18: return "pw_seq.HDR_N";
      19: return "pw_seq.ISO";
      20: return "pw_seq.WE_P";
      21: return "pw_seq.PRE_N";
      22: return "pw_seq.RD";
      23: return "pw_seq.WLGO";
      default: ;
    endcase
    if (bit_index <= 39) return $sformatf("pw_seq.D_Q[%0d]", bit_index - 24);
    return $sformatf("pw_seq.A_Q[%0d]", bit_index - 40);
  endfunction

  integer checks = 0;
  integer x_outputs = 0;
  logic   watching = 1'b0;
  logic [OUTPUTS-1:0] seen_unknown = '0;
  string  scenario = "";
  string  view = "rtl";
  string  power_up = "CLK low";

  initial begin
    void'($value$plusargs("view=%s", view));
    if ($test$plusargs("clock_high")) power_up = "CLK high";
  end

  // Sample every output bit between clock edges
  // An output counts once in each scenario, at the first sample where it is X or Z.
  initial begin
    #0.25;
    forever begin
      if (watching) begin
        for (int index = 0; index < OUTPUTS; index++) begin
          checks++;
          if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !seen_unknown[index]) begin
            seen_unknown[index] = 1'b1;
            x_outputs++;
            $display("UNKNOWN at %0.2f ns: %s is %b after %s (%s)", $realtime,
                     output_name(index), outputs[index], scenario, view);
          end
        end
      end
      #0.5;
    end
  end

  // Start watching a scenario once its reset has settled
  task automatic watch(input string name);
    scenario     = name;
    seen_unknown = '0;
    #1 watching  = 1'b1;
    $display("pw_reset_tb: %s", name);
  endtask

  // Clock, held at its power-up level until the first reset has been asserted
  logic clock_on = 1'b0;
  initial begin
    CLK = $test$plusargs("clock_high");
    wait (clock_on);
    CLK = 1'b0;
    forever #(PERIOD / 2) CLK = ~CLK;
  end

  // Wait until an absolute time; rising clock edges fall at 15, 25, 35 ns and so on
  task automatic at_time(input real time_ns);
    #(time_ns - $realtime);
  endtask

  initial begin
    // Power-up with the clock held, reset, then the clock starts within the reset
    at_time(2);
    RST_N = 1'b0;
    watch({"reset from power-up with ", power_up});
    at_time(10);
    clock_on = 1'b1;

    // Release in the low phase with a write offered across the wake edge, taken at the next
    at_time(23);
    RST_N = 1'b1;
    CS    = 1'b1;
    WE    = 1'b1;
    ADDR  = 4'd9;
    DIN   = 16'h5a3c;
    at_time(43);
    CS = 1'b0;
    at_time(63);
    watching = 1'b0;

    // Reset of a running macro in a high phase, with an access and SLEEP offered, then sleep
    // and wake
    CS    = 1'b1;
    SLEEP = 1'b1;
    ADDR  = 4'd6;
    DIN   = 16'hc3a5;
    at_time(67);
    RST_N = 1'b0;
    watch("reset with SLEEP high and an access offered");
    at_time(84);
    RST_N = 1'b1;
    at_time(114);
    SLEEP = 1'b0;
    at_time(144);
    CS = 1'b0;
    at_time(153);
    watching = 1'b0;

    // Reset while asleep with the clock stopped in its high phase, released after the wake
    at_time(154);
    SLEEP = 1'b1;
    at_time(187);
    RST_N = 1'b0;
    watch("reset while asleep");
    at_time(203);
    SLEEP = 1'b0;
    at_time(213);
    RST_N = 1'b1;
    CS = 1'b1;
    at_time(243);
    CS = 1'b0;
    at_time(253);
    watching = 1'b0;

    $display("pw_reset_tb: checks = %0d", checks);
    $display("pw_reset_tb: x_outputs = %0d", x_outputs);
    $display("pw_reset_tb: done");
    $finish;
  end

endmodule
