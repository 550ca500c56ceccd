powerup bench: charge and rundown currents from supplies and IREF switched on
.include ../analog/core.spice
.include ../analog/rstmux.spice
.include ../analog/comp.spice

* VDDA, VDDD, VREF, IREF and the held CAP all ramp from 0 over the same time, and the
* transient starts from that all-zero state
.param ramp=10n test_mode=0
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vdd})
Vvref vref_source 0 pwl(0 0 {ramp} 0.5)
Rvref vref_source vref 100 noisy=0
Cvref vref 0 20p
Iref_charge 0 iref_charge pwl(0 0 {ramp} 12.5u)
Iref_rundown 0 iref_rundown pwl(0 0 {ramp} 12.5u)
Vhold cap_hold 0 pwl(0 0 {ramp} 0.75)
Vtest test_level 0 pwl(0 0 {ramp} {test_mode*vdd})
.csparam ramp_end={ramp}

.include bias_pair.inc

.control
let run_end = 4u + ramp_end
tran 1n $&run_end

* settled values are those at the end, checked for drift over the last microsecond
let icharge = i(vcap_charge)
let irundown = -i(vcap_rundown)
let last = length(icharge) - 1
let ratio = icharge / (abs(irundown) + 1e-15)
let ratio_end = ratio[last]
let charge_end = icharge[last]
let rundown_end = irundown[last]
let ratio_error = abs(ratio / ratio_end - 1)
let charge_error = abs(icharge / charge_end - 1)
let rundown_error = abs(irundown / rundown_end - 1)
let t_drift = 3u + ramp_end
meas tran ratio_drift find ratio_error at=$&t_drift
meas tran charge_drift find charge_error at=$&t_drift
meas tran rundown_drift find rundown_error at=$&t_drift

* last exit from the bands: the ratio within 0.3 % (0.1 LSB), each current within 1 %
meas tran t_ratio when ratio_error=3e-3 fall=last
meas tran t_charge when charge_error=1e-2 fall=last
meas tran t_rundown when rundown_error=1e-2 fall=last

let ratio_ns = (t_ratio - ramp_end) * 1e9
let charge_ns = (t_charge - ramp_end) * 1e9
let rundown_ns = (t_rundown - ramp_end) * 1e9
let settle_ns = max(ratio_ns, max(charge_ns, rundown_ns))
let charge_ua = charge_end * 1e6
let rundown_ua = rundown_end * 1e6
if (ratio_drift < 3e-4) & (charge_drift < 1e-3) & (rundown_drift < 1e-3) & (t_ratio > 0) & (t_charge > 0) & (t_rundown > 0)
  echo "ratio_end = $&ratio_end"
  echo "charge_ua = $&charge_ua"
  echo "rundown_ua = $&rundown_ua"
  echo "ratio_ns = $&ratio_ns"
  echo "charge_ns = $&charge_ns"
  echo "rundown_ns = $&rundown_ns"
  echo "settle_ns = $&settle_ns"
else
  echo "powerup bench: the currents did not settle within the run"
end
.endc
.end
