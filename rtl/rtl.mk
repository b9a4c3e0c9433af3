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
