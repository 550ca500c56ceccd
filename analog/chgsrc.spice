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
XMA1 FL DR TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ replica input, gm/ID 21 at 4.7 uA
XMA2 FR S TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ S input, inverting to VGK
XMAT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ tail, 3 units (9.4 uA)
XMA3 FL VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 9.4 uA, fold current 4.7 uA
XMA4 FR VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMA5 ML VBPC FL VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ fold cascodes
XMA6 VGK VBPC FR VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA7 ML ML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ mirror load, VGK down to 0.15 V
XMA8 VGK ML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A1 bias
XMNA1 VBPA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 1 unit
XMA10 VBPA VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA2 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 1 unit
XMA12 ZP VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ triode, ZP about 0.25 V below VDDA
XMA11 VBPC VBPC ZP VDDA sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fold cascode at its current density

* VGK decoupling to VDDA, lvt gate capacitors stay inverted up to VGK 1.2 V (2 pF)
XCVGK1 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCVGK2 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCVGK3 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCVGK4 VDDA VGK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
