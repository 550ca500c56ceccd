* Made-up kit models for tests/test_lean_netlist.py

.lib tt
.include lean_bins.spice
.endl tt
