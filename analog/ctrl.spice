* Conversion controller: rtl/ctrl.sv in Icarus through d_cosim, with kit buffers on the gate's inputs
.subckt ctrl VDDD VSS CLK RST_N START STOP CMP TEST TSTART ARM HOLD TMODE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID BUSY OVF TDO

* input bridges
* One threshold for both levels: a bridge window between two levels reports X, and
* Icarus then sees two edges for one (0 to X to 1).
abridge_in [TSTART TEST CMP STOP START RST_N CLK] [d_tstart d_test d_cmp d_stop d_start d_rst_n d_clk] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* controller
* d_cosim takes the first node of a list as the most significant bit of the vector.
acontroller [d_tstart d_test d_cmp d_stop d_start d_rst_n d_clk] [d_tdo d_ovf d_busy d_valid d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_tmode d_hold d_arm] controller_vvp
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"]

* output bridges
* ARM, HOLD and TMODE drive the gate's flip-flops and mux, so they leave through kit
* buffers. CODE, VALID, BUSY, OVF and TDO go only to pins, whose drive is the routed
* controller's (timed by the flow), so their bridges drive the pins directly.
abridge_gate [d_tmode d_hold d_arm] [a_tmode a_hold a_arm] bridge_out
abridge_pins [d_tdo d_ovf d_busy d_valid d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [TDO OVF BUSY VALID CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* gate inputs on VDDD
Xbuf_arm a_arm VSS VSS VDDD VDDD ARM sky130_fd_sc_hd__buf_2
Xbuf_hold a_hold VSS VSS VDDD VDDD HOLD sky130_fd_sc_hd__buf_2
Xbuf_tmode a_tmode VSS VSS VDDD VDDD TMODE sky130_fd_sc_hd__buf_2
.ends
