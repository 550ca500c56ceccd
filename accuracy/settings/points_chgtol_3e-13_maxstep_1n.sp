One conversion: forced time points at the gate's edges, chgtol 3e-13, reltol 1e-3, KLU, maximum step 1 ns
.option chgtol=3e-13 reltol=1e-3 klu
.param max_step=1n
.include ../conversion.inc
.include ../../benches/time_points.inc
Xpoints_photon time_points at={photon_at}
Xpoints_second time_points at={second_at}
Xpoints_stop time_points at={edge}
