* onarampstretch: one dual-slope time-to-amplitude channel
.include tac.spice
.include ctrl.spice

.subckt onarampstretch VDDA VDDD VSS IREF VREF CLK PHOTON RST_N TEST TSTART
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID BUSY OVF TDO ATEST VBN VBNC

Xtac VDDA VDDD VSS IREF VREF VBN VBNC TEST ATEST PHOTON TSTART TMODE CLK ARM HOLD START STOP CMP tac
Xctrl VDDD VSS CLK RST_N START STOP CMP TEST TSTART ARM HOLD TMODE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID BUSY OVF TDO ctrl

* wire loads
* CMP crosses from the macro's comparator to the controller's synchroniser, START and STOP from its gate.
Cwire_cmp CMP VSS 15f
Cwire_start START VSS 10f
Cwire_stop STOP VSS 10f
.ends
