test_edge bench: charge-to-rundown ratio after TEST rises and after it falls
.include ../analog/core.spice
.include ../analog/rstmux.spice
.include ../analog/comp.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
.include vref.inc
Iref_charge 0 iref_charge 12.5u
Iref_rundown 0 iref_rundown 12.5u
Vhold cap_hold 0 0.75

* TEST from the operating point in normal mode, high for 3 us, then low for 3 us
.param test_rise=100n test_fall=3.1u
Vtest test_level 0 pwl(0 0 {test_rise} 0 {test_rise+100p} {vdd} {test_fall} {vdd} {test_fall+100p} 0)
.csparam rise_time={test_rise}
.csparam fall_time={test_fall}

.include bias_pair.inc

.control
tran 1n 6.1u

* the settled ratio of each mode is the one at the end of its 3 us, checked for drift
* over the last microsecond and, in normal mode, against the operating point
let ratio = i(vcap_charge) / (-i(vcap_rundown))
let last = length(ratio) - 1
let before = rise_time - 1n
let drift_high = fall_time - 1u
let drift_low = fall_time + 2u
let rise_after = rise_time + 10n
let fall_after = fall_time + 10n
meas tran ratio_start find ratio at=$&before
meas tran ratio_high find ratio at=$&fall_time
meas tran ratio_high_drift find ratio at=$&drift_high
meas tran ratio_low_drift find ratio at=$&drift_low
meas tran vbn_start find v(vbn_charge) at=$&before
let ratio_low = ratio[last]
let rise_error = abs(ratio / ratio_high - 1)
let fall_error = abs(ratio / ratio_low - 1)

* last exit from the 0.3 % band (0.1 LSB) after each edge, and the largest excursion once
* the edge's own 10 ns of switching have passed
meas tran t_rise_settle when rise_error=3e-3 fall=last from=$&rise_time to=$&fall_time
meas tran t_fall_settle when fall_error=3e-3 fall=last from=$&fall_time
meas tran rise_peak max rise_error from=$&rise_after to=$&fall_time
meas tran fall_peak max fall_error from=$&fall_after
meas tran vbn_peak max v(vbn_charge) from=$&rise_time to=$&fall_time

let rise_settle_ns = (t_rise_settle - rise_time) * 1e9
let fall_settle_ns = (t_fall_settle - fall_time) * 1e9
let rise_peak_pct = rise_peak * 100
let fall_peak_pct = fall_peak * 100
let vbn_step_mv = (vbn_peak - vbn_start) * 1e3
let high_drift = abs(ratio_high_drift / ratio_high - 1)
let low_drift = abs(ratio_low_drift / ratio_low - 1)
let return_error = abs(ratio_start / ratio_low - 1)
if (high_drift < 3e-4) & (low_drift < 3e-4) & (return_error < 3e-4) & (t_rise_settle > rise_time) & (t_fall_settle > fall_time)
  echo "ratio_normal = $&ratio_low"
  echo "ratio_test = $&ratio_high"
  echo "vbn_step_mv = $&vbn_step_mv"
  echo "rise_peak_pct = $&rise_peak_pct"
  echo "fall_peak_pct = $&fall_peak_pct"
  echo "rise_settle_ns = $&rise_settle_ns"
  echo "fall_settle_ns = $&fall_settle_ns"
else
  echo "test_edge bench: the ratio did not settle within 3 us of an edge"
end
.endc
.end
