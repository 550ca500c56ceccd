* Bench supplies, reference and logic drivers shared by the channel, latency and power benches

* supplies, reference current and VREF
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Iiref vdda iref 12.5u
.include vref.inc

* clock, 250 MHz, through a kit clock buffer
* A smooth square wave, rising through half supply at 1.025 ns and every 4 ns after.
* Each corner of a pulse source is a breakpoint, which restarts the time step at a few ps
* and took about 25 of the 41 time points a clock period of a whole-channel run.
Bclock clock_source 0 V={vdd}/2*(1+tanh(10*sin(2*pi*250e6*(time-1.025n))))
Rclock clock_source clock_drive 50
Xclock_buffer clock_drive 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* reset and test mode inputs
* RST_N rises 1 ns ahead of the second clock edge, and the long RESET after it re-arms
* the gate about 41 ns into the run, ahead of the first start edge.
Vreset reset_source 0 pwl(0 0 4n 0 4.05n {vdd})
Xreset_buffer reset_source 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
Xtest_tie 0 0 vddd vddd tie_high test_low sky130_fd_sc_hd__conb_1
Xtstart_tie 0 0 vddd vddd tstart_high tstart_low sky130_fd_sc_hd__conb_1

* device under test
Xdut vdda vddd 0 iref vref clk photon rst_n test_low tstart_low
+ code0 code1 code2 code3 code4 code5 code6 valid busy ovf tdo atest vbn vbnc onarampstretch

* output loads
Cload_code0 code0 0 10f
Cload_code1 code1 0 10f
Cload_code2 code2 0 10f
Cload_code3 code3 0 10f
Cload_code4 code4 0 10f
Cload_code5 code5 0 10f
Cload_code6 code6 0 10f
Cload_valid valid 0 10f
Cload_busy busy 0 10f
Cload_ovf ovf 0 10f
Cload_tdo tdo 0 10f
Cload_atest atest 0 2p
Cpad_atest atest 0 20f   $ route to the ATEST pad, outside the block
Cload_vbn vbn 0 50f
Cload_vbnc vbnc 0 50f
