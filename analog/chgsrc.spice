* chgsrc: regulated-cascode pMOS charge source
.subckt chgsrc VDDA VSS VBN LEG S VGK

* unit array, pfet_01v8 W 60 L 4 at 12.5 uA (gm/ID 11, saturated at 0.25 V)
XMPD DR LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6     $ leg diode through MPDK, 1 unit
XMPC1 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6     $ charge device, 8 units
XMPC2 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMPC3 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMPC4 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMPC5 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMPC6 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMPC7 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMPC8 S LEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6

* replica: MPD's drain held near VDDA - 0.35 V by its own cascode, A1 puts S there too
XMPDK LEG VB2 DR VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ leg cascode, J 3 uA/um
XRREF VDDA ZR VSS sky130_fd_pr__res_high_po w=0.35 l=111                                    $ 112 kOhm, 0.35 V at one unit (0.3 V at the low corner)
XMPBD VB2 VB2 ZR VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ MPDK at a quarter of its current
XMNR VB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ 1 unit

* A1, folded cascode: nMOS pair near VDDA, output VGK
XMA1 FL DR TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ replica input, gm/ID 19 to 23 at 4.8 uA
XMA2 FR S TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ S input, inverting to VGK
XMAT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ tail, 3 units (9.5 uA)
XMA3 FL VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3x MA10, 8.6 to 8.8 uA at VSD 0.3 V, so the fold carries 3.9 to 4.1 uA
XMA4 FR VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ W 24 for a Vdsat of 0.13 to 0.16 V
XMA5 ML VBPC FL VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ fold cascodes near MA11's current density
XMA6 VGK VBPC FR VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA7 ML ML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ mirror load, saturated down to VGK 0.15 V
XMA8 VGK ML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A1 bias
XMNA1 VBPA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 1 unit
XMA10 VBPA VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA2 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 1 unit, only 0.15 V over its Vdsat at ss_cold
* MA3 and MA4 sit at MA12's drop, 0.29 to 0.35 V, which tracks the pMOS overdrive. A longer
* MA12 buys them headroom but takes it from MNA2, and L 2 leaves both at least 0.15 V over Vdsat at ss_cold.
XMA12 ZP VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ triode
XMA11 VBPC VBPC ZP VDDA sky130_fd_pr__pfet_01v8 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ wide, to keep VBPC off MNA2's Vdsat

* VGK decoupling to VDDA, lvt gate capacitors stay inverted up to VGK 1.2 V (2 pF)
XCVGK1 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCVGK2 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCVGK3 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCVGK4 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
