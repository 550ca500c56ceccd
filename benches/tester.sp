Tester: test mode on the whole channel, TSTART at known and pseudo-random delays, ATEST in the hold, TDO read back
.include ../analog/onarampstretch.spice

* The channel bench's tolerances and forced time points (see its deck)
.option chgtol=3e-13 reltol=1e-3 klu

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

* reset, then TEST high and PHOTON low throughout
* RST_N rises 1 ns ahead of the second clock edge, and the long RESET after it re-arms
* the gate about 41 ns into the run, ahead of the first start edge.
Vreset reset_source 0 pwl(0 0 4n 0 4.05n {vdd})
Xreset_buffer reset_source 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
Xtie 0 0 vddd vddd test_high photon_low sky130_fd_sc_hd__conb_1

* Decks, chosen by batch: 0 and 1 calibrate with four TSTART edges about 4.5 and 7.5 ns
* before the stopping clock edge, placed as the channel bench's calibration photons, and
* 2 to 5 are the code density, at delays drawn by python3 -m onarampstretch.tester
* --delays (seed DENSITY_SEED = 1). Each slot is a whole number of clock periods, with its
* stopping edge at the slot start plus 13.025 ns.
.param batch=0 conversions=4
.param edge=13.025n rise=50p lsb8=15.625p
.param t0={batch == 0 ? 4.5n+3*lsb8 : batch == 1 ? 7.5n+3*lsb8 : batch == 2 ? 4.684n : batch == 3 ? 5.984n : batch == 4 ? 4.538n : 6.944n}
.param t1={batch == 0 ? 4.5n+lsb8 : batch == 1 ? 7.5n+lsb8 : batch == 2 ? 7.251n : batch == 3 ? 5.818n : batch == 4 ? 4.302n : 4.208n}
.param t2={batch == 0 ? 4.5n-lsb8 : batch == 1 ? 7.5n-lsb8 : batch == 2 ? 6.95n : batch == 3 ? 6.546n : batch == 4 ? 7.209n : 5.803n}
.param t3={batch == 0 ? 4.5n-3*lsb8 : batch == 1 ? 7.5n-3*lsb8 : batch == 2 ? 5.118n : batch == 3 ? 7.039n : batch == 4 ? 5.758n : 6.798n}
* TSTART stays high for 110 ns in the calibration decks and 16 ns in the density decks,
* which read no ATEST. The follower settles slowly into the tester's 2 pF, and ATEST
* still moved 1 to 2 mV over the last 40 ns before it was read at tt.
.param width={batch < 2 ? 110n : 16n}
.param slot_length={batch == 0 ? 356n : batch == 1 ? 460n : 380n}
.param s0=40n s1={s0+slot_length} s2={s1+slot_length} s3={s2+slot_length}
.param p0={s0+edge-t0} p1={s1+edge-t1} p2={s2+edge-t2} p3={s3+edge-t3}
.csparam batch_number={batch}
.csparam conversion_count={conversions}
.csparam first_slot={s0}
.csparam slot_length={slot_length}
.csparam run_length={s0+conversions*slot_length}

* TSTART through a kit buffer, matched to the clock's
Vtstart tstart_source 0 pwl(0 0
+ {p0-rise/2} 0 {p0+rise/2} {vdd} {p0+width} {vdd} {p0+width+rise} 0
+ {p1-rise/2} 0 {p1+rise/2} {vdd} {p1+width} {vdd} {p1+width+rise} 0
+ {p2-rise/2} 0 {p2+rise/2} {vdd} {p2+width} {vdd} {p2+width+rise} 0
+ {p3-rise/2} 0 {p3+rise/2} {vdd} {p3+width} {vdd} {p3+width+rise} 0)
Rtstart tstart_source tstart_drive 50
Xtstart_buffer tstart_drive 0 0 vddd vddd tstart sky130_fd_sc_hd__clkbuf_4

* forced time points from each TSTART edge through its stopping edge
.include time_points.inc
Xpoints_p0 charge_points at={p0} interval={s0+edge-p0}
Xpoints_p1 charge_points at={p1} interval={s1+edge-p1}
Xpoints_p2 charge_points at={p2} interval={s2+edge-p2}
Xpoints_p3 charge_points at={p3} interval={s3+edge-p3}

* device under test
Xdut vdda vddd 0 iref vref clk photon_low rst_n test_high tstart
+ code0 code1 code2 code3 code4 code5 code6 valid busy ovf tdo atest vbn vbnc onarampstretch

* output loads, ATEST with the tester's 2 pF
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
save v(clk) v(tstart) v(valid) v(ovf) v(tdo) v(atest) v(vdda)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.xtac.cap) v(xdut.stop) v(xdut.hold) v(xdut.xtac.run) v(xdut.cmp)
tran 10p $&run_length 0 250p

