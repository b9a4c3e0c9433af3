# cicada-lift build
SCH      := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists rtl clean

all: netlists rtl layout

-include rtl/rtl.mk
-include layout/layout.mk

netlists: $(NETLISTS)

# xschem with an empty HOME may exit 1 without a netlist, so its folder is made first
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

clean:
	rm -rf build

.PHONY: test closedloop deps

# Python packages of the measurements
deps: build/deps.stamp
build/deps.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install -q -r requirements.txt
	@touch $@

test: deps netlists rtl layout
	python3 -m pytest -q -rx tests
	$(MAKE) ctrl-test

# main job: closed loop at the typical corner, with its plot
closedloop: deps netlists rtl layout
	signoff sim signoff/cicada_lift.toml closedloop --corner tt
	cp build/signoff/cicada_lift.sim.closedloop/spec/closedloop/tt/closedloop.png build/closedloop_tt.png
	@echo "plot: build/closedloop_tt.png"

# controller through the stock ORFS flow on sky130hd, with the KLayout DRC of its GDS
.PHONY: flow
flow:
	flow/run.sh build/flow finish drc

# Each block's shortest bench once at the crossing corners, outside CI
.PHONY: crossings
crossings: netlists rtl layout
	signoff sim benches/crossings.toml drvreg comparator openloop accuracy -j 2 --samples 2 --schematic \
		--corner ss_high_supply_cold,ff_low_supply_hot,ss_cold_rc_high,ff_hot_rc_low --out build/crossings

# Start levels of the parked bench: the parked drift bench at each corner, outside CI
.PHONY: park-levels
park-levels: deps netlists rtl layout
	signoff sim benches/parked_drift.toml drift --corner tt,ss_cold,ff_hot -j 3 --out build/park_levels
	python3 -m cicada_lift.park_levels benches/parked_drift.toml build/park_levels benches/parked_levels.toml

# Output noise estimate of the datasheet: divider and comparator preamplifier at tt, outside CI
.PHONY: noise
noise: netlists
	cd benches && ngspice -b noise.sp | grep -E '^(divider_preamp_gain|preamp_|vout_noise)'

# Records of the real-number model at each corner, from the fits in model/corners, outside CI
.PHONY: model-loadreg model-ripple
model-loadreg: deps
	python3 -m cicada_lift.model_records loadreg --out build/model

model-ripple: deps
	python3 -m cicada_lift.model_records ripple --out build/model
