Recovery: a conversion right after RST_N in mid-rundown against one after a normal rundown
.include ../analog/onarampstretch.spice

* The reference tolerances of the one-conversion decks. The channel's forced time points
* need photons at known times, and these follow BUSY. At the channel's tolerances without
* the points this deck gave 0.063 LSB at ff_hot where reltol 1e-4 gave 0.110 LSB, and
* 0.063 against 0.053 LSB once comp cleared its state in RESET (accuracy/recovery.sh,
* 2026-12-20), so it runs at the reference's.
.option reltol=1e-4

* supplies, reference current and VREF
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Iiref vdda iref 12.5u
.include vref.inc

* clock, 250 MHz, through a kit clock buffer
Vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rclock clock_source clock_drive 50
Xclock_buffer clock_drive 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* RST_N rises 1 ns ahead of the second clock edge, then falls again about 40 ns into the
* rundown of the first conversion, where CAP is near 0.8 V, and rises 1 ns ahead of an edge.
.param pulse_start=88n pulse_end=92n
Vreset reset_source 0 pwl(0 0 4n 0 4.05n {vdd} {pulse_start} {vdd} {pulse_start+50p} 0
+ {pulse_end} 0 {pulse_end+50p} {vdd})
Xreset_buffer reset_source 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
Xtest_tie 0 0 vddd vddd tie_high test_low sky130_fd_sc_hd__conb_1
Xtstart_tie 0 0 vddd vddd tstart_high tstart_low sky130_fd_sc_hd__conb_1

* A photon after every fall of BUSY, where the controller re-arms the gate, so that each
* conversion starts as soon as it can and on the same clock phase at every corner: the
* first after the power-on RESET, the second after the RESET that follows the RST_N pulse
* and the third after the second's normal rundown. With 0.5 ns in the inverter the photon
* reaches its pin about 0.6 ns after ARM rises at ss_hot, and the interval is about 6 ns.
abusy [busy] [busy_digital] busy_in
.model busy_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aphoton busy_digital photon_digital photon_delay
.model photon_delay d_inverter rise_delay=0.5n fall_delay=0.5n
aphoton_out [photon_digital] [photon_source] photon_out
.model photon_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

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

.control
save v(clk) v(photon) v(rst_n) v(valid) v(ovf) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.xtac.cap) v(xdut.xtac.run) v(xdut.xtac.rst) v(xdut.cmp) v(xdut.arm) v(vdda)
tran 10p 650n 0 250p

meas tran supply find v(vdda) at=30n
let half = supply/2
let lsb_ns = 4

* first conversion, cut by RST_N
let reset_fall = -1
let reset_rise = -1
let first_run = -1
let early_valid = -1
let cap_at_reset = -1
meas tran reset_fall when v(rst_n)=$&half fall=1
meas tran reset_rise when v(rst_n)=$&half rise=2
meas tran first_run when v(xdut.xtac.run)=$&half rise=1 from=10n
meas tran early_valid max v(valid) from=10n to=$&reset_fall
meas tran cap_at_reset find v(xdut.xtac.cap) at=$&reset_fall
let cut = (reset_fall gt 0) & (reset_rise gt reset_fall) & (first_run gt 0) & (first_run lt reset_fall)
let cut = cut & (early_valid gt -0.5) & (early_valid lt half)

