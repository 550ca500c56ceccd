* Made-up bins: nfet_01v8 from 0.42 to 4 um wide, pfet_01v8 up to 100 um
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
