`timescale 1ps / 1ps
// Conversion controller of the interval gate and rundown counter. The gate's
// start flip-flop and FF2 run on their own; the controller only arms the gate,
// counts clock cycles of the rundown from the first cycle that sees STOP, and
// latches the count when the synchronised comparator falls after having risen.
// It then drops ARM for four cycles, which clears the gate and resets CAP.

module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic       cmp,
    input  logic       test,
    input  logic       tstart,
    output logic       arm,
    output logic [6:0] code,
    output logic       valid,
    output logic       busy,
    output logic       ovf,
    output logic       tdo
);

  typedef enum logic [1:0] {
    IDLE     = 2'd0,
    CHARGE   = 2'd1,
    RUNDOWN  = 2'd2,
    RESET    = 2'd3
  } state_t;

  localparam logic [6:0] COUNT_LIMIT = 7'd127;
  localparam logic [1:0] RESET_CYCLES = 2'd3;

  state_t     state;
  logic [6:0] count;
  logic [1:0] reset_count;
  logic       cmp_meta, cmp_sync, cmp_seen;
  logic       start_meta, start_sync;

  // Synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta   <= 1'b0;
      cmp_sync   <= 1'b0;
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      cmp_meta   <= cmp;
      cmp_sync   <= cmp_meta;
      start_meta <= start;
      start_sync <= start_meta;
    end
  end

  // States and count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      count       <= '0;
      reset_count <= '0;
      cmp_seen    <= 1'b0;
      code        <= '0;
      valid       <= 1'b0;
      ovf         <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE: begin
          count    <= '0;
          cmp_seen <= 1'b0;
          if (stop) state <= RUNDOWN;
          else if (start_sync) state <= CHARGE;
        end
        CHARGE: begin
          if (stop) state <= RUNDOWN;
        end
        RUNDOWN: begin
          count <= count + 7'd1;
          if (cmp_sync) cmp_seen <= 1'b1;
          if (cmp_seen && !cmp_sync) begin
            code        <= count;
            ovf         <= 1'b0;
            valid       <= 1'b1;
            reset_count <= '0;
            state       <= RESET;
          end else if (count == COUNT_LIMIT) begin
            code        <= COUNT_LIMIT;
            ovf         <= 1'b1;
            valid       <= 1'b1;
            reset_count <= '0;
            state       <= RESET;
          end
        end
        RESET: begin
          reset_count <= reset_count + 2'd1;
          if (reset_count == RESET_CYCLES) state <= IDLE;
        end
      endcase
    end
  end

  assign arm  = (state != RESET);
  assign busy = (state != IDLE) || start_sync;

  // Test mode not built yet: the tester's start edge and the serial count are tied off
  assign tdo = 1'b0;

endmodule
