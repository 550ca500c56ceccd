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

* wire loads
Cwire_cap CAP VSS 15f       $ plate to the cascode drains, kept short
Cwire_s S VSS 20f           $ MPC array to the charge pair
Cwire_sn SN VSS 10f         $ MNC to the rundown pair
Cwire_vgk VGK VSS 15f       $ A1 to the charge cascodes
Cwire_vbnc VBNC VSS 30f     $ runsrc to the rundown cascodes and the second channel
Cwire_leg LEG VSS 15f       $ runsrc to chgsrc
.ends
