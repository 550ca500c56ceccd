* rstmux: reset switch to VREF, native test follower and ATEST transmission gate

.subckt rstmux VDDA VSS CAP VREF RST TEST VBN ATEST

* reset switch
XMSW CAP RST VREF VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ about 150 ohm at tt, below the VREF source's own 200 ohm

* follower, biased only in test mode
XMF VDDA CAP fol VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ native, VGS near 0.1 V lets it follow CAP down to 0.45 V
XMFS fol TEST fsink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sink off while TEST is low, with MFB1 and MFB2 in triode at 0 V drain, so each TEST edge kicks VBN through their gate-drain charge
XMFB1 fsink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ rundown unit copy
XMFB2 fsink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ rundown unit copy, 6.25 uA in all

* ATEST transmission gate
XMTN fol TEST ATEST VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ ATEST switch, its drop stays inside the 0.33 mV follower error of the reset bench
XMTP fol test_b ATEST VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low vt, the standard pMOS is off near 0.9 V at ss_cold
XMIP test_b TEST VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ TEST inverter, static, minimum size
XMIN test_b TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends rstmux
