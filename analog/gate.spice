* Interval gate, sky130_fd_sc_hd cells (same instances as rtl/gate.sv)

.subckt gate VDDD VSS PHOTON TSTART TMODE CLK ARM HOLD CHG RUN RST START STOP

* start mux and flip-flop
* TMODE selects TSTART as the start edge. It changes only while ARM holds every
* flip-flop here in clear, so a mux glitch never sets the start flip-flop.
* Each D has its own tie cell beside its flip-flop. One tie net shared with the replica ran
* along the replica's clock and was pulled down at every CLK edge.
xtie_start VSS VSS VDDD VDDD start_high start_low sky130_fd_sc_hd__conb_1
xstart_mux PHOTON TSTART TMODE VSS VSS VDDD VDDD start_edge sky130_fd_sc_hd__mux2_1
xstart_ff start_edge start_high ARM VSS VSS VDDD VDDD start_q sky130_fd_sc_hd__dfrtp_1

* START leaves through a buffer, so the start flip-flop carries the same light
* load as the replica whatever START drives outside
xstart_buffer start_q VSS VSS VDDD VDDD START sky130_fd_sc_hd__buf_2

* Replica of the start path: a matched mux with CLK on both inputs, then a dfrtp with D
* high, gives FF1 its clock edge through the same mux and CLK to Q arcs that START takes,
* so the capture offset tracks the corners in either mode. It clears itself while the
* delayed CLK is high and is free again well before the next edge.
xreplica_mux CLK CLK TMODE VSS VSS VDDD VDDD clk_muxed sky130_fd_sc_hd__mux2_1
xtie_replica VSS VSS VDDD VDDD replica_high replica_low sky130_fd_sc_hd__conb_1
xreplica_ff clk_muxed replica_high replica_reset_b VSS VSS VDDD VDDD clk_replica sky130_fd_sc_hd__dfrtp_1
* 0.3 to 0.4 ns high pulse for FF1's clock, and 1.4 ns of recovery left before the next edge.
* The delay takes the muxed CLK, so the pulse keeps its width.
xreplica_delay clk_muxed VSS VSS VDDD VDDD clk_late sky130_fd_sc_hd__dlygate4sd3_1
xreplica_clear clk_late ARM VSS VSS VDDD VDDD replica_reset_b sky130_fd_sc_hd__and2b_1

* stop pair
xff1 clk_replica start_q ARM VSS VSS VDDD VDDD stage1 sky130_fd_sc_hd__dfrtp_1
xff2 CLK stage1 ARM VSS VSS VDDD VDDD STOP sky130_fd_sc_hd__dfrtp_1

* switch controls
xchg_and STOP START VSS VSS VDDD VDDD CHG sky130_fd_sc_hd__and2b_1
xrst_inv START VSS VSS VDDD VDDD RST sky130_fd_sc_hd__inv_1
* HOLD high keeps RUN off after STOP, so CAP holds its peak for ATEST in test mode
xrun_and HOLD STOP VSS VSS VDDD VDDD RUN sky130_fd_sc_hd__and2b_1

.ends gate
