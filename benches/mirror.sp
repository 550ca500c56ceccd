mirror bench: charge-to-rundown ratio at CAP 0.75 V, idle leakage at 0.45 and 1.13 V
.include ../analog/core.spice

Vdda vdda 0 {vdd}
Iref 0 iref 12.5u

* CHG and RUN as static levels through 1 kOhm, CAP held by the bench
Vchg chg_src 0 0
Rchg chg_src chg 1k
Vrun run_src 0 0
Rrun run_src run 1k
Vcap cap 0 0.75

Xcore vdda 0 iref chg run cap vbn vbnc core

.save i(vcap) v(vdda)

.control
* results live in the const plot, so that every op below can reach them
let leak_low = 0
let leak_high = 0
let icharge = 0
let irundown = 0

* idle leakage into CAP at both ends of its swing
alter vcap dc = 0.45
op
let leak_low = i(vcap)
alter vcap dc = 1.13
op
let leak_high = i(vcap)

* charge current into CAP, then rundown current out of CAP
alter vcap dc = 0.75
alter vchg dc = v(vdda)
op
let icharge = i(vcap)
alter vchg dc = 0
alter vrun dc = v(vdda)
op
let irundown = -i(vcap)
setplot const

let ratio = icharge / irundown
let leak_low_na = leak_low * 1e9
let leak_high_na = leak_high * 1e9
let leak_na = abs(leak_low_na)
if abs(leak_high_na) > leak_na
  let leak_na = abs(leak_high_na)
end
let charge_ua = icharge * 1e6
let rundown_ua = irundown * 1e6

echo "ratio = $&ratio"
echo "charge_ua = $&charge_ua"
echo "rundown_ua = $&rundown_ua"
echo "leak_na = $&leak_na"
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
.endc
