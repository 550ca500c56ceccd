* Made-up kit models: nfet_01v8 and pfet_01v8 take mult, special_nfet_01v8 does not
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w} ad={ad} as={as} pd={pd} ps={ps}
.model nshort_model.0 nmos
* bin of narrow devices
+ lmin = 1.5e-07 lmax = 2e-05 wmin = 4.2e-07 wmax = 1e-06
.model nshort_model.1 nmos
+ lmin = 1.5e-07 lmax = 2e-05 wmin = 1e-06 wmax = 4e-06
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l=1 w=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b pshort_model l={l} w={w} ad={ad} as={as} pd={pd} ps={ps}
.model pshort_model.0 pmos
+ lmin = 1.5e-07 lmax = 2e-05 wmin = 4.2e-07 wmax = 1e-04
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__special_nfet_01v8 d g s b
.param l=1 w=1 ad=0 as=0 pd=0 ps=0 mult=1
msky130_fd_pr__special_nfet_01v8 d g s b sshort_model l={l} w={w} ad={ad} as={as} pd={pd} ps={ps}
.model sshort_model.0 nmos
+ lmin = 1.5e-07 lmax = 2e-05 wmin = 3.6e-07 wmax = 1e-04
.ends sky130_fd_pr__special_nfet_01v8
