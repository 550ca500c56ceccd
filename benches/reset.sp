reset bench: CAP settling through the reset switch, test follower accuracy and idle leakage
.include ../analog/rstmux.spice
.include ../analog/comp.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* bench copy of runsrc's VBN diode, four units fed 12.5 uA
Iref 0 vbn 12.5u
XMND1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.include vref.inc

* logic levels through kit buffers, 100 ps edges at their inputs
Vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
Xrst_buffer rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
Vlow low_src 0 0
Xlow_buffer low_src 0 0 vddd vddd low sky130_fd_sc_hd__buf_2
Vhigh high_src 0 {vdd}
Xhigh_buffer high_src 0 0 vddd vddd high sky130_fd_sc_hd__buf_2

* Settling, comparator input attached. The first run starts CAP where a normal rundown
* leaves it as RST rises. CAP falls at 2.08 mV/ns through the comparator's falling trip
* and delay (10.92 ns from VREF on the drawn comparator, the worst corner of its own
* configuration, ss_hot), then for up to three clock cycles in the two synchroniser stages
* and the latch cycle (12 ns), and about 2 ns more from the latching edge through the
* controller's output, ARM and the gate to RST: 24.9 ns, 52 mV below VREF. We start it
* 60 mV below, which leaves a sixth for the MIM's spread of the slope. The second run starts at the top of the swing, where an
* overflow or RST_N can leave CAP.
XCAP cap 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XRESET vdda 0 cap vref rst low vbn atest_reset rstmux
Cpad_atest_reset atest_reset 0 20f   $ route to the ATEST pad, outside the block
XCOMP vdda 0 cap vref vbn cmp rst comp
.param cap_start=0.44
.ic v(cap)={cap_start}

* follower: CAP held by a source, TEST high, ATEST into 2 pF and 1 Mohm
Vhold cap_hold 0 0.75
XFOLLOW vdda 0 cap_hold vref low high vbn atest rstmux
Cload atest 0 2p
Rload atest 0 1meg
Cpad_atest atest 0 20f   $ route to the ATEST pad, outside the block

* leakage: RST and TEST low, CAP held at 1.13 V
Vleak cap_leak 0 1.13
XLEAK vdda 0 cap_leak vref low low vbn atest_leak rstmux
Cpad_atest_leak atest_leak 0 20f   $ route to the ATEST pad, outside the block

.save v(cap) v(rst) v(vdda) v(atest) v(cap_hold) i(vleak)

.control
dc vhold 0.45 1.13 0.01
meas dc a045 find v(atest) at=0.45
meas dc a075 find v(atest) at=0.75
meas dc a113 find v(atest) at=1.13
meas dc i_leak find i(vleak) at=1.13
let mean_x = (0.45 + 0.75 + 1.13) / 3
let mean_a = (a045 + a075 + a113) / 3
let sxx = (0.45 - mean_x)^2 + (0.75 - mean_x)^2 + (1.13 - mean_x)^2
let sxa = (0.45 - mean_x)*(a045 - mean_a) + (0.75 - mean_x)*(a075 - mean_a) + (1.13 - mean_x)*(a113 - mean_a)
let gain = sxa / sxx
let r045 = a045 - mean_a - gain*(0.45 - mean_x)
let r075 = a075 - mean_a - gain*(0.75 - mean_x)
let r113 = a113 - mean_a - gain*(1.13 - mean_x)
let follower_error_mv = 1e3 * max(abs(r045), max(abs(r075), abs(r113)))
let rst_leak_na = abs(i_leak) * 1e9
echo "follower_error_mv = $&follower_error_mv"
echo "rst_leak_na = $&rst_leak_na"

tran 10p 40n
let half = 0.5 * mean(v(vdda))
let error = abs(v(cap) - 0.5)
meas tran t_rst when v(rst)=half rise=1
meas tran t_settle when error=1e-4 fall=last
let settle_ns = (t_settle - t_rst) * 1e9
if (t_rst > 0) & (t_settle > t_rst) & (error[length(error)-1] < 1e-4)
  echo "settle_ns = $&settle_ns"
else
  echo "reset bench: CAP did not settle from a normal rundown"
end

alterparam cap_start=1.13
reset
tran 10p 60n
let half = 0.5 * mean(v(vdda))
let error = abs(v(cap) - 0.5)
meas tran t_rst_full when v(rst)=half rise=1
meas tran t_settle_full when error=1e-4 fall=last
let settle_full_ns = (t_settle_full - t_rst_full) * 1e9
if (t_rst_full > 0) & (t_settle_full > t_rst_full) & (error[length(error)-1] < 1e-4) & (v(cap)[0] > 1.12)
  echo "settle_full_ns = $&settle_full_ns"
else
  echo "reset bench: CAP did not settle from the top of the swing"
end
.endc
.end
