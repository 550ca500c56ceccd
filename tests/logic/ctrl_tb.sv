// Self-checking testbench of the conversion controller against a cycle model
`timescale 1ps / 1ps

module ctrl_tb;

  localparam int PERIOD = 4000;
  localparam int CONVERSIONS = 200;
  localparam int RANDOM_SEED = 20261219;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, stop = 1'b0, cmp = 1'b0;
  logic       arm, valid, busy, ovf, tdo;
  logic [6:0] code;
  int         failures = 0, unknown_outputs = 0, seed = RANDOM_SEED;

  ctrl dut (
      .clk(clk), .rst_n(rst_n), .start(start), .stop(stop), .cmp(cmp), .test(1'b0), .tstart(1'b0),
      .arm(arm), .code(code), .valid(valid), .busy(busy), .ovf(ovf), .tdo(tdo)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  function automatic int unknown_count();
    return $countones({$isunknown(arm), $isunknown(valid), $isunknown(busy), $isunknown(ovf), $isunknown(tdo),
                       $isunknown(code)});
  endfunction

  // Reference model: the count runs from the first cycle that sees STOP and is
  // latched on the cycle whose twice-registered CMP is low after having been high.
  int model_count, model_count_at_latch;
  logic model_meta, model_sync, model_seen, model_running;

  always @(posedge clk) begin
    if (!rst_n) begin
      model_running <= 1'b0;
    end else begin
      model_meta <= cmp;
      model_sync <= model_meta;
      if (!model_running && stop && arm) begin
        model_running <= 1'b1;
        model_count   <= 0;
        model_seen    <= 1'b0;
      end else if (model_running) begin
        model_count <= model_count + 1;
        if (model_sync) model_seen <= 1'b1;
        if ((model_seen && !model_sync) || model_count == 127) model_running <= 1'b0;
      end
    end
  end

  // Reset test
  initial begin
    repeat (3) @(negedge clk);
    if (unknown_count() != 0) begin
      unknown_outputs += unknown_count();
      $display("FAIL: %0d unknown outputs during reset", unknown_count());
    end
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    if (unknown_count() != 0) begin
      unknown_outputs += unknown_count();
      $display("FAIL: %0d unknown outputs after reset", unknown_count());
    end
    if (!arm || busy || valid) fail("not armed and idle after reset");
  end

  // One conversion: photon, stop two edges later, CMP high through most of the rundown
  task automatic convert(input int high_cycles, input bit second_photon, input bit timeout);
    int expected, cycles, arm_low;
    bit seen_valid;
    wait (arm);
    @(negedge clk);
    #($urandom(seed) % PERIOD) start = 1'b1;
    @(posedge clk);
    @(posedge clk);
    #300 stop = 1'b1;
    cmp = 1'b1;
    if (second_photon) #1000 start = 1'b1;
    expected = -1;
    seen_valid = 1'b0;
    cycles = 0;
    while (!seen_valid && cycles < 200) begin
      @(posedge clk);
      #100;
      cycles++;
      if (cycles == high_cycles && !timeout) cmp = 1'b0;
      if (valid) begin
        seen_valid = 1'b1;
        expected = timeout ? 127 : model_count_at_latch;
        if (code !== 7'(expected)) fail($sformatf("code %0d, model %0d", code, expected));
        if (ovf !== timeout) fail($sformatf("overflow %b, expected %b", ovf, timeout));
      end
    end
    if (!seen_valid) fail("no VALID");
    @(posedge clk);
    #100;
    if (valid) fail("VALID longer than one cycle");
    // ARM low for exactly four cycles clears the gate
    arm_low = 0;
    while (!arm && arm_low < 10) begin
      @(negedge clk);
      arm_low++;
      start = 1'b0;
      stop = 1'b0;
      cmp = 1'b0;
    end
    if (arm_low != 4) fail($sformatf("ARM low for %0d cycles", arm_low));
    if (busy) fail("BUSY after the conversion");
  endtask

  always @(posedge clk) if (model_running && ((model_seen && !model_sync) || model_count == 127)) model_count_at_latch <= model_count;

  initial begin
    wait (rst_n);
    repeat (10) @(negedge clk);
    for (int n = 0; n < CONVERSIONS; n++) begin
      convert(30 + $urandom(seed) % 40, n % 5 == 0, 1'b0);
    end
    convert(0, 1'b0, 1'b1);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 200 * 250);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
