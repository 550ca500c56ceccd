Latency: photon exactly on a clock edge, the longest interval
.include ../analog/onarampstretch.spice
.include stimulus.inc

* The channel bench's tolerances and forced time points (see its deck)
.option chgtol=3e-13 reltol=1e-3 klu

* The clock source crosses half supply at 45.025 ns. The photon crosses 0.1 ns later:
* its buffer is faster than the clock's, so a photon on that edge reached the gate
* earlier than CLK by more than the capture offset at tt and ff_hot (CI run of 2cf7397),
* was caught by the edge and charged 4 ns. 0.1 ns later it is missed at every corner,
* and the charge runs 8 ns less at most 0.1 ns.
.param photon_time=45.125n rise=50p
Vphoton photon_source 0 pwl(0 0 {photon_time-rise/2} 0 {photon_time+rise/2} {vdd} {photon_time+1n} {vdd} {photon_time+1n+rise} 0)
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

* forced time points from the photon through the stopping edge
.include time_points.inc
Xpoints_photon charge_points at={photon_time} interval=7.9n

.control
save v(photon) v(valid) v(ovf) v(vdda) v(clk) v(xdut.xtac.cap) v(xdut.xtac.chg) v(xdut.xtac.run) v(xdut.cmp)
tran 10p 420n 0 250p

* waveform of the conversion for the datasheet
wrdata conversion.txt v(xdut.xtac.cap) v(xdut.xtac.chg) v(xdut.xtac.run) v(xdut.cmp) v(clk)
meas tran supply find v(vdda) at=30n
let half = supply/2
let photon_at = -1
let valid_at = -1
let overflow = -1
meas tran photon_at when v(photon)=$&half rise=1
meas tran valid_at when v(valid)=$&half rise=1
meas tran overflow find v(ovf) at=$&valid_at
if (valid_at < photon_at) | (overflow < -0.5)
  echo "error: no valid code after the photon"
else
  let latency = (valid_at - photon_at)*1e9
  let flag = overflow gt half
  echo "valid_ns = $&latency"
  echo "overflow = $&flag"
end
.endc
.end
