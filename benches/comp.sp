comp bench: rundown-slope delay, thresholds, hysteresis and current
.include ../analog/comp.spice

* supplies, the comparator on its own source
Vdda vdda 0 {vdd}
Vcmp vcmp 0 {vdd}
Vddd vddd 0 {vdd}

* bench copy of runsrc's VBN diode, four units fed 12.5 uA
Iref 0 vbn 12.5u
XMND1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VREF
.include vref.inc

* CAP stand-in: 1.5 pF driven by a current, so kickback lands as it would on CAP.
* Falls at the rundown slope 2.08 mV/ns through the falling trip, then crawls up
* and down at 0.05 mV/ns through the rising and falling thresholds.
Ccap inp 0 1.5p
Iramp inp 0 pwl(0 0 20n 0 20.1n 3.125u 82.4n 3.125u 82.5n 0 100n 0 100.1n -1.5u 120n -1.5u
+ 120.1n -75n 720n -75n 720.1n 1.5u 730n 1.5u 730.1n 75n 1330n 75n 1330.1n 0)
.ic v(inp)=0.6

XDUT vcmp 0 inp vref vbn cmp 0 comp

* load: the synchroniser's first flip-flop and the route to it
XFF 0 cmp 0 0 vddd vddd q sky130_fd_sc_hd__dfxtp_1
Cwire cmp 0 15f

.save v(inp) v(vref) v(cmp) v(vcmp) i(vcmp)

.control
tran 0.1n 1340n
let dv = v(inp) - v(vref)
let half = 0.5 * mean(v(vcmp))

meas tran t_cross when dv=0 fall=1 from=20n
meas tran t_fall when v(cmp)=half fall=1 from=20n
meas tran t_rise when v(cmp)=half rise=1 from=120n
meas tran t_fall2 when v(cmp)=half fall=1 from=730n
if (t_cross > 20n) & (t_fall > 20n) & (t_rise > 120n) & (t_fall2 > 730n)
  let delay_ns = (t_fall - t_cross) * 1e9
  meas tran dv_rise find dv at=t_rise
  meas tran dv_fall find dv at=t_fall2
  let trip_rise_mv = dv_rise * 1e3
  let trip_fall_mv = dv_fall * 1e3
  let hysteresis_mv = trip_rise_mv - trip_fall_mv
  meas tran i_high avg i(vcmp) from=10n to=20n
  meas tran i_low avg i(vcmp) from=150n to=250n
  let supply_ua = max(-i_high, -i_low) * 1e6
  echo "delay_ns = $&delay_ns"
  echo "trip_fall_mv = $&trip_fall_mv"
  echo "trip_rise_mv = $&trip_rise_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "supply_ua = $&supply_ua"
else
  echo "comp bench: a crossing was not found"
end
.endc
.end
