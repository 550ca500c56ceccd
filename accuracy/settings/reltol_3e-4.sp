One conversion: reltol 3e-4, the kit's default charge tolerance, KLU
.option reltol=3e-4 klu
.param max_step=250p
.include ../conversion.inc
