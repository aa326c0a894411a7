CELLS := calb_bias calb_fbc calb_divider calb_osc_core calb_steer calb_zcd calb_clc calb_driver calb_power
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/calb.toml
CORNER ?= tt

# benches with no row of their own, printed on every run
REVIEW_BENCHES := starved empty zcd clc

.PHONY: all netlists layout main bench signoff review unit test lock clean regulation-30mv crossed convergence model model-tb
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS) build/step_guard.osdi

# the step guard of the converter benches, loaded by signoff through [spice] osdi
build/step_guard.osdi: benches/step_guard.va
	@mkdir -p build
	openvaf $< -o $@ > build/step_guard.log 2>&1 || { cat build/step_guard.log; exit 1; }

# xschem exits 0 on a failed netlist, so the .subckt line is checked
build/%.spice: xschem/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build $*.sch > ../build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; cat build/$*.xschem.log; exit 1; }

# the oscillator core's layout from Magic's device generators; magic exits 0 on a script error, so the GDS is checked
layout: build/layout/calb_osc_core.gds

build/layout/calb_osc_core.gds: layout/calb_osc_core.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/calb_osc_core.tcl > build/layout.log 2>&1
	@test -s $@ || { echo "no layout of calb_osc_core"; tail -20 build/layout.log; exit 1; }

# the converter at 100 mV and 50 uA, printing valley and efficiency
main: netlists layout
	signoff sim $(CONFIG) efficiency_100mv --corner $(CORNER)

# the model with its parameters from the block decks, against the transistor efficiency at 100 mV and 50 uA
model: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# the model's own testbench with its default parameters, the architecture's budgets
model-tb:
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-ZERODLY -Wno-PINCONNECTEMPTY --top-module calb_model_tb \
	  --Mdir build/model -o calb_model_tb model/calb_model.sv model/calb_model_tb.sv
	build/model/calb_model_tb

# one bench at one corner while designing: make bench BENCH=idle CORNER=tt
bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the 30 mV stretch run, too long for CI
regulation-30mv: netlists layout
	signoff sim benches/long.toml regulation_30mv --corner tt

# block benches once at the crossings of the ranges, outside CI; corners run one after another within a bench
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_passives_low ff_passives_high ff_cold_low
CROSSED_BENCHES := fbc zcd clc switches driver oscillator steer idle current_limit

crossed: netlists layout
	@echo $(CROSSED_BENCHES) | tr ' ' '\n' | xargs -P 4 -I BENCH sh -c \
	  'for corner in $(CROSSED_CORNERS); do signoff sim benches/crossed.toml BENCH --corner $$corner; done > build/crossed-BENCH.log 2>&1'
	@grep -h -E "^[a-z_]+ [a-z_]+: |^row " build/crossed-*.log

# the convergence run of the README: the main efficiency bench with its step control tightened twofold
convergence: netlists layout
	signoff sim $(CONFIG) efficiency_100mv --corner tt --out build/convergence-base
	signoff sim $(CONFIG) efficiency_100mv --corner tt --at reltol=5e-4 --at chgtol=2.5e-13 --at offclock=2e8 --at onclock=2e7 \
	  --at guard_decision=5e-10 --at guard_latch=5e-11 --at guard_start=1e-9 --out build/convergence-tight

review: $(REVIEW_BENCHES:%=review-%)

review-%: netlists layout
	signoff sim $(CONFIG) $* --corner tt

signoff: netlists layout
	signoff run $(CONFIG)
	signoff run signoff/calb_osc_core.toml

lock:
	signoff lock

# measurement code of the benches
unit:
	python3 -B -m unittest discover -s tests

# the review benches run beside the sign-off, which takes the rest of the cores
test: netlists unit
	$(MAKE) -j 5 review signoff
	@echo "open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
