# Charge pump extraction for simulation
set cell txpll_cp
source layout/extract.tcl
