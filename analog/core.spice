* core: rundown source, charge source, steering and the 1.5 pF MIM capacitor
.include runsrc.spice
.include chgsrc.spice
.include steer.spice

.subckt core VDDA VSS IREF CHG RUN CAP VBN VBNC
Xrunsrc VDDA VSS IREF LEG SN VBN VBNC runsrc
Xchgsrc VDDA VSS VBN LEG S VGK chgsrc
Xsteer VDDA VSS CHG RUN S SN VGK VBNC CAP steer

* 27.24 um square plate: 1.50 pF at the nominal MIM corner
XCMIM CAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
.ends
