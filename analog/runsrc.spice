* runsrc: nMOS cascode rundown source
.subckt runsrc VDDA VSS IREF LEG SN VBN VBNC

* unit array, nfet_01v8 W 8 L 4 at 3.125 uA (gm/ID 15, long channel for matching)
XMND1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ reference diode, 4 units for IREF
XMND2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ rundown device, 1 unit
XMNL1 NL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ leg, 4 units
XMNL2 NL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNL3 NL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNL4 NL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The gate line leaves the diode through a resistor. It keeps the diode loop
* direct and low-passes VBN (near 3 MHz with the mirror gates).
XRVBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=20                                     $ about 21 kOhm

* leg cascode, a 4x copy of the steer path so that NL sits at SN
XMNLS YL VDDA NL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ always-on copy of MNS, 4x
XMNLK LEG VBNC YL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 4x MNK, same VGS

* VBNC: 1.56 uA into a stacked diode, a copy of MNK over a triode device
XMNB PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 1 unit
XMPB PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB2 VBNC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ half of MPB, keeps the bias near 5 uA
XMNBK VBNC VBNC ZB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ MNK at its current density
XMNBT ZB VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ sets ZB, and so SN, near 0.25 V

* VBNC decoupling, nMOS gate capacitors (2 pF)
XCBNC1 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCBNC2 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