* second conversion, after the RST_N pulse, and third, after the second's rundown
let run_after_reset = -1
let trip_after_reset = -1
let open_after_reset = -1
let valid_after_reset = -1
let run_after_rundown = -1
let trip_after_rundown = -1
let open_after_rundown = -1
let valid_after_rundown = -1
meas tran run_after_reset when v(xdut.xtac.run)=$&half rise=1 from=$&reset_rise
meas tran trip_after_reset when v(xdut.cmp)=$&half fall=1 from=$&run_after_reset
meas tran open_after_reset when v(xdut.xtac.rst)=$&half fall=1 from=$&reset_rise
meas tran valid_after_reset when v(valid)=$&half rise=1 from=$&reset_rise
meas tran run_after_rundown when v(xdut.xtac.run)=$&half rise=2 from=$&reset_rise
meas tran trip_after_rundown when v(xdut.cmp)=$&half fall=1 from=$&run_after_rundown
meas tran open_after_rundown when v(xdut.xtac.rst)=$&half fall=2 from=$&reset_rise
meas tran valid_after_rundown when v(valid)=$&half rise=2 from=$&reset_rise
let found = (run_after_reset gt reset_rise) & (trip_after_reset gt run_after_reset) & (open_after_reset gt reset_rise)
let found = found & (valid_after_reset gt trip_after_reset) & (run_after_rundown gt valid_after_reset)
let found = found & (trip_after_rundown gt run_after_rundown) & (open_after_rundown gt valid_after_reset)
let found = found & (valid_after_rundown gt trip_after_rundown)

* where each photon lands after ARM and ahead of its stopping edge, at the pins
let arm_after_reset = -1
let photon_after_reset = -1
let stop_after_reset = -1
let arm_after_rundown = -1
let photon_after_rundown = -1
let stop_after_rundown = -1
meas tran arm_after_reset when v(xdut.arm)=$&half rise=1 from=$&reset_rise
meas tran photon_after_reset when v(photon)=$&half rise=1 from=$&arm_after_reset
meas tran stop_after_reset when v(clk)=$&half rise=2 from=$&photon_after_reset
meas tran arm_after_rundown when v(xdut.arm)=$&half rise=1 from=$&valid_after_reset
meas tran photon_after_rundown when v(photon)=$&half rise=1 from=$&arm_after_rundown
meas tran stop_after_rundown when v(clk)=$&half rise=2 from=$&photon_after_rundown
let found = found & (arm_after_reset gt reset_rise) & (photon_after_reset gt arm_after_reset)
let found = found & (photon_after_reset lt open_after_reset) & (stop_after_reset lt run_after_reset)
let found = found & (arm_after_rundown gt valid_after_reset) & (photon_after_rundown gt arm_after_rundown)
let found = found & (photon_after_rundown lt open_after_rundown) & (stop_after_rundown lt run_after_rundown)

