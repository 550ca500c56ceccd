One conversion: reference tolerances with KLU
.option reltol=1e-4 klu
.param max_step=250p
.include ../conversion.inc
