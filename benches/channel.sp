Whole channel: calibration delays, five intervals and second-photon repeats
.include ../analog/onarampstretch.spice
.include stimulus.inc

* Tolerances for a whole-channel run, chosen on the one-conversion decks against a
* reltol 1e-4 reference (doc/simulation_accuracy.md): a loose charge tolerance for the
* quiet rundown, and time points forced from every photon through its stopping edge,
* where a loose tolerance alone moved the charge window.
.option chgtol=3e-13 reltol=1e-3 klu

* Conversion slots from 40 ns on, after the long RESET that follows RST_N, each a
* whole number of clock periods long and sized for 1.1 times the nominal rundown
* plus 70 ns. In slot j the stopping
* clock edge is at the slot start plus 13.025 ns (where the clock source crosses
* half supply), and the photon crosses half supply T before it.
.param edge=13.025n rise=50p width=1n lsb8=15.625p
.param s0=40n s1={s0+228n} s2={s1+228n} s3={s2+228n} s4={s3+228n}
.param s5={s4+336n} s6={s5+336n} s7={s6+336n} s8={s7+336n}
.param s9={s8+220n} s10={s9+252n} s11={s10+284n} s12={s11+316n}
.param s13={s12+348n} s14={s13+284n} s15={s14+284n}
.param p0={s0+edge-4.5n-3*lsb8}
.param p1={s1+edge-4.5n-lsb8}
.param p2={s2+edge-4.5n+lsb8}
.param p3={s3+edge-4.5n+3*lsb8}
.param p4={s4+edge-7.5n-3*lsb8}
.param p5={s5+edge-7.5n-lsb8}
.param p6={s6+edge-7.5n+lsb8}
.param p7={s7+edge-7.5n+3*lsb8}
.param p8={s8+edge-4.2n}
.param p9={s9+edge-5.1n}
.param p10={s10+edge-6.0n}
.param p11={s11+edge-6.9n}
.param p12={s12+edge-7.8n}
.param p13={s13+edge-6.0n}
.param p13b={p13+2n}
.param p14={s14+edge-6.0n}
.param p14b={s14+edge+100n}

* slot marker, stepping by one at each slot start, so that the measures below
* take their windows from the same parameters as the photons
Vslot slot_marker 0 pwl(0 0 {s1} 0 {s1+1p} 1 {s2} 1 {s2+1p} 2 {s3} 2 {s3+1p} 3
+ {s4} 3 {s4+1p} 4 {s5} 4 {s5+1p} 5 {s6} 5 {s6+1p} 6 {s7} 6 {s7+1p} 7
+ {s8} 7 {s8+1p} 8 {s9} 8 {s9+1p} 9 {s10} 9 {s10+1p} 10 {s11} 10 {s11+1p} 11
+ {s12} 11 {s12+1p} 12 {s13} 12 {s13+1p} 13 {s14} 13 {s14+1p} 14 {s15} 14 {s15+1p} 15)
Rslot slot_marker 0 1meg

* photons through a kit buffer
Vphoton photon_source 0 pwl(0 0
+ {p0-rise/2} 0 {p0+rise/2} {vdd} {p0+width} {vdd} {p0+width+rise} 0
+ {p1-rise/2} 0 {p1+rise/2} {vdd} {p1+width} {vdd} {p1+width+rise} 0
+ {p2-rise/2} 0 {p2+rise/2} {vdd} {p2+width} {vdd} {p2+width+rise} 0
+ {p3-rise/2} 0 {p3+rise/2} {vdd} {p3+width} {vdd} {p3+width+rise} 0
+ {p4-rise/2} 0 {p4+rise/2} {vdd} {p4+width} {vdd} {p4+width+rise} 0
+ {p5-rise/2} 0 {p5+rise/2} {vdd} {p5+width} {vdd} {p5+width+rise} 0
+ {p6-rise/2} 0 {p6+rise/2} {vdd} {p6+width} {vdd} {p6+width+rise} 0
+ {p7-rise/2} 0 {p7+rise/2} {vdd} {p7+width} {vdd} {p7+width+rise} 0
+ {p8-rise/2} 0 {p8+rise/2} {vdd} {p8+width} {vdd} {p8+width+rise} 0
+ {p9-rise/2} 0 {p9+rise/2} {vdd} {p9+width} {vdd} {p9+width+rise} 0
+ {p10-rise/2} 0 {p10+rise/2} {vdd} {p10+width} {vdd} {p10+width+rise} 0
+ {p11-rise/2} 0 {p11+rise/2} {vdd} {p11+width} {vdd} {p11+width+rise} 0
+ {p12-rise/2} 0 {p12+rise/2} {vdd} {p12+width} {vdd} {p12+width+rise} 0
+ {p13-rise/2} 0 {p13+rise/2} {vdd} {p13+width} {vdd} {p13+width+rise} 0
+ {p13b-rise/2} 0 {p13b+rise/2} {vdd} {p13b+width} {vdd} {p13b+width+rise} 0
+ {p14-rise/2} 0 {p14+rise/2} {vdd} {p14+width} {vdd} {p14+width+rise} 0
+ {p14b-rise/2} 0 {p14b+rise/2} {vdd} {p14b+width} {vdd} {p14b+width+rise} 0)
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

