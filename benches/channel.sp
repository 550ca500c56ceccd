Whole channel: calibration delays, five intervals and second-photon repeats
.include ../analog/onarampstretch.spice
.include stimulus.inc

* Conversion slots of 360 ns from 40 ns on. In slot j the stopping clock edge
* is at stop_j (the clock source crosses half supply 13.025 ns into the slot),
* and the photon crosses half supply T before it.
.param slot=360n first=40n edge=13.025n rise=50p width=1n
.param lsb8=15.625p
.param p0={first+0*slot+edge-4.5n+3*lsb8}
.param p1={first+1*slot+edge-4.5n+lsb8}
.param p2={first+2*slot+edge-4.5n-lsb8}
.param p3={first+3*slot+edge-4.5n-3*lsb8}
.param p4={first+4*slot+edge-7.5n+3*lsb8}
.param p5={first+5*slot+edge-7.5n+lsb8}
.param p6={first+6*slot+edge-7.5n-lsb8}
.param p7={first+7*slot+edge-7.5n-3*lsb8}
.param p8={first+8*slot+edge-4.2n}
.param p9={first+9*slot+edge-5.1n}
.param p10={first+10*slot+edge-6.0n}
.param p11={first+11*slot+edge-6.9n}
.param p12={first+12*slot+edge-7.8n}
.param p13={first+13*slot+edge-6.0n}
.param p13b={p13+2n}
.param p14={first+14*slot+edge-6.0n}
.param p14b={first+14*slot+edge+100n}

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

.control
save v(clk) v(photon) v(valid) v(ovf) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.run) v(xdut.cmp) v(vdda)
tran 10p 5.44u 0 100p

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
  let start = 40n + slot*360n
  let finish = start + 360n
  let photon_time = -1
  let run_time = -1
  let trip_time = -1
  let valid_time = -1
  meas tran photon_time when v(photon)=$&half rise=1 from=$&start to=$&finish
  meas tran run_time when v(xdut.run)=$&half rise=1 from=$&start to=$&finish
  meas tran trip_time when v(xdut.cmp)=$&half fall=1 from=$&run_time to=$&finish
  meas tran valid_time when v(valid)=$&half rise=1 from=$&start to=$&finish
  if valid_time < 0
    echo "conversion $&slot no_valid"
  else
    let read_time = valid_time + 1n
    meas tran bit0 find v(code0) at=$&read_time
    meas tran bit1 find v(code1) at=$&read_time
    meas tran bit2 find v(code2) at=$&read_time
    meas tran bit3 find v(code3) at=$&read_time
    meas tran bit4 find v(code4) at=$&read_time
    meas tran bit5 find v(code5) at=$&read_time
    meas tran bit6 find v(code6) at=$&read_time
    meas tran overflow find v(ovf) at=$&read_time
    let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half)
    let flag = overflow gt half
    let photon_ns = (photon_time - start)*1e9
    let run_ns = (run_time - start)*1e9
    let trip_ns = (trip_time - start)*1e9
    let valid_ns = (valid_time - start)*1e9
    let start_ns = start*1e9
    echo "conversion $&slot start $&start_ns photon $&photon_ns run $&run_ns trip $&trip_ns valid $&valid_ns code $&code overflow $&flag"
  end
  let slot = slot + 1
end
.endc
.end
