One conversion: forced time points at the gate's edges, chgtol 3e-13, reltol 5e-4, KLU
.option chgtol=3e-13 reltol=5e-4 klu
.param max_step=250p
.include ../conversion.inc
.include ../../benches/time_points.inc
Xpoints_photon time_points at={photon_at}
Xpoints_second time_points at={second_at}
Xpoints_stop time_points at={edge}
