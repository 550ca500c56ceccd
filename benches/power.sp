Power: 2 us of photons at 1 MS/s
.include ../analog/onarampstretch.spice
.include stimulus.inc

* The channel bench's tolerances without its forced time points: the power figure is an
* average over 2 us, which a charge window a few hundred ps off does not move.
.option chgtol=3e-13 reltol=1e-3 klu
.include power_photons.inc
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

.control
save v(vdda) v(valid) i(vvdda) i(vvddd)
tran 10p 2.1u 0 250p
meas tran supply find v(vdda) at=30n
meas tran analog_current avg i(vvdda) from=100n to=2.1u
meas tran logic_current avg i(vvddd) from=100n to=2.1u
let half = supply/2
meas tran first_valid when v(valid)=$&half rise=1
meas tran second_valid when v(valid)=$&half rise=2
let analog_power = -analog_current*supply*1e3
let logic_power = -logic_current*supply*1e3
echo "analog_mw = $&analog_power"
echo "gate_buffers_mw = $&logic_power"
let conversions = (first_valid gt 0) + (second_valid gt 0)
echo "conversions = $&conversions"
.endc
.end
