Model deck, channel: the five intervals on transistors, back to back
.include ../../analog/onarampstretch.spice
.include ../stimulus.inc

* The channel bench's tolerances and forced time points (see its deck). The block decks
* keep reltol 1e-4 and the default charge tolerance.
.option chgtol=3e-13 reltol=1e-3 klu

* Slots from 40 ns on, after the long RESET that follows RST_N, sized as the channel bench's interval slots. In slot j the
* stopping clock edge is at the slot start plus 13.025 ns (where the clock source
* crosses half supply), and the photon crosses half supply T before it.
.param edge=13.025n rise=50p width=1n
.param s0=40n s1={s0+220n} s2={s1+252n} s3={s2+284n} s4={s3+316n} s5={s4+348n}
.param p0={s0+edge-4.2n}
.param p1={s1+edge-5.1n}
.param p2={s2+edge-6.0n}
.param p3={s3+edge-6.9n}
.param p4={s4+edge-7.8n}

* slot marker, stepping by one at each slot start
Vslot slot_marker 0 pwl(0 0 {s1} 0 {s1+1p} 1 {s2} 1 {s2+1p} 2 {s3} 2 {s3+1p} 3
+ {s4} 3 {s4+1p} 4 {s5} 4 {s5+1p} 5)
Rslot slot_marker 0 1meg

* photons through a kit buffer
Vphoton photon_source 0 pwl(0 0
+ {p0-rise/2} 0 {p0+rise/2} {vdd} {p0+width} {vdd} {p0+width+rise} 0
+ {p1-rise/2} 0 {p1+rise/2} {vdd} {p1+width} {vdd} {p1+width+rise} 0
+ {p2-rise/2} 0 {p2+rise/2} {vdd} {p2+width} {vdd} {p2+width+rise} 0
+ {p3-rise/2} 0 {p3+rise/2} {vdd} {p3+width} {vdd} {p3+width+rise} 0
+ {p4-rise/2} 0 {p4+rise/2} {vdd} {p4+width} {vdd} {p4+width+rise} 0)
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

* forced time points from each photon through its stopping edge
.include ../time_points.inc
Xpoints_p0 charge_points at={p0} interval={s0+edge-p0}
Xpoints_p1 charge_points at={p1} interval={s1+edge-p1}
Xpoints_p2 charge_points at={p2} interval={s2+edge-p2}
Xpoints_p3 charge_points at={p3} interval={s3+edge-p3}
Xpoints_p4 charge_points at={p4} interval={s4+edge-p4}

.control
save v(clk) v(photon) v(valid) v(ovf) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.xtac.run) v(xdut.cmp) v(vdda) v(slot_marker)
tran 10p 1.466u 0 250p

meas tran supply find v(vdda) at=30n
let half = supply/2
meas tran clock_first when v(clk)=$&half rise=3
let clock_ns = clock_first*1e9
echo "clock $&clock_ns"

let slot = 0
while slot < 5
  let level = slot - 0.5
  let after = slot + 0.5
  let start = 0
  if slot > 0
    meas tran start when v(slot_marker)=$&level rise=1
  end
  meas tran finish when v(slot_marker)=$&after rise=1
  meas tran photon_time when v(photon)=$&half rise=1 from=$&start to=$&finish
  meas tran run_time when v(xdut.xtac.run)=$&half rise=1 from=$&start to=$&finish
  meas tran trip_time when v(xdut.cmp)=$&half fall=1 from=$&run_time to=$&finish
  meas tran valid_time when v(valid)=$&half rise=1 from=$&start to=$&finish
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
  let slot = slot + 1
end
.endc
.end
