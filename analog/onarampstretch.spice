* onarampstretch: one dual-slope time-to-amplitude channel
.include core.spice
.include rstmux.spice
.include comp.spice
.include gate.spice
.include ctrl.spice

.subckt onarampstretch VDDA VDDD VSS IREF VREF CLK PHOTON RST_N TEST TSTART
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID BUSY OVF TDO ATEST VBN VBNC

Xcore VDDA VSS IREF CHG RUN CAP VBN VBNC core
Xreset VDDA VSS CAP VREF RST TEST VBN ATEST rstmux
Xcomp VDDA VSS CAP VREF VBN CMP RST comp
Xgate VDDD VSS PHOTON TSTART TMODE CLK ARM HOLD CHG RUN RST START STOP gate
Xctrl VDDD VSS CLK RST_N START STOP CMP TEST TSTART ARM HOLD TMODE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID BUSY OVF TDO ctrl

* wire loads
* CMP crosses from the comparator to the controller's synchroniser, START and STOP from the gate.
Cwire_cmp CMP VSS 15f
Cwire_start START VSS 10f
Cwire_stop STOP VSS 10f
.ends
