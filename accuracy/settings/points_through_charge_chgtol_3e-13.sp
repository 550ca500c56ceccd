One conversion: forced time points from the photon through the stopping edge's switching, chgtol 3e-13, reltol 1e-3, KLU
.option chgtol=3e-13 reltol=1e-3 klu
.param max_step=250p
.include ../conversion.inc
.include ../../benches/time_points.inc
Xpoints_photon time_points at={photon_at}
Xpoints_charge1 time_points at={photon_at+1.8n}
Xpoints_charge2 time_points at={photon_at+3.6n}
Xpoints_charge3 time_points at={photon_at+5.4n}
Xpoints_charge4 time_points at={photon_at+7.2n}
Xpoints_second time_points at={second_at}
Xpoints_stop time_points at={edge}
