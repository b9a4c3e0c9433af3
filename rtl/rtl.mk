# controller RTL, its Icarus testbench and the image that d_cosim loads
IVERILOG := iverilog -g2012 -Wall

.PHONY: rtl ctrl-test

rtl: build/ctrl.vvp

build/ctrl.vvp: rtl/cicada_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -o $@ $<

build/tb_cicada_ctrl.vvp: rtl/cicada_ctrl.sv benches/ctrl/tb_cicada_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -o $@ $^

ctrl-test: build/tb_cicada_ctrl.vvp
	vvp -n $<

# the controller on our own gates, for the ctrl_gates bench
GATE_CELLS := $(foreach cell,inv nand2 nor2 dffr,build/xschem/$(cell).spice)

rtl: build/ctrl_gates.spice

build/ctrl_gates.spice: rtl/cicada_ctrl.sv rtl/gates.lib rtl/ctrl_gates.ys cicada_lift/gates.py $(GATE_CELLS)
	@mkdir -p build
	yosys -q -l build/ctrl_gates.log rtl/ctrl_gates.ys
	python3 -m cicada_lift.gates build/ctrl_gates.json $@

# the logic bench around the real-number model, outside the sign-off
.PHONY: logic-test
logic-test: rtl
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic python3 -m cicada_lift.logic
