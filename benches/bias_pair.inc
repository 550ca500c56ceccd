* Two copies of the analog channel without the gate: core, rstmux and comp on one VBN each,
* as the macro wires them. One copy holds CHG high and the other RUN high, and each CAP is
* held at 0.75 V through its own ammeter, so the charge and rundown currents are seen on one
* time base. RST is low in both, so the reset switch stays open against the held CAP.
* Gear integration, because under the trapezoidal rule a capacitor between two held nodes
* rang by +-30 uA from one time point to the next in the ammeters after the TEST edge.
.option method=gear

* The deck drives vdda, vddd, vref, cap_hold, test_level, iref_charge and iref_rundown.

* charging copy
Vcap_charge cap_charge cap_hold 0
Xcore_charge vdda 0 iref_charge vdda 0 cap_charge vbn_charge vbnc_charge core
Xtest_charge test_level 0 0 vddd vddd test_charge sky130_fd_sc_hd__buf_2
Xreset_charge vdda 0 cap_charge vref 0 test_charge vbn_charge atest_charge rstmux
Xcomp_charge vdda 0 cap_charge vref vbn_charge cmp_charge 0 comp
Cpad_atest_charge atest_charge 0 20f   $ route to the ATEST pad, outside the block
Ctester_charge atest_charge 0 2p       $ tester input
Ccmp_charge cmp_charge 0 15f           $ CMP route to the controller

* rundown copy
Vcap_rundown cap_rundown cap_hold 0
Xcore_rundown vdda 0 iref_rundown 0 vdda cap_rundown vbn_rundown vbnc_rundown core
Xtest_rundown test_level 0 0 vddd vddd test_rundown sky130_fd_sc_hd__buf_2
Xreset_rundown vdda 0 cap_rundown vref 0 test_rundown vbn_rundown atest_rundown rstmux
Xcomp_rundown vdda 0 cap_rundown vref vbn_rundown cmp_rundown 0 comp
Cpad_atest_rundown atest_rundown 0 20f
Ctester_rundown atest_rundown 0 2p
Ccmp_rundown cmp_rundown 0 15f

.save i(vcap_charge) i(vcap_rundown) v(vdda) v(vbn_charge)
