One conversion: reference, reltol 1e-4 and the kit's default charge tolerance
.option reltol=1e-4
.param max_step=250p
.include ../conversion.inc
