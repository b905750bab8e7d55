# potter-tdc build and measurement targets

CORNER ?= tt_1v80_27
CONFIG := signoff/potter_tdc.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(LEAVES)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl transfer testmode column near-tick steady-tick convergence crossed core flow model model-sweep unit signoff test clean

all: netlists rtl core

netlists: $(NETLISTS)

rtl: build/rtl/tdc_ctrl.vvp

# xschem needs a writable ~/.xschem, or parallel runs can exit without a netlist
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

include mk/ctrl.mk

# Measurements at one corner: the column bench's test mode, or its test mode and sweep
testmode: all
	signoff sim $(CONFIG) column --corner $(CORNER) -D column_corners=$(CORNER) -D parts=testmode

transfer: all
	signoff sim $(CONFIG) column --corner $(CORNER) -D column_corners=$(CORNER) -D "parts=testmode sweep"

# all three parts of the column bench: test mode, sweep and span
column: all
	signoff sim $(CONFIG) column --corner $(CORNER) -D column_corners=$(CORNER)

# conversions with STOP 20 to 0.5 ps before a ring tick; JOBS=0 runs one a core, as memory allows
JOBS ?= 0
near-tick: all
	signoff sim $(CONFIG) near_tick --corner $(CORNER) -D near_tick_corners=$(CORNER) -D near_tick_jobs=$(JOBS)

# conversions 10 to 15 ps apart across a boundary once the ring runs steadily, with the test mode of its pair
steady-tick: all
	signoff sim $(CONFIG) steady_tick --corner $(CORNER) -D steady_tick_corners=$(CORNER) -D steady_tick_jobs=$(JOBS)

# solver settings of the timing benches against a tight reference, at typical and fast
convergence: all
	signoff sim benches/convergence.toml convergence --corner tt_1v80_27,ff_1v98_m40

# each block's shortest bench at the corners that the locked ones leave out; the residue block's
# is the model's block runs, with no transistor point
CROSSED := ff_1v62_125,ss_1v98_m40,ss_1v62_m40_rclow,ff_1v98_m40_rchigh,sf_1v62_m40,fs_1v62_m40
crossed: all
	@for bench in comparator sampler bias_startup ring_vernier ta_gain ta_wide ta_late; do \
	  signoff sim benches/crossed.toml $$bench --corner $(CROSSED) || exit 1; \
	done
	signoff sim benches/crossed.toml model --corner $(CROSSED) -D model_corners=$(CROSSED) -D model_points=0

# the drawn time-amplifier core
core: build/layout/tdc_ta_core.gds

build/layout/tdc_ta_core.gds: layout/tdc_ta_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no layout; see build/layout/magic.log"; exit 1; }

# the controller through the kit's OpenROAD flow, with slack at the slow and fast corners
flow:
	tclsh benches/flow.tcl

# block runs at one corner, then the model's full-range transfer and INL
model-sweep: all
	signoff sim $(CONFIG) model_sweep --corner $(CORNER) -D model_corners=$(CORNER)

# block runs at one corner, the model's points of the typical sweep, and as many on transistors
POINTS ?= 20
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) -D model_corners=$(CORNER) -D model_points=$(POINTS)

# the project's tests: unit tests, then sign-off of every configuration (its logic bench runs the controller self-check)
unit: build/rtl/ctrl_tb.vvp build/model/sweep_tb.vvp
	tclsh tests/run.tcl

# At most four simulations at once: with every core busy, a run here costs about 35% more CPU
# than with four, and CI's budget is counted in CPU time.
SIGNOFF_JOBS := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

test: all unit signoff

clean:
	rm -rf build
