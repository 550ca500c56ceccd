Model deck, comp: comparator trip points, and its delay at the rundown slope
.option klu

* comparator on its own source, fed as in the channel
Vvdda vdda 0 {vdd}
Vcmp vcmp 0 {vdd}
.include ../vref.inc

* bench copy of runsrc's VBN diode, four units fed 12.5 uA
Iref 0 vbn 12.5u
XMND1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CAP stand-in: 1.5 pF driven by a current, so kickback lands as it would on CAP.
* It falls at the rundown slope from 60 mV above VREF to 30 mV below, then crawls
* up through the rising threshold and down through the falling one at 0.05 mV/ns.
* The bench runs it at the slope that the core deck measured near VREF.
.param ramp_slope=2.08meg
.param ramp_current={1.5p*ramp_slope} fall_end={20n+0.09/ramp_slope}
Ccap inp 0 1.5p
Iramp inp 0 pwl(0 0 20n 0 20.1n {ramp_current} {fall_end} {ramp_current} {fall_end+0.1n} 0
+ {fall_end+10n} 0 {fall_end+10.1n} -1.5u {fall_end+30n} -1.5u
+ {fall_end+30.1n} -75n {fall_end+630n} -75n {fall_end+630.1n} 1.5u {fall_end+640n} 1.5u
+ {fall_end+640.1n} 75n {fall_end+1240n} 75n {fall_end+1240.1n} 0)
.ic v(inp)=0.56

XDUT vcmp 0 inp vref vbn cmp 0 comp

* the synchroniser's input bridge and the route to it
Cwire cmp 0 15f

.save v(inp) v(vref) v(cmp) v(vcmp)

.control
tran 0.1n 1.31u 0 0.5n
let dv = v(inp) - v(vref)
let half = 0.5 * v(vcmp)[0]
meas tran t_cross when dv=0 fall=1 from=20n
meas tran t_fall when v(cmp)=$&half fall=1 from=20n
meas tran t_rise when v(cmp)=$&half rise=1 from=$&t_fall
meas tran t_fall2 when v(cmp)=$&half fall=1 from=$&t_rise
meas tran dv_rise find dv at=$&t_rise
meas tran dv_fall find dv at=$&t_fall2
let delay_ns = (t_fall - t_cross) * 1e9
let trip_rise_mv = dv_rise * 1e3
let trip_fall_mv = dv_fall * 1e3
echo "result delay_from_vref_ns $&delay_ns"
echo "result trip_rise_mv $&trip_rise_mv"
echo "result trip_fall_mv $&trip_fall_mv"
.endc
.end
