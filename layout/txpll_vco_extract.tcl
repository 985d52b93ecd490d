# Ring oscillator extraction for simulation
set cell txpll_vco
source layout/extract.tcl
