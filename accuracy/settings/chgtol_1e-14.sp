One conversion: chgtol 1e-14, reltol 1e-3, KLU
.option chgtol=1e-14 reltol=1e-3 klu
.param max_step=250p
.include ../conversion.inc
