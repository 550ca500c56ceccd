`timescale 1ns / 1ps
// Switching activity of the routed controller at 1 MS/s, for the power figure.
// Each 1 us window holds one photon at a seeded random place, and the interval gate
// and comparator are modelled at the controller's ports: STOP rises after the
// second CLK edge, CMP stays high for 30 to 64 rundown cycles, and ARM low clears
// both START and STOP. TEST and TSTART stay low, so the test-mode logic only sees
// the clock. The kit's cell models give flip-flops 1 ns and gates no delay, so the
// activity has no glitches.

module activity_tb;

  localparam real PERIOD = 4.0;
  localparam real WINDOW = 1000.0;
  localparam int WINDOWS = 20;
  localparam int RANDOM_SEED = 1;

  // Gate and comparator delays
  localparam real CLOCK_TO_Q = 0.4;
  localparam real CLEAR_TO_Q = 0.3;
  localparam real COMPARATOR_DELAY = 8.0;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, stop = 1'b0, cmp = 1'b0;
  wire        arm, valid, busy, ovf, tdo;
  wire  [6:0] code;
  int         seed = RANDOM_SEED, conversions = 0, overflows = 0, rundown_cycles;
  real        window_start;
  string      vcd_file;

  ctrl dut (
      .clk(clk), .rst_n(rst_n), .start(start), .stop(stop), .cmp(cmp), .test(1'b0), .tstart(1'b0),
      .arm(arm), .code(code), .valid(valid), .busy(busy), .ovf(ovf), .tdo(tdo)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) begin
    if (valid) conversions++;
    if (valid && ovf) overflows++;
  end

  always @(negedge arm) begin
    #(CLEAR_TO_Q);
    start = 1'b0;
    stop = 1'b0;
  end

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "activity.vcd";

    // Reset, then record from the first window on
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);

    for (int window = 0; window < WINDOWS; window++) begin
      window_start = $realtime;
      #(50.0 + ($urandom(seed) % 550000) / 1000.0);

      // Photon: START at once, CMP after the comparator, STOP after the second edge
      start = 1'b1;
      fork
        #(COMPARATOR_DELAY) cmp = 1'b1;
        begin
          @(posedge clk);
          @(posedge clk);
          #(CLOCK_TO_Q) stop = 1'b1;
        end
      join

      // Rundown
      rundown_cycles = 30 + $urandom(seed) % 35;
      repeat (rundown_cycles) @(posedge clk);
      #(0.1 + ($urandom(seed) % 3800) / 1000.0) cmp = 1'b0;

      #(window_start + WINDOW - $realtime);
    end

    $display("conversions = %0d", conversions);
    $display("overflows = %0d", overflows);
    // Icarus's $isunknown saw X in this concatenation of net outputs with every bit
    // known, so the reduction XOR does the check
    if (conversions != WINDOWS || overflows != 0 || (^{arm, code, valid, busy, ovf, tdo}) === 1'bx)
      $fatal(1, "activity run: %0d conversions of %0d, %0d overflows", conversions, WINDOWS, overflows);
    $finish;
  end

endmodule
