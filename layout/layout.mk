# Magic layout of the pump and its netlist for LVS
PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PUMP_NETLISTS := $(addprefix build/xschem/,macrodiode.spice driver.spice dickson.spice stack.spice) spice/slice.spice spice/pump.spice

.PHONY: layout layout-plot

layout: build/pump.spice
	$(MAGIC) layout/pump.tcl </dev/null
	$(MAGIC) layout/extract.tcl </dev/null
	python3 layout/extracted.py build/layout/pump.magic.spice build/pump.spice build/layout/pump.extracted.spice

# one file with every subcircuit of the pump once; xschem repeats the macro-diode in each netlist that uses it
build/pump.spice: $(PUMP_NETLISTS)
	@mkdir -p build
	awk 'tolower($$1) == ".include" { next } \
	     tolower($$1) == ".subckt" { skip = seen[$$2]++ } \
	     !skip { print } \
	     tolower($$1) == ".ends" { skip = 0 }' $(PUMP_NETLISTS) > $@

# picture for the docs, committed
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pump.gds doc/plots/pump_layout.png
