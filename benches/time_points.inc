* Forced time points through the gate's switching and the charge
* A whole-channel run at a loose charge tolerance crosses the gate's edges in steps of
* 100 ps or more, and moved the charge window by up to 0.26 ns. Every PWL corner is a
* breakpoint, so time_points, on a node of its own, makes the step restart small every
* step through the 1.8 ns from 0.1 ns before `at`. Its corners sit 3.7 ps off the round
* times of the other sources: a corner that fell within 1e-21 s of another breakpoint
* stopped the model's channel deck at tt with a time step of 3e-22 s.
.subckt time_points at=0 step=50p
Vpoints points 0 pwl(0 0 {1*step} 0 {2*step} 0 {3*step} 0 {4*step} 0 {5*step} 0 {6*step} 0 {7*step} 0 {8*step} 0 {9*step} 0 {10*step} 0 {11*step} 0 {12*step} 0 {13*step} 0 {14*step} 0 {15*step} 0 {16*step} 0 {17*step} 0 {18*step} 0 {19*step} 0 {20*step} 0 {21*step} 0 {22*step} 0 {23*step} 0 {24*step} 0 {25*step} 0 {26*step} 0 {27*step} 0 {28*step} 0 {29*step} 0 {30*step} 0 {31*step} 0 {32*step} 0 {33*step} 0 {34*step} 0 {35*step} 0 {36*step} 0) td={at-2*step+3.7p}
Rpoints points 0 1meg
.ends time_points

* charge_points covers a conversion from its photon at `at` through 1.7 ns after the
* stopping edge, `interval` later: windows 1.825 ns apart, so that no two corners meet,
* and the ones it does not need moved a second away. A second photon inside the charge
* needs no window of its own, which could meet these. Points through the gate's edges
* alone left a second photon in CHARGE moving the rundown by 0.125 ns at ss_cold against
* 0.004 ns in the reference.
.subckt charge_points at=0 interval=8n
.param count={floor((interval+1.825n)/1.825n)+1}
Xwindow0 time_points at={at+0.0n}
Xwindow1 time_points at={at+1.825n}
Xwindow2 time_points at={count > 2 ? at+3.650n : 1}
Xwindow3 time_points at={count > 3 ? at+5.475n : 1}
Xwindow4 time_points at={count > 4 ? at+7.300n : 1}
Xwindow5 time_points at={count > 5 ? at+9.125n : 1}
.ends charge_points
