# trueprime-txpll build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON := build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
TOOLS := ngspice xschem magic iverilog vvp verilator yosys openroad signoff

.PHONY: all setup netlists rtl ctrl flow layout lock plots test divider-stream crossings clean

all: netlists rtl ctrl layout

# Check the tools and make the Python environment
setup: build/venv/.done
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "missing PDK: $(PDK_ROOT)/sky130A"; exit 1; }
	@test -f $(FLOW_HOME)/Makefile || { echo "missing OpenROAD flow scripts: $(FLOW_HOME)"; exit 1; }

build/venv/.done: requirements.txt pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	build/venv/bin/pip install -q -e .
	touch $@

# Netlist each leaf schematic as a subcircuit
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist $<
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw the ring oscillator's and the pump's layouts with Magic, and extract them for simulation
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := txpll_vco txpll_cp

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "no layout written to $@"; exit 1; }

build/layout/%.spice: layout/%_extract.tcl layout/extract.tcl build/layout/%.gds txpll/extraction.py build/venv/.done
	rm -f $@ build/layout/$*.fingers.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@grep -q '^.subckt $*' build/layout/$*.fingers.spice || \
		{ echo "no extracted subcircuit in build/layout/$*.fingers.spice"; exit 1; }
	$(PYTHON) -m txpll.extraction build/layout/$*.fingers.spice $@

# Lint the modulator and the spread-spectrum profile, and verilate each with its harness
MASH_HARNESS := build/mash/obj/harness
SSC_HARNESS := build/ssc/obj/harness

rtl: $(MASH_HARNESS) $(SSC_HARNESS)

$(MASH_HARNESS): rtl/txpll_mash.sv tests/mash/harness.cpp
	@mkdir -p build/mash
	verilator --lint-only -Wall rtl/txpll_mash.sv
	verilator --cc --exe --build -j 1 --public-flat-rw -O3 \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2" \
		-Mdir build/mash/obj --top-module txpll_mash -o harness $^

# Lint the spread-spectrum profile and verilate it into the modulator with its harness
$(SSC_HARNESS): rtl/txpll_ssc.sv rtl/txpll_mash.sv tests/ssc/txpll_ssc_chain.sv tests/ssc/harness.cpp
	@mkdir -p build/ssc
	verilator --lint-only -Wall rtl/txpll_ssc.sv
	verilator --cc --exe --build -j 1 -O3 \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2" \
		-Mdir build/ssc/obj --top-module txpll_ssc_chain -o harness $^

# Lint and synthesise the controller
CTRL_RTL := $(patsubst %,rtl/txpll_%.sv,sync gray_count regs mash pre_count trim lock_detect monitor ssc seq ctrl)

ctrl: build/ctrl/txpll_ctrl.v

build/ctrl/txpll_ctrl.v: $(CTRL_RTL) scripts/synth_ctrl.sh
	verilator --lint-only -Wall --top-module txpll_ctrl $(CTRL_RTL)
	sh scripts/synth_ctrl.sh build/ctrl

# Take the controller through the stock OpenROAD flow on sky130hd, about 10 CPU-minutes
flow: setup
	$(PYTHON) -m txpll.flow build/flow

# Run the transistor loop at the typical corner and draw its lock transient
lock: setup all
	signoff sim signoff/txpll.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/txpll.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# Run the divider on 1000 modulator cycles at each k and corner, about 21 CPU-minutes a corner
divider-stream: setup all
	@mkdir -p runs
	status=0; signoff sim signoff/txpll.toml divider_stream --corner tt,ss_hot,ff_cold -j 3 \
		--out build/signoff/divider_stream > build/divider_stream.log 2>&1 || status=$$?; \
	{ echo "# Written by make divider-stream on the schematic netlists, exit status $$status"; \
		cat build/divider_stream.log; } > runs/divider_stream.txt; \
	cat runs/divider_stream.txt; exit $$status

# Run each block's shortest bench at the crossings of the specification's ranges, and the duty bench
# with its ten mismatch samples there, about 45 CPU-minutes
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSINGS := signoff sim tests/cases/crossings.toml ring divider blocks supply \
	--corner $(CROSSING_CORNERS) -j 2 --out build/signoff/crossings
CROSSINGS_DUTY := signoff sim tests/cases/crossings.toml duty --samples 10 \
	--corner $(CROSSING_CORNERS) -j 2 --out build/signoff/crossings_duty

crossings: setup all
	@mkdir -p runs
	status=0; $(CROSSINGS) > build/crossings.log 2>&1 || status=$$?; \
		$(CROSSINGS_DUTY) >> build/crossings.log 2>&1 || status=$$?; \
	{ echo "# Written by make crossings, the ring and the pump from their extracted layouts and every other block from its schematic, exit status $$status"; \
		echo "# $(CROSSINGS)"; echo "# $(CROSSINGS_DUTY)"; cat build/crossings.log; } > runs/crossings.txt; \
	cat runs/crossings.txt; exit $$status

plots: lock layout
	$(PYTHON) scripts/plot_tuning.py
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/txpll_vco.gds doc/plots/ring_layout.png
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/txpll_cp.gds doc/plots/pump_layout.png

# Run the tests, then every sign-off configuration whole, and print each bench run's CPU time,
# the host factor from a fixed reference run and the pending list. Four cores at most, because
# eight concurrent ngspice runs here took about 1.4 times the CPU of the same run alone (the loop
# at ff_cold: 882 against 642 CPU-s).
SIGNOFF_CORES := 4

test: setup all
	$(PYTHON) -m pytest -v tests
	@status=0; \
		echo "== sign-off of the drawn ring"; signoff run signoff/txpll_vco.toml -j $(SIGNOFF_CORES) || status=$$?; \
		echo "== sign-off of the drawn pump"; signoff run signoff/txpll_cp.toml -j $(SIGNOFF_CORES) || status=$$?; \
		echo "== sign-off of the whole clock"; signoff run signoff/txpll.toml -j $(SIGNOFF_CORES) || status=$$?; \
		times > build/signoff_times.txt; \
		echo "== CPU time"; $(PYTHON) -m txpll.cpureport build/signoff/txpll_vco build/signoff/txpll_cp build/signoff/txpll \
			--times build/signoff_times.txt --host-folder build/host_reference || status=$$?; \
		echo "== pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
