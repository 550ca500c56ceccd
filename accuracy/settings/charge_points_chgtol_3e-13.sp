One conversion: forced time points from the photon through the stopping edge's switching, chgtol 3e-13, reltol 1e-3, KLU
.option chgtol=3e-13 reltol=1e-3 klu
.param max_step=250p
.include ../conversion.inc
.include ../../benches/time_points.inc
Xpoints_conversion charge_points at={photon_at} interval={interval}
Xpoints_second time_points at={case == 4 ? second_at : 1}
