// Self-checking testbench of the conversion controller against a cycle model
`timescale 1ps / 1ps

module ctrl_tb;

  localparam int PERIOD = 4000;
  localparam int CONVERSIONS = 200;
  localparam int TEST_CONVERSIONS = 100;
  localparam int TOGGLE_CONVERSIONS = 150;
  localparam int RESET_CONVERSIONS = 40;
  localparam int SHORT_RESET = 4;
  localparam int LONG_RESET = 10;
  localparam int RANDOM_SEED = 20261219;
  localparam int NONE = -1;

  logic       clk = 1'b0, rst_n = 1'b0, photon = 1'b0, test = 1'b0, tstart = 1'b0, cmp = 1'b0;
  logic       arm, hold, tmode, valid, busy, ovf, tdo;
  logic [6:0] code;
  wire        start, stop, run;
  int         failures = 0, unknown_outputs = 0, seed = RANDOM_SEED;
  bit         watching = 1'b0;

  ctrl dut (
      .clk(clk), .rst_n(rst_n), .start(start), .stop(stop), .cmp(cmp), .test(test), .tstart(tstart),
      .arm(arm), .hold(hold), .tmode(tmode), .code(code), .valid(valid), .busy(busy), .ovf(ovf), .tdo(tdo)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  function automatic int unknown_count();
    return $countones({$isunknown(arm), $isunknown(hold), $isunknown(tmode), $isunknown(valid), $isunknown(busy),
                       $isunknown(ovf), $isunknown(tdo), $isunknown(code)});
  endfunction

  // Behavioural interval gate
  // START and STOP lag their clocks as the kit flip-flops do, so FF1 misses a start edge
  // that comes less than 0.2 ns before a clock edge. RUN sees HOLD through the same lag.
  logic start_q = 1'b0, stage1 = 1'b0, stop_q = 1'b0;
  wire  start_edge = tmode ? tstart : photon;
  wire  hold_late;

  always @(posedge start_edge or negedge arm) start_q <= (arm === 1'b1);

  always @(posedge clk or negedge arm) begin
    if (arm !== 1'b1) begin
      stage1 <= 1'b0;
      stop_q <= 1'b0;
    end else begin
      stage1 <= start;
      stop_q <= stage1;
    end
  end

  assign #200 start = start_q;
  assign #300 stop = stop_q;
  assign #300 hold_late = hold;
  assign run = stop && !hold_late;

  // Reference model: the count runs from the first cycle that sees RUN and is latched on the
  // cycle whose twice-registered CMP is low after having been high.
  int model_count, model_count_at_latch;
  logic model_meta, model_sync, model_seen, model_running;
  logic model_tstart_meta, model_tstart_sync, model_test_meta, model_test_sync;

  always @(posedge clk) begin
    if (!rst_n) begin
      model_running     <= 1'b0;
      model_meta        <= 1'b0;
      model_sync        <= 1'b0;
      model_tstart_meta <= 1'b0;
      model_tstart_sync <= 1'b0;
      model_test_meta   <= 1'b0;
      model_test_sync   <= 1'b0;
    end else begin
      model_meta        <= cmp;
      model_sync        <= model_meta;
      model_tstart_meta <= tstart;
      model_tstart_sync <= model_tstart_meta;
      model_test_meta   <= test;
      model_test_sync   <= model_test_meta;
      if (!model_running && run && arm) begin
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

  always @(posedge clk) if (model_running && ((model_seen && !model_sync) || model_count == 127)) model_count_at_latch <= model_count;

  // Checks on every cycle
  logic arm_before = 1'b0, hold_before = 1'b0, tmode_before = 1'b0, release_before = 1'b0;
  int   serial_left = 0;

  always @(negedge clk) begin
    if (watching && rst_n) begin
      if (unknown_count() != 0) begin
        if (unknown_outputs < 10) $display("FAIL at %0t ps: %0d unknown outputs", $time, unknown_count());
        unknown_outputs += unknown_count();
      end
      if (tmode !== tmode_before && !(arm_before === 1'b0 && arm === 1'b0)) fail("TMODE changed while armed");
      if (hold === 1'b1 && tmode !== 1'b1) fail("HOLD high in normal mode");
      if (arm === 1'b1 && arm_before === 1'b0 && hold !== tmode) fail("HOLD not equal to TMODE as ARM rose");
      if (hold_before === 1'b1 && hold === 1'b0 && arm === 1'b1 && !release_before) fail("HOLD fell while TSTART and TEST were high");
      if (valid === 1'b1 && tmode === 1'b1) serial_left = 7;
      if (serial_left > 0) serial_left--;
      else if (tdo !== 1'b0) fail("TDO high outside the seven bits of a test-mode count");
    end
    arm_before     = arm;
    hold_before    = hold;
    tmode_before   = tmode;
    release_before = !model_tstart_sync || !model_test_sync;
  end

  always @(posedge stop) if (watching && tmode === 1'b1 && hold !== 1'b1) fail("STOP rose in test mode with HOLD low");

  // Falling clock edges from now until ARM is high, at most 20
  task automatic count_arm_low(output int cycles);
    cycles = 0;
    while (arm !== 1'b1 && cycles < 20) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Reset test
  initial begin
    int arm_low;
    repeat (3) @(negedge clk);
    if (unknown_count() != 0) begin
      unknown_outputs += unknown_count();
      $display("FAIL: %0d unknown outputs during reset", unknown_count());
    end
    rst_n = 1'b1;
    count_arm_low(arm_low);
    if (arm_low != LONG_RESET) fail($sformatf("ARM low for %0d cycles after the first reset", arm_low));
    repeat (2) @(negedge clk);
    if (unknown_count() != 0) begin
      unknown_outputs += unknown_count();
      $display("FAIL: %0d unknown outputs after reset", unknown_count());
    end
    if (!arm || busy || valid || hold || tmode) fail("not armed and idle in normal mode after reset");
  end

  // Armed, in the mode that TEST asks for, for four cycles in a row
  task automatic settle();
    int steady = 0, cycles = 0;
    while (steady < 4 && cycles < 40) begin
      @(negedge clk);
      cycles++;
      steady = (arm === 1'b1 && tmode === test) ? steady + 1 : 0;
    end
    if (steady < 4) fail($sformatf("not armed in mode %b within 40 cycles", test));
  endtask

  // One conversion. The start edge comes start_at ps after a falling clock edge, on PHOTON in
  // normal mode and on TSTART in test mode, where TSTART stays high for tstart_cycles. CMP
  // rises with STOP and falls after RUN has been high for rundown cycles (never if 0). The
  // other arguments give the cycle after the start edge for a second start edge, a TEST
  // toggle and a reset pulse, the cycle after VALID for a TEST toggle, or NONE. late_edge
  // adds start edges while ARM is low.
  task automatic convert(input int rundown, input int start_at, input int tstart_cycles, input int extra_at,
                         input int toggle_at, input int reset_at, input int toggle_after_valid,
                         input bit late_edge);
    bit mode, cmp_risen, seen_valid, was_reset;
    int cycles, run_cycles, arm_low, expected, reset_cycles;
    logic [6:0] serial;

    settle();
    mode = tmode;
    @(negedge clk);
    #(start_at);
    if (mode) tstart = 1'b1;
    else photon = 1'b1;

    cycles = 0;
    run_cycles = 0;
    cmp_risen = 1'b0;
    seen_valid = 1'b0;
    was_reset = 1'b0;
    while (!seen_valid && !was_reset && cycles < 400) begin
      @(posedge clk);
      #100;
      cycles++;
      photon = 1'b0;
      if (mode && cycles >= tstart_cycles) tstart = 1'b0;
      if (!mode) tstart = 1'b0;

      // start edges during BUSY: PHOTON in test mode and TSTART in normal mode go nowhere
      if (cycles == extra_at) begin
        photon = 1'b1;
        if (!tstart) tstart = 1'b1;
      end
      if (cycles == toggle_at) test = ~test;

      // CAP and comparator
      if (stop && !cmp_risen) begin
        cmp = 1'b1;
        cmp_risen = 1'b1;
      end
      if (run) run_cycles++;
      if (rundown > 0 && run_cycles == rundown) cmp = 1'b0;

      if (cycles == reset_at) begin
        rst_n = 1'b0;
        #1;
        if (unknown_count() != 0 || arm || hold || tmode || valid || ovf || tdo || code != 0)
          fail("outputs not cleared by a reset during the conversion");
        photon = 1'b0;
        tstart = 1'b0;
        cmp = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        count_arm_low(arm_low);
        if (arm_low != LONG_RESET) fail($sformatf("ARM low for %0d cycles after a reset", arm_low));
        was_reset = 1'b1;
      end

      if (valid) begin
        seen_valid = 1'b1;
        expected = rundown == 0 ? 127 : model_count_at_latch;
        if (code !== 7'(expected)) fail($sformatf("code %0d, model %0d", code, expected));
        if (rundown > 0 && code !== 7'(rundown + 1)) fail($sformatf("code %0d after %0d RUN cycles", code, rundown));
        if (ovf !== (rundown == 0)) fail($sformatf("overflow %b with rundown %0d", ovf, rundown));
      end
    end
    if (!seen_valid && !was_reset) fail($sformatf("no VALID, TMODE %b", mode));
    if (was_reset) return;

    // Count read out on TDO, ARM low for the short RESET after a trip and the long one after
    // an overflow, start edges while ARM is low
    reset_cycles = rundown == 0 ? LONG_RESET : SHORT_RESET;
    arm_low = 0;
    for (int bit_index = 6; bit_index >= 1 - reset_cycles; bit_index--) begin
      if (bit_index < 6) begin
        @(posedge clk);
        #100;
        cycles++;
        photon = 1'b0;
        tstart = 1'b0;
      end
      if (cycles == toggle_at || 6 - bit_index == toggle_after_valid) test = ~test;
      if (bit_index == 5) begin
        cmp = 1'b0;
        if (valid) fail("VALID longer than one cycle");
        if (late_edge) begin
          photon = 1'b1;
          tstart = 1'b1;
        end
      end
      if (bit_index >= 0) serial[bit_index] = tdo;
      if (!arm && arm_low == 6 - bit_index) arm_low++;
      if (6 - bit_index == reset_cycles && busy) fail("BUSY after the conversion");
    end
    if (arm_low != reset_cycles && rundown == 0) fail($sformatf("ARM low for %0d cycles after an overflow", arm_low));
    if (arm_low != reset_cycles && rundown > 0) fail($sformatf("ARM low for %0d cycles after a trip", arm_low));
    if (mode && serial !== code) fail($sformatf("TDO gave %0d for code %0d", serial, code));
  endtask

  // TEST toggled between conversions: the controller re-arms in the new mode
  task automatic toggle_while_idle();
    int arm_low = 0, cycles = 0;
    settle();
    test = ~test;
    while (arm && cycles < 10) begin
      @(negedge clk);
      cycles++;
    end
    count_arm_low(arm_low);
    if (arm_low != SHORT_RESET) fail($sformatf("ARM low for %0d cycles on a mode change", arm_low));
    if (tmode !== test) fail("mode not taken from TEST on re-arming");
  endtask

  // RST_N pulsed while armed and idle: the long RESET follows
  task automatic reset_while_idle();
    int arm_low;
    settle();
    @(posedge clk);
    #100;
    rst_n = 1'b0;
    #1;
    if (unknown_count() != 0 || arm || hold || tmode || valid || ovf || tdo || code != 0)
      fail("outputs not cleared by a reset while idle");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    count_arm_low(arm_low);
    if (arm_low != LONG_RESET) fail($sformatf("ARM low for %0d cycles after a reset while idle", arm_low));
  endtask

  function automatic int rundown_cycles();
    return 30 + $urandom(seed) % 40;
  endfunction

  function automatic int phase();
    return $urandom(seed) % PERIOD;
  endfunction

  int rundown;

  initial begin
    wait (rst_n);
    repeat (10) @(negedge clk);
    watching = 1'b1;

    // normal mode, a second photon in every fifth conversion
    for (int n = 0; n < CONVERSIONS; n++) begin
      convert(rundown_cycles(), phase(), 0, n % 5 == 0 ? 1 + $urandom(seed) % 40 : NONE, NONE, NONE, NONE, n % 7 == 0);
    end
    convert(0, phase(), 0, NONE, NONE, NONE, NONE, 1'b0);

    // photon on the clock edge, and START on the clock edge
    for (int n = 0; n < 10; n++) begin
      convert(rundown_cycles(), PERIOD / 2, 0, NONE, NONE, NONE, NONE, 1'b0);
      convert(rundown_cycles(), PERIOD / 2 - 200, 0, NONE, NONE, NONE, NONE, 1'b0);
    end

    // test mode, TSTART high for 1 to 30 cycles
    toggle_while_idle();
    for (int n = 0; n < TEST_CONVERSIONS; n++) begin
      convert(rundown_cycles(), phase(), 1 + $urandom(seed) % 30, n % 5 == 0 ? 1 + $urandom(seed) % 40 : NONE, NONE,
              NONE, NONE, n % 7 == 0);
    end
    convert(0, phase(), 10, NONE, NONE, NONE, NONE, 1'b0);
    for (int n = 0; n < 10; n++) begin
      convert(rundown_cycles(), PERIOD / 2, 1 + $urandom(seed) % 30, NONE, NONE, NONE, NONE, 1'b0);
      convert(rundown_cycles(), PERIOD / 2 - 200, 1 + $urandom(seed) % 30, NONE, NONE, NONE, NONE, 1'b0);
    end

    // TEST toggled at any cycle of a conversion in either mode, and between conversions
    for (int n = 0; n < TOGGLE_CONVERSIONS; n++) begin
      rundown = rundown_cycles();
      convert(rundown, phase(), 1 + $urandom(seed) % 30, NONE, 1 + $urandom(seed) % (rundown + 40), NONE, NONE, 1'b0);
      if (n % 10 == 0) toggle_while_idle();
    end

    // TEST toggled in each cycle after VALID, so in every RESET cycle, in either mode
    for (int n = 0; n < 28; n++) begin
      if (n % 14 == 0) toggle_while_idle();
      convert(rundown_cycles(), phase(), 5, NONE, NONE, NONE, n % 7, 1'b0);
    end

    // TEST falls in the hold while TSTART stays high
    settle();
    if (!test) toggle_while_idle();
    for (int n = 0; n < 10; n++) begin
      convert(rundown_cycles(), phase(), 1000, NONE, 3 + n, NONE, NONE, 1'b0);
      toggle_while_idle();
    end

    // reset at any cycle of a conversion in either mode
    for (int n = 0; n < RESET_CONVERSIONS; n++) begin
      rundown = rundown_cycles();
      if (n % 2 == 0) toggle_while_idle();
      convert(rundown, phase(), 1 + $urandom(seed) % 30, NONE, NONE, 1 + $urandom(seed) % (rundown + 30), NONE, 1'b0);
    end

    // RESET length in either mode: short after a trip, long after an overflow (with start
    // edges in it) and after RST_N in the rundown or while idle, and short again after a trip
    for (int n = 0; n < 2; n++) begin
      toggle_while_idle();
      convert(rundown_cycles(), phase(), 5, NONE, NONE, NONE, NONE, 1'b0);
      convert(0, phase(), 5, NONE, NONE, NONE, NONE, 1'b1);
      convert(rundown_cycles(), phase(), 5, NONE, NONE, NONE, NONE, 1'b0);
      rundown = rundown_cycles();
      convert(rundown, phase(), 5, NONE, NONE, rundown / 2 + 3, NONE, 1'b0);
      convert(rundown_cycles(), phase(), 5, NONE, NONE, NONE, NONE, 1'b0);
      reset_while_idle();
      convert(rundown_cycles(), phase(), 5, NONE, NONE, NONE, NONE, 1'b0);
    end

    // one more conversion in each mode after all that
    convert(rundown_cycles(), phase(), 5, NONE, NONE, NONE, NONE, 1'b0);
    toggle_while_idle();
    convert(rundown_cycles(), phase(), 5, NONE, NONE, NONE, NONE, 1'b0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 1000 * 250);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
