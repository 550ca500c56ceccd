* tac: the analog macro, one drawn cell of the core, the reset switch, the comparator and the interval gate
.include core.spice
.include rstmux.spice
.include comp.spice
.include gate.spice

.subckt tac VDDA VDDD VSS IREF VREF VBN VBNC TEST ATEST PHOTON TSTART TMODE CLK ARM HOLD START STOP CMP

Xcore VDDA VSS IREF CHG RUN CAP VBN VBNC core
Xreset VDDA VSS CAP VREF RST TEST VBN ATEST rstmux
Xcomp VDDA VSS CAP VREF VBN CMP RST comp
Xgate VDDD VSS PHOTON TSTART TMODE CLK ARM HOLD CHG RUN RST START STOP gate

.ends tac
