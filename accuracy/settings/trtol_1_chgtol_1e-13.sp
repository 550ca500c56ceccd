One conversion: trtol 1, chgtol 1e-13, reltol 1e-3, KLU
.option trtol=1 chgtol=1e-13 reltol=1e-3 klu
.param max_step=250p
.include ../conversion.inc
