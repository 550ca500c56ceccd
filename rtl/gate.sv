// Interval gate. A start edge sets the start flip-flop (D tied high), which turns CHG on
// and RST off at once. The start edge is PHOTON, or TSTART when TMODE is high (test mode).
// FF1 samples START on CLK delayed by a replica of the start-to-START path and FF2 samples
// FF1 on CLK, so STOP rises on the second CLK edge after the start edge and ends CHARGE.
// RUN follows STOP unless HOLD is high, which keeps CAP at its peak for ATEST in test mode.
// ARM low clears every flip-flop here, the replica included.
//
// The netlist is drawn by hand in kit cells and must reach layout as it stands, because the
// capture offset is set by the replica's delays. The start mux has a twin in the replica
// path with CLK on both inputs, so the two paths stay equal in either mode. TMODE may only
// change while ARM is low. analog/gate.spice holds the same instances for the benches, so
// keep the two files in step. Note that in a zero-delay simulation the replica clears itself
// on the same edge that sets it, FF1 never clocks and STOP never rises (the kit's Verilog
// models carry zero delays), so logic benches need SDF delays or a behavioural stand-in.

module gate (
    input  logic PHOTON,
    input  logic TSTART,
    input  logic TMODE,
    input  logic CLK,
    input  logic ARM,
    input  logic HOLD,
    output logic CHG,
    output logic RUN,
    output logic RST,
    output logic START,
    output logic STOP
);

  (* keep *) wire start_high;
  (* keep *) wire start_low;
  (* keep *) wire replica_high;
  (* keep *) wire replica_low;
  (* keep *) wire start_edge;
  (* keep *) wire start_q;
  (* keep *) wire clk_muxed;
  (* keep *) wire clk_replica;
  (* keep *) wire clk_late;
  (* keep *) wire replica_reset_b;
  (* keep *) wire stage1;

  // start flip-flop, with a tie cell of its own beside it
  (* keep *) sky130_fd_sc_hd__conb_1 tie_start (
      .HI(start_high),
      .LO(start_low)
  );

  (* keep *) sky130_fd_sc_hd__mux2_1 start_mux (
      .A0(PHOTON),
      .A1(TSTART),
      .S(TMODE),
      .X(start_edge)
  );

  (* keep *) sky130_fd_sc_hd__dfrtp_1 start_ff (
      .CLK(start_edge),
      .D(start_high),
      .RESET_B(ARM),
      .Q(start_q)
  );

  // START leaves through a buffer, so that the start flip-flop carries the same light
  // load as the replica whatever START drives outside
  (* keep *) sky130_fd_sc_hd__buf_2 start_buffer (
      .A(start_q),
      .X(START)
  );

  // Replica of the start path, mux included. It clears itself while the delayed CLK is
  // high, so its Q gives FF1 one rising edge per CLK edge through the same mux and CLK to Q
  // arcs as START. The delay takes the muxed CLK too, which keeps the clear pulse's width.
  (* keep *) sky130_fd_sc_hd__mux2_1 replica_mux (
      .A0(CLK),
      .A1(CLK),
      .S(TMODE),
      .X(clk_muxed)
  );

  (* keep *) sky130_fd_sc_hd__conb_1 tie_replica (
      .HI(replica_high),
      .LO(replica_low)
  );

  (* keep *) sky130_fd_sc_hd__dfrtp_1 replica_ff (
      .CLK(clk_muxed),
      .D(replica_high),
      .RESET_B(replica_reset_b),
      .Q(clk_replica)
  );

  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 replica_delay (
      .A(clk_muxed),
      .X(clk_late)
  );

  (* keep *) sky130_fd_sc_hd__and2b_1 replica_clear (
      .A_N(clk_late),
      .B(ARM),
      .X(replica_reset_b)
  );

  // stop pair
  (* keep *) sky130_fd_sc_hd__dfrtp_1 ff1 (
      .CLK(clk_replica),
      .D(start_q),
      .RESET_B(ARM),
      .Q(stage1)
  );

  (* keep *) sky130_fd_sc_hd__dfrtp_1 ff2 (
      .CLK(CLK),
      .D(stage1),
      .RESET_B(ARM),
      .Q(STOP)
  );

  // switch controls
  (* keep *) sky130_fd_sc_hd__and2b_1 chg_and (
      .A_N(STOP),
      .B(START),
      .X(CHG)
  );

  (* keep *) sky130_fd_sc_hd__inv_1 rst_inv (
      .A(START),
      .Y(RST)
  );

  // HOLD high keeps the rundown off after STOP
  (* keep *) sky130_fd_sc_hd__and2b_1 run_and (
      .A_N(HOLD),
      .B(STOP),
      .X(RUN)
  );

endmodule
