# Crossings of the specification's ranges
kind = "models"
kit = "sky130"

[models]
no_liberty = "the blocks are analog and have no Liberty view; these benches only show that each block still works where the ranges cross"

# Slow and cold
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

# Fast and hot at low supply
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 125

# Passives against transistors
[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[library]
cells = ["txpll_bias", "txpll_reg", "txpll_pfd", "txpll_cp", "txpll_lf", "txpll_vco",
         "txpll_div23", "txpll_div_last", "txpll_div_reg", "txpll_div16", "txpll_buf"]
schematic = "build/netlist/{cell}.spice"

# The ring and the pump as drawn, from the project's extraction (make layout)
[[cell]]
name = "txpll_vco"
layout = "build/layout/txpll_vco.gds"
parasitics = "c"
extracted = "build/layout/txpll_vco.spice"

[[cell]]
name = "txpll_cp"
layout = "build/layout/txpll_cp.gds"
parasitics = "c"
extracted = "build/layout/txpll_cp.spice"

[[bench]]
name = "ring"
command = "build/venv/bin/python -u -m benches.ring"
cell = "txpll_vco"

# The pairs run clocks the divider from the ring's own top band, so the ring is a cell here
[[bench]]
name = "divider"
command = "build/venv/bin/python -u -m benches.divider --runs pairs,supply"
cell = ["txpll_div23", "txpll_div_last", "txpll_div_reg", "txpll_div16", "txpll_vco"]
minutes = 40

[[bench]]
name = "blocks"
command = "build/venv/bin/python -u -m benches.blocks"
cell = ["txpll_bias", "txpll_reg", "txpll_pfd", "txpll_cp", "txpll_lf", "txpll_vco"]

# Regulator with the ring as load, and the buffer at the serializer's input
[[bench]]
name = "supply"
command = "build/venv/bin/python -u -m benches.supply"
cell = ["txpll_bias", "txpll_reg", "txpll_vco", "txpll_cp", "txpll_lf",
        "txpll_div23", "txpll_div_last", "txpll_div_reg", "txpll_div16"]

[[bench]]
name = "duty"
command = "build/venv/bin/python -u -m benches.duty"
cell = ["txpll_vco", "txpll_buf"]
