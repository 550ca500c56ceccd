Power: 2 us of photons at 1 MS/s
.include ../analog/onarampstretch.spice
.include stimulus.inc

* Tolerances for a whole-channel run: reltol 1e-3, KLU, and a charge tolerance of 0.1 pC
* a step, which moves single rundowns by up to 2.8 ns against 1e-14 (the channel bench's
* trials of 2026-12-20) but leaves this deck's figure tens of ns inside its limit. The
* channel bench runs at 3e-14, where the codes are judged.
.option chgtol=1e-13 reltol=1e-3 klu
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
