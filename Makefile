# davtrng build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/davtrng.toml
CELLS := bias noise_amp chargepump comparator ring tspc_div2
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist layout cosim run test pytest logic signoff drift seeds clean

all: run

# Netlist every leaf cell as a subcircuit
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# Draw the noise amplifier core, every time, because it takes a second
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/noise_amp.tcl </dev/null > build/layout/noise_amp.log 2>&1 \
	  || { tail -20 build/layout/noise_amp.log; exit 1; }
	@grep 'noise_amp:' build/layout/noise_amp.log

# Compile the logic for co-simulation
LOGIC_SOURCES := rtl/davtrng_ctrl.sv rtl/davtrng_health.sv rtl/davtrng_xor.sv rtl/davtrng_logic.sv

cosim: build/logic/davtrng_logic.vvp

build/logic/davtrng_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -s davtrng_logic -o $@ $(LOGIC_SOURCES)

# Run the whole circuit at tt and print the strobed bits
run: netlist cosim
	signoff sim $(CONFIG) top --corner tt --at code=0 --samples 0
	@echo "bits strobed at tt: $$(cat build/signoff/davtrng.sim.top/spec/top/tt_code_0.0/bits.txt)"

# Measurement tests, logic bench, then the whole sign-off of both configurations
test: netlist layout cosim pytest logic signoff

signoff:
	signoff run signoff/noise_amp.toml
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

pytest:
	$(PYTHON) -m pytest -q tests

# Run the control logic testbench in Icarus
logic:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/davtrng_ctrl_tb.vvp $(LOGIC_SOURCES) rtl/tb/davtrng_ctrl_tb.sv
	vvp -n build/logic/davtrng_ctrl_tb.vvp

# Calibrate the model at one end of the temperature and supply range and move
# it to the other, at the tt, ss and ff corners (recorded, not in CI)
drift: netlist layout cosim
	signoff sim runs/drift.toml model --samples 0

# Run the model at ss_hot, where its raw bits once failed three SP 800-22
# tests, at ten further noise seeds (recorded, not in CI)
SEEDS_CORNER ?= ss_hot
seeds: netlist layout cosim
	signoff sim runs/seeds.toml model --corner $(SEEDS_CORNER) --samples 0

clean:
	rm -rf build
