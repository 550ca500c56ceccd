charge bench: charge on CAP against the interval T, core alone
.include ../analog/core.spice

.param tchg=4n chgon=1 ical=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 12.5u

* CHG pulse of width tchg through a kit buffer, RUN held low
Vchg_src chg_src 0 pulse(0 {chgon*vdd} 1n 80p 80p {tchg} 200n)
XBUF chg_src 0 0 vddd vddd chg sky130_fd_sc_hd__buf_2
Vrun run 0 0

Xcore vdda 0 iref chg run cap vbn vbnc core

* bias loads: four comparator and reset units on VBN, a second channel on VBNC
Cload_vbn vbn 0 1p
Cload_vbnc vbnc 0 50f

* known charge for the capacitance on CAP: 100 uA for 6.0 ns, 600 fC
Ical 0 cap pulse(0 {ical} 1n 100p 100p 5.9n 200n)

.ic v(cap)=0.5
.save v(cap)

.control
let qcal = 600e-15
let ccap = 0
let tend = 0
let tnow = 0
compose tlist values 4.0n 4.5n 5.0n 5.5n 6.0n 6.5n 7.0n 7.5n 8.0n 8.15n
let n = length(tlist)
let qlist = vector(n)

* capacitance from the known charge, core idle
alterparam chgon=0
alterparam ical=100u
reset
tran 10p 10n
let ccap = qcal / (v(cap)[length(v(cap)) - 1] - v(cap)[0])
setplot const

* one CHG pulse a run, CAP from 0.5 V each time
alterparam chgon=1
alterparam ical=0
let k = 0
while k < n
  let tnow = tlist[k]
  let tend = tnow + 5n
  alterparam tchg = $&tnow
  reset
  tran 10p $&tend
  let qlist[k] = ccap * (v(cap)[length(v(cap)) - 1] - v(cap)[0])
  setplot const
  let k = k + 1
end

* straight line through Q(T)
let tmean = mean(tlist)
let qmean = mean(qlist)
let slope = mean((tlist - tmean) * (qlist - qmean)) / mean((tlist - tmean) * (tlist - tmean))
let offset = qmean - slope * tmean
let residual = qlist - offset - slope * tlist
let charge_residual_fc = vecmax(abs(residual)) * 1e15
let charge_slope_ua = slope * 1e6
let charge_offset_fc = offset * 1e15
let cap_pf = ccap * 1e12
print residual
echo "charge_residual_fc = $&charge_residual_fc"
echo "charge_slope_ua = $&charge_slope_ua"
echo "charge_offset_fc = $&charge_offset_fc"
echo "cap_pf = $&cap_pf"
.endc