echo "batch $&batch_number"
meas tran supply find v(vdda) at=30n
let half = supply/2
let clock_first = -1
meas tran clock_first when v(clk)=$&half rise=3
if clock_first < 0
  echo "error: no clock edge at the pin"
end
let clock_ns = clock_first*1e9
echo "clock $&clock_ns"

let slot = 0
let tdo_mismatches = 0
while slot < conversion_count
  let start = first_slot + slot*slot_length
  let finish = start + slot_length
  let tstart_time = -1
  let tstart_fall = -1
  let stop_time = -1
  let hold_fall = -1
  let run_time = -1
  let trip_time = -1
  let valid_time = -1
  meas tran tstart_time when v(tstart)=$&half rise=1 from=$&start to=$&finish
  meas tran tstart_fall when v(tstart)=$&half fall=1 from=$&start to=$&finish
  meas tran stop_time when v(xdut.stop)=$&half rise=1 from=$&start to=$&finish
  meas tran hold_fall when v(xdut.hold)=$&half fall=1 from=$&start to=$&finish
  meas tran run_time when v(xdut.xtac.run)=$&half rise=1 from=$&start to=$&finish
  meas tran trip_time when v(xdut.cmp)=$&half fall=1 from=$&run_time to=$&finish
  meas tran valid_time when v(valid)=$&half rise=1 from=$&start to=$&finish

  * HOLD when STOP rose, and ATEST and CAP at the end of the hold and 40 ns before
  meas tran hold_at_stop find v(xdut.hold) at=$&stop_time
  let read_time = tstart_fall - 0.5n
  let early_time = read_time - 40n
  meas tran atest_level find v(atest) at=$&read_time
  meas tran atest_early find v(atest) at=$&early_time
  meas tran cap_level find v(xdut.xtac.cap) at=$&read_time

  * parallel count 1 ns after VALID
  let read_code = valid_time + 1n
  meas tran bit0 find v(code0) at=$&read_code
  meas tran bit1 find v(code1) at=$&read_code
  meas tran bit2 find v(code2) at=$&read_code
  meas tran bit3 find v(code3) at=$&read_code
  meas tran bit4 find v(code4) at=$&read_code
  meas tran bit5 find v(code5) at=$&read_code
  meas tran bit6 find v(code6) at=$&read_code
  meas tran overflow find v(ovf) at=$&read_code
  let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half)
  let flag = overflow gt half
  let held = hold_at_stop gt half

  * serial count: TDO on the seven clock edges after VALID, MSB first
  meas tran serial_edge when v(clk)=$&half rise=1 from=$&valid_time
  let at6 = serial_edge
  let at5 = serial_edge + 4n
  let at4 = serial_edge + 8n
  let at3 = serial_edge + 12n
  let at2 = serial_edge + 16n
  let at1 = serial_edge + 20n
  let at0 = serial_edge + 24n
  meas tran tdo6 find v(tdo) at=$&at6
  meas tran tdo5 find v(tdo) at=$&at5
  meas tran tdo4 find v(tdo) at=$&at4
  meas tran tdo3 find v(tdo) at=$&at3
  meas tran tdo2 find v(tdo) at=$&at2
  meas tran tdo1 find v(tdo) at=$&at1
  meas tran tdo0 find v(tdo) at=$&at0
  let serial6 = tdo6 gt half
  let serial5 = tdo5 gt half
  let serial4 = tdo4 gt half
  let serial3 = tdo3 gt half
  let serial2 = tdo2 gt half
  let serial1 = tdo1 gt half
  let serial0 = tdo0 gt half
  let serial = 64*serial6 + 32*serial5 + 16*serial4 + 8*serial3 + 4*serial2 + 2*serial1 + serial0
  if serial <> code
    let tdo_mismatches = tdo_mismatches + 1
  end

  let start_ns = start*1e9
  let tstart_ns = (tstart_time - start)*1e9
  let tstart_fall_ns = (tstart_fall - start)*1e9
  let stop_ns = (stop_time - start)*1e9
  let hold_ns = (hold_fall - start)*1e9
  let run_ns = (run_time - start)*1e9
  let trip_ns = (trip_time - start)*1e9
  let valid_ns = (valid_time - start)*1e9
  echo "conversion $&slot start $&start_ns tstart $&tstart_ns tstart_fall $&tstart_fall_ns stop $&stop_ns held $&held hold_fall $&hold_ns run $&run_ns trip $&trip_ns valid $&valid_ns code $&code overflow $&flag atest $&atest_level atest_early $&atest_early cap $&cap_level tdo $&serial6 $&serial5 $&serial4 $&serial3 $&serial2 $&serial1 $&serial0"
  let slot = slot + 1
end
echo "tdo_mismatches = $&tdo_mismatches"
.endc
.end
