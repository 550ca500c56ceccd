* steer: current-steering switch pairs with the CAP and dump cascodes
* The cascodes MPK, MPKD, MNK and MNKD are drawn here rather than in chgsrc and
* runsrc, because the CAP-branch cascodes are gate-switched with their pairs.
.subckt steer VDDA VSS CHG RUN S SN VGK VBNC CAP

* charge pair, pfet_01v8 W 12 L 0.15: 40 mV at 100 uA
XMPS XC GPC S VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ to CAP
XMPSD XD GPD S VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ to dump

* charge cascodes, lvt for VGK headroom at ss_cold
XMPK CAP GK XC VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ L 0.7 for gain, W for VSD at CAP 1.13 V; its gate charge is the VGK kick
XMPKD DUMP VGK XD VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matches MPK so XD sits at XC's on-level
XMNDL DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ dump load near mid-swing, so MPKD sees MPK's VSD

* MPK gate: held at VDDA while idle, on VGK while charging
XMPGU GK PU VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ turns MPK off within 0.5 ns at ss_cold
XMNGT GK ONP VGK VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ moves MPK's gate within 0.1 ns
XMPGT GK ONPB VGK VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pMOS half, lvt so that it still conducts with VGK near 0.9 V at ff_hot
XMPCL XC ONP2 XD VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ idle clamp, also carries S while MPK's gate moves

* rundown pair, nfet_01v8 W 1 L 0.15: 2 mV at 3.125 uA
XMNS YC HNC SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ to CAP
XMNSD YD HND SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ to dump

* rundown cascodes
XMNK CAP GN YC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ gm/ID 17, 0.1 V at CAP 0.45 V
XMNKD VDDA VBNC YD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches MNK so YD sits at YC's on-level

* MNK gate: held at VSS while idle, on VBNC during the rundown
XMNGD GN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ pull-down of a 2 um gate, small to load PD lightly
XMNGN GN ONN VBNC VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, VBNC near 1 V leaves a standard nMOS little overdrive
XMPGN GN ONNB VBNC VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pMOS half, covers VBNC up to 1.03 V at ss_hot
XMNCL YC ONNB2 YD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ idle clamp, YC to YD

* charge drivers: cross-coupled NOR pair, make before break
* MPK's gate is released as soon as CHG rises and is held until MPS is off,
* and the clamp opens last, so S always sees a path while MPK's gate moves.
XICHG CHG VSS VSS VDDA VDDA CHGB sky130_fd_sc_hd__inv_1
XNGPC CHG GPD VSS VSS VDDA VDDA GPC sky130_fd_sc_hd__nor2_1
XNGPD CHGB GPC VSS VSS VDDA VDDA GPD sky130_fd_sc_hd__nor2_1
XNEN CHGB GPC VSS VSS VDDA VDDA ONP sky130_fd_sc_hd__nand2_1
XIP1 ONP VSS VSS VDDA VDDA ONPB sky130_fd_sc_hd__inv_1
XIP2 ONPB VSS VSS VDDA VDDA ONP2 sky130_fd_sc_hd__inv_1
XNPU CHGB ONPB VSS VSS VDDA VDDA PU sky130_fd_sc_hd__nand2_1

* rundown drivers: cross-coupled NAND pair, make before break
* MNK's gate follows the pair (pull-down off, then TG on) and the clamp opens last.
XIRUN RUN VSS VSS VDDA VDDA RUNB sky130_fd_sc_hd__inv_1
XNHNC RUNB HND VSS VSS VDDA VDDA HNC sky130_fd_sc_hd__nand2_1
XNHND RUN HNC VSS VSS VDDA VDDA HND sky130_fd_sc_hd__nand2_1
XIN1 HND VSS VSS VDDA VDDA ONN sky130_fd_sc_hd__inv_1
XIN2 ONN VSS VSS VDDA VDDA ONNB sky130_fd_sc_hd__inv_1
XIN3 ONNB VSS VSS VDDA VDDA ONN2 sky130_fd_sc_hd__inv_1
XIN4 ONN2 VSS VSS VDDA VDDA ONNB2 sky130_fd_sc_hd__inv_1
XNPD HNC ONN2 VSS VSS VDDA VDDA PD sky130_fd_sc_hd__nor2_1
.ends