if cut & found
  * CAP against the 0.5 V source as the photon reaches its pin
  meas tran cap_start_after_reset find v(xdut.xtac.cap) at=$&photon_after_reset
  meas tran cap_start_after_rundown find v(xdut.xtac.cap) at=$&photon_after_rundown

  * codes, read 1 ns after VALID
  let read_after_reset = valid_after_reset + 1n
  let read_after_rundown = valid_after_rundown + 1n
  let reset_bit0 = -1
  let reset_bit1 = -1
  let reset_bit2 = -1
  let reset_bit3 = -1
  let reset_bit4 = -1
  let reset_bit5 = -1
  let reset_bit6 = -1
  let reset_overflow = -1
  meas tran reset_bit0 find v(code0) at=$&read_after_reset
  meas tran reset_bit1 find v(code1) at=$&read_after_reset
  meas tran reset_bit2 find v(code2) at=$&read_after_reset
  meas tran reset_bit3 find v(code3) at=$&read_after_reset
  meas tran reset_bit4 find v(code4) at=$&read_after_reset
  meas tran reset_bit5 find v(code5) at=$&read_after_reset
  meas tran reset_bit6 find v(code6) at=$&read_after_reset
  meas tran reset_overflow find v(ovf) at=$&read_after_reset
  let reset_unread = (reset_bit0 lt -0.5) + (reset_bit1 lt -0.5) + (reset_bit2 lt -0.5) + (reset_bit3 lt -0.5) + (reset_bit4 lt -0.5) + (reset_bit5 lt -0.5) + (reset_bit6 lt -0.5) + (reset_overflow lt -0.5)
  let code_after_reset = (reset_bit0 gt half) + 2*(reset_bit1 gt half) + 4*(reset_bit2 gt half) + 8*(reset_bit3 gt half) + 16*(reset_bit4 gt half) + 32*(reset_bit5 gt half) + 64*(reset_bit6 gt half)
  let reset_bad = (reset_overflow gt half) + (reset_unread gt 0)
  let rundown_bit0 = -1
  let rundown_bit1 = -1
  let rundown_bit2 = -1
  let rundown_bit3 = -1
  let rundown_bit4 = -1
  let rundown_bit5 = -1
  let rundown_bit6 = -1
  let rundown_overflow = -1
  meas tran rundown_bit0 find v(code0) at=$&read_after_rundown
  meas tran rundown_bit1 find v(code1) at=$&read_after_rundown
  meas tran rundown_bit2 find v(code2) at=$&read_after_rundown
  meas tran rundown_bit3 find v(code3) at=$&read_after_rundown
  meas tran rundown_bit4 find v(code4) at=$&read_after_rundown
  meas tran rundown_bit5 find v(code5) at=$&read_after_rundown
  meas tran rundown_bit6 find v(code6) at=$&read_after_rundown
  meas tran rundown_overflow find v(ovf) at=$&read_after_rundown
  let rundown_unread = (rundown_bit0 lt -0.5) + (rundown_bit1 lt -0.5) + (rundown_bit2 lt -0.5) + (rundown_bit3 lt -0.5) + (rundown_bit4 lt -0.5) + (rundown_bit5 lt -0.5) + (rundown_bit6 lt -0.5) + (rundown_overflow lt -0.5)
  let code_after_rundown = (rundown_bit0 gt half) + 2*(rundown_bit1 gt half) + 4*(rundown_bit2 gt half) + 8*(rundown_bit3 gt half) + 16*(rundown_bit4 gt half) + 32*(rundown_bit5 gt half) + 64*(rundown_bit6 gt half)
  let rundown_bad = (rundown_overflow gt half) + (rundown_unread gt 0)

  * A conversion after a long rest runs down about 0.2 ns longer than one that follows
  * another within 20 ns. Without the RST_N pulse, the first conversion after power-on did
  * so against the next two, which agreed within 0.01 ns (ff_hot, 2026-12-20), so most of
  * the move below is the channel's own history and not what the reset left on CAP.
  let rundown_after_reset_ns = (trip_after_reset - run_after_reset) * 1e9
  let rundown_after_rundown_ns = (trip_after_rundown - run_after_rundown) * 1e9
  let rundown_move_lsb = abs(rundown_after_reset_ns - rundown_after_rundown_ns) / lsb_ns
  let cap_at_reset_v = cap_at_reset
  let start_after_reset_mv = (cap_start_after_reset - 0.5) * 1e3
  let start_after_rundown_mv = (cap_start_after_rundown - 0.5) * 1e3
  let photon_after_arm_ns = (photon_after_reset - arm_after_reset) * 1e9
  let photon_after_arm_again_ns = (photon_after_rundown - arm_after_rundown) * 1e9
  let interval_after_reset_ns = (stop_after_reset - photon_after_reset) * 1e9
  let interval_after_rundown_ns = (stop_after_rundown - photon_after_rundown) * 1e9
  echo "cap_at_reset_v = $&cap_at_reset_v"
  echo "photon_after_arm_ns = $&photon_after_arm_ns"
  echo "photon_after_arm_ns = $&photon_after_arm_again_ns"
  echo "interval_after_reset_ns = $&interval_after_reset_ns"
  echo "interval_after_rundown_ns = $&interval_after_rundown_ns"
  echo "start_after_reset_mv = $&start_after_reset_mv"
  echo "start_after_rundown_mv = $&start_after_rundown_mv"
  echo "rundown_after_reset_ns = $&rundown_after_reset_ns"
  echo "rundown_after_rundown_ns = $&rundown_after_rundown_ns"
  echo "code_after_reset = $&code_after_reset"
  echo "code_after_rundown = $&code_after_rundown"
  if (reset_bad > 0) | (rundown_bad > 0)
    echo "error: a code overflowed or was not read"
  else
    echo "rundown_move_lsb = $&rundown_move_lsb"
  end
else
  echo "error: the conversions around the RST_N pulse were not found"
end
.endc
.end
