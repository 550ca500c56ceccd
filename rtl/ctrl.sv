`timescale 1ps / 1ps
// Conversion controller of the interval gate and rundown counter. It arms the gate,
// counts clock cycles of the rundown from the first cycle that sees STOP, latches the
// count when the synchronised comparator falls after having risen, and then drops ARM
// for four cycles, which clears the gate and resets CAP. After an overflow or RST_N, which
// can leave CAP anywhere up to the top of its swing, ARM stays low for ten cycles. In test
// mode the start edge is TSTART, CAP is held at its peak for ATEST until TSTART falls, and
// the count is shifted out on TDO, MSB first.

module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic       cmp,
    input  logic       test,
    input  logic       tstart,
    output logic       arm,
    output logic       hold,
    output logic       tmode,
    output logic [6:0] code,
    output logic       valid,
    output logic       busy,
    output logic       ovf,
    output logic       tdo
);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    CHARGE  = 3'd1,
    RUNDOWN = 3'd2,
    RESET   = 3'd3,
    HOLD    = 3'd4
  } state_t;

  localparam logic [6:0] COUNT_LIMIT = 7'd127;

  // RESET cycles after the first. A trip leaves CAP about 45 mV below VREF. From 1.13 V,
  // CAP takes up to 14.7 ns to come within 0.1 mV of VREF through its 100 ohm and 20 pF
  // (reset bench, ff_hot), and the long RESET gives it 40 ns.
  localparam logic [3:0] SHORT_RESET = 4'd3;
  localparam logic [3:0] LONG_RESET = 4'd9;

  state_t     state;
  logic [6:0] count;
  logic [6:0] serial;
  logic [3:0] reset_left;
  logic       cmp_meta, cmp_sync, cmp_seen;
  logic       start_meta, start_sync;
  logic       test_meta, test_sync;
  logic       tstart_meta, tstart_sync;
  logic       trip, timeout;

  assign trip    = (state == RUNDOWN) && cmp_seen && !cmp_sync;
  assign timeout = (state == RUNDOWN) && !trip && (count == COUNT_LIMIT);

  // Synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta    <= 1'b0;
      cmp_sync    <= 1'b0;
      start_meta  <= 1'b0;
      start_sync  <= 1'b0;
      test_meta   <= 1'b0;
      test_sync   <= 1'b0;
      tstart_meta <= 1'b0;
      tstart_sync <= 1'b0;
    end else begin
      cmp_meta    <= cmp;
      cmp_sync    <= cmp_meta;
      start_meta  <= start;
      start_sync  <= start_meta;
      test_meta   <= test;
      test_sync   <= test_meta;
      tstart_meta <= tstart;
      tstart_sync <= tstart_meta;
    end
  end

  // States and count
  // ARM, HOLD and TMODE go to the gate, so each is a flip-flop. TMODE moves only in a
  // RESET cycle that is not the last, so the gate's start mux switches a whole cycle
  // before ARM lets the start flip-flop go.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      count       <= '0;
      reset_left  <= LONG_RESET;
      cmp_seen    <= 1'b0;
      code        <= '0;
      valid       <= 1'b0;
      ovf         <= 1'b0;
      arm         <= 1'b0;
      hold        <= 1'b0;
      tmode       <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE: begin
          count    <= '0;
          cmp_seen <= 1'b0;
          if (stop && tmode) begin
            state <= HOLD;
          end else if (stop) begin
            state <= RUNDOWN;
          end else if (start_sync) begin
            state <= CHARGE;
          end else if (test_sync != tmode) begin
            // a mode change while idle re-arms the gate in the new mode
            arm         <= 1'b0;
            hold        <= 1'b0;
            reset_left  <= SHORT_RESET;
            state       <= RESET;
          end
        end
        CHARGE: begin
          if (stop && tmode) state <= HOLD;
          else if (stop) state <= RUNDOWN;
        end
        // CAP is held while the tester reads ATEST. The count starts one cycle after HOLD
        // falls, which is where the rundown starts, as it does after STOP in normal mode.
        HOLD: begin
          if (!hold) state <= RUNDOWN;
          else if (!tstart_sync || !test_sync) hold <= 1'b0;
        end
        RUNDOWN: begin
          count <= count + 7'd1;
          if (cmp_sync) cmp_seen <= 1'b1;
          if (trip) begin
            code        <= count;
            ovf         <= 1'b0;
            valid       <= 1'b1;
            reset_left  <= SHORT_RESET;
            arm         <= 1'b0;
            state       <= RESET;
          end else if (timeout) begin
            code        <= COUNT_LIMIT;
            ovf         <= 1'b1;
            valid       <= 1'b1;
            reset_left  <= LONG_RESET;
            arm         <= 1'b0;
            state       <= RESET;
          end
        end
        RESET: begin
          reset_left <= reset_left - 4'd1;
          if (reset_left == '0) begin
            arm   <= 1'b1;
            hold  <= tmode;
            state <= IDLE;
          end else begin
            tmode <= test_sync;
          end
        end
        default: begin
          arm         <= 1'b0;
          hold        <= 1'b0;
          reset_left  <= LONG_RESET;
          state       <= RESET;
        end
      endcase
    end
  end

  assign busy = (state != IDLE) || start_sync;

  // Serial count
  // Loaded in test mode with the code, so code[6] is on TDO in the VALID cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) serial <= '0;
    else if (tmode && (trip || timeout)) serial <= count;
    else serial <= {serial[5:0], 1'b0};
  end

  assign tdo = serial[6];

endmodule
