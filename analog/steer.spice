* steer: current-steering switch pairs with the CAP and dump cascodes
* The cascodes MPK, MPKD, MNK and MNKD are drawn here rather than in chgsrc and
* runsrc, because the CAP-branch cascodes are gate-switched with their pairs.
.subckt steer VDDA VSS CHG RUN S SN VGK VBNC CAP

* charge pair, pfet_01v8 W 12 L 0.15: 40 mV at 100 uA
XMPS charge_cap_branch charge_to_cap_b S VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ to CAP
XMPSD charge_dump_branch charge_to_dump_b S VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ to dump

* charge cascodes, lvt for VGK headroom at ss_cold
XMPK CAP charge_cascode_gate charge_cap_branch VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ L 0.7 for gain, W for VSD at CAP 1.13 V; its gate charge is the VGK kick
XMPKD dump VGK charge_dump_branch VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matches MPK so charge_dump_branch sits at charge_cap_branch's on-level
XMNDL dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ dump load near mid-swing, so MPKD sees MPK's VSD

* MPK gate: held at VDDA while idle, on VGK while charging
XMPGU charge_cascode_gate charge_pull_up_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ turns MPK off within 0.5 ns at ss_cold
XMNGT charge_cascode_gate charge_on VGK VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ moves MPK's gate within 0.1 ns
XMPGT charge_cascode_gate charge_on_b VGK VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pMOS half, lvt so that it still conducts with VGK near 0.9 V at ff_hot
XMPCL charge_cap_branch charge_on_late charge_dump_branch VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ idle clamp, also carries S while MPK's gate moves

* rundown pair, nfet_01v8 W 1 L 0.15: 2 mV at 3.125 uA
XMNS rundown_cap_branch rundown_to_cap SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ to CAP
XMNSD rundown_dump_branch rundown_to_dump SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ to dump

* rundown cascodes
XMNK CAP rundown_cascode_gate rundown_cap_branch VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ gm/ID 17, 0.1 V at CAP 0.45 V
XMNKD VDDA VBNC rundown_dump_branch VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches MNK so rundown_dump_branch sits at rundown_cap_branch's on-level

* MNK gate: held at VSS while idle, on VBNC during the rundown
XMNGD rundown_cascode_gate rundown_pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ pull-down of a 2 um gate, small to load rundown_pull_down lightly
XMNGN rundown_cascode_gate rundown_on VBNC VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, VBNC near 1 V leaves a standard nMOS little overdrive
XMPGN rundown_cascode_gate rundown_on_b VBNC VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pMOS half, covers VBNC up to 1.03 V at ss_hot
XMNCL rundown_cap_branch rundown_on_late_b rundown_dump_branch VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ idle clamp, rundown_cap_branch to rundown_dump_branch

* charge drivers: cross-coupled NOR pair, make before break
* MPK's gate is released as soon as CHG rises and is held until MPS is off,
* and the clamp opens last, so S always sees a path while MPK's gate moves.
XICHG CHG VSS VSS VDDA VDDA charge_b sky130_fd_sc_hd__inv_1
XNGPC CHG charge_to_dump_b VSS VSS VDDA VDDA charge_to_cap_b sky130_fd_sc_hd__nor2_1
XNGPD charge_b charge_to_cap_b VSS VSS VDDA VDDA charge_to_dump_b sky130_fd_sc_hd__nor2_1
XNEN charge_b charge_to_cap_b VSS VSS VDDA VDDA charge_on sky130_fd_sc_hd__nand2_1
XIP1 charge_on VSS VSS VDDA VDDA charge_on_b sky130_fd_sc_hd__inv_1
XIP2 charge_on_b VSS VSS VDDA VDDA charge_on_late sky130_fd_sc_hd__inv_1
XNPU charge_b charge_on_b VSS VSS VDDA VDDA charge_pull_up_b sky130_fd_sc_hd__nand2_1

* rundown drivers: cross-coupled NAND pair, make before break
* MNK's gate follows the pair (pull-down off, then TG on) and the clamp opens last.
XIRUN RUN VSS VSS VDDA VDDA run_b sky130_fd_sc_hd__inv_1
XNHNC run_b rundown_to_dump VSS VSS VDDA VDDA rundown_to_cap sky130_fd_sc_hd__nand2_1
XNHND RUN rundown_to_cap VSS VSS VDDA VDDA rundown_to_dump sky130_fd_sc_hd__nand2_1
XIN1 rundown_to_dump VSS VSS VDDA VDDA rundown_on sky130_fd_sc_hd__inv_1
XIN2 rundown_on VSS VSS VDDA VDDA rundown_on_b sky130_fd_sc_hd__inv_1
XIN3 rundown_on_b VSS VSS VDDA VDDA rundown_on_late sky130_fd_sc_hd__inv_1
XIN4 rundown_on_late VSS VSS VDDA VDDA rundown_on_late_b sky130_fd_sc_hd__inv_1
XNPD rundown_to_cap rundown_on_late VSS VSS VDDA VDDA rundown_pull_down sky130_fd_sc_hd__nor2_1
.ends
