* Interval gate, sky130_fd_sc_hd cells (same instances as rtl/gate.sv)

.subckt gate VDDD VSS PHOTON CLK ARM CHG RUN RST START STOP

* start flip-flop
xtie VSS VSS VDDD VDDD high tie_low sky130_fd_sc_hd__conb_1
xstart_ff PHOTON high ARM VSS VSS VDDD VDDD start_q sky130_fd_sc_hd__dfrtp_1

* START leaves through a buffer, so the start flip-flop carries the same light
* load as the replica whatever START drives outside
xstart_buffer start_q VSS VSS VDDD VDDD START sky130_fd_sc_hd__buf_2

* Replica of the photon path: a dfrtp with D high gives FF1 its clock edge through the
* same CLK to Q arc that START takes, so the capture offset tracks the corners. It clears
* itself while the delayed CLK is high and is free again well before the next edge.
xreplica_ff CLK high replica_reset_b VSS VSS VDDD VDDD clk_replica sky130_fd_sc_hd__dfrtp_1
* 0.3 to 0.4 ns high pulse for FF1's clock, and 1.4 ns of recovery left before the next edge
xreplica_delay CLK VSS VSS VDDD VDDD clk_late sky130_fd_sc_hd__dlygate4sd3_1
xreplica_clear clk_late ARM VSS VSS VDDD VDDD replica_reset_b sky130_fd_sc_hd__and2b_1

* stop pair
xff1 clk_replica start_q ARM VSS VSS VDDD VDDD stage1 sky130_fd_sc_hd__dfrtp_1
xff2 CLK stage1 ARM VSS VSS VDDD VDDD STOP sky130_fd_sc_hd__dfrtp_1

* switch controls
xchg_and STOP START VSS VSS VDDD VDDD CHG sky130_fd_sc_hd__and2b_1
xrst_inv START VSS VSS VDDD VDDD RST sky130_fd_sc_hd__inv_1
xrun_buf STOP VSS VSS VDDD VDDD RUN sky130_fd_sc_hd__buf_1

.ends gate