* forced time points from each photon through its stopping edge, and at the second photon
* in RUNDOWN (the one in CHARGE lies inside its conversion's points)
.include time_points.inc
Xpoints_p0 charge_points at={p0} interval={s0+edge-p0}
Xpoints_p1 charge_points at={p1} interval={s1+edge-p1}
Xpoints_p2 charge_points at={p2} interval={s2+edge-p2}
Xpoints_p3 charge_points at={p3} interval={s3+edge-p3}
Xpoints_p4 charge_points at={p4} interval={s4+edge-p4}
Xpoints_p5 charge_points at={p5} interval={s5+edge-p5}
Xpoints_p6 charge_points at={p6} interval={s6+edge-p6}
Xpoints_p7 charge_points at={p7} interval={s7+edge-p7}
Xpoints_p8 charge_points at={p8} interval={s8+edge-p8}
Xpoints_p9 charge_points at={p9} interval={s9+edge-p9}
Xpoints_p10 charge_points at={p10} interval={s10+edge-p10}
Xpoints_p11 charge_points at={p11} interval={s11+edge-p11}
Xpoints_p12 charge_points at={p12} interval={s12+edge-p12}
Xpoints_p13 charge_points at={p13} interval={s13+edge-p13}
Xpoints_p14 charge_points at={p14} interval={s14+edge-p14}
Xpoints_p14b time_points at={p14b}

.control
save v(clk) v(photon) v(valid) v(ovf) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.xtac.run) v(xdut.cmp) v(vdda) v(slot_marker)
tran 10p 4.29u 0 250p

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
while slot < 15
  let level = slot - 0.5
  let after = slot + 0.5
  let start = 0
  let finish = -1
  if slot > 0
    meas tran start when v(slot_marker)=$&level rise=1
  end
  meas tran finish when v(slot_marker)=$&after rise=1
  let photon_time = -1
  let run_time = -1
  let trip_time = -1
  let valid_time = -1
  meas tran photon_time when v(photon)=$&half rise=1 from=$&start to=$&finish
  meas tran run_time when v(xdut.xtac.run)=$&half rise=1 from=$&start to=$&finish
  meas tran trip_time when v(xdut.cmp)=$&half fall=1 from=$&run_time to=$&finish
  meas tran valid_time when v(valid)=$&half rise=1 from=$&start to=$&finish
  if valid_time < 0
    echo "conversion $&slot no_valid"
  else
    let read_time = valid_time + 1n
    let bit0 = -1
    let bit1 = -1
    let bit2 = -1
    let bit3 = -1
    let bit4 = -1
    let bit5 = -1
    let bit6 = -1
    let overflow = -1
    meas tran bit0 find v(code0) at=$&read_time
    meas tran bit1 find v(code1) at=$&read_time
    meas tran bit2 find v(code2) at=$&read_time
    meas tran bit3 find v(code3) at=$&read_time
    meas tran bit4 find v(code4) at=$&read_time
    meas tran bit5 find v(code5) at=$&read_time
    meas tran bit6 find v(code6) at=$&read_time
    meas tran overflow find v(ovf) at=$&read_time
    let unread = (bit0 lt -0.5) + (bit1 lt -0.5) + (bit2 lt -0.5) + (bit3 lt -0.5) + (bit4 lt -0.5) + (bit5 lt -0.5) + (bit6 lt -0.5) + (overflow lt -0.5)
    let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half)
    let flag = overflow gt half
    let photon_ns = (photon_time - start)*1e9
    let run_ns = (run_time - start)*1e9
    let trip_ns = (trip_time - start)*1e9
    let valid_ns = (valid_time - start)*1e9
    let start_ns = start*1e9
    if unread > 0
      echo "conversion $&slot unread"
    end
    echo "conversion $&slot start $&start_ns photon $&photon_ns run $&run_ns trip $&trip_ns valid $&valid_ns code $&code overflow $&flag"
  end
  let slot = slot + 1
end
.endc
.end
