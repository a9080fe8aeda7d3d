# =============================================================================
# Makefile   Caudal netlists, benches, tests and sign-off
# =============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KIT_LIB    := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
CORNER     ?= tt

LEAVES := subring vtoi phase_buffer sampler_load tap_buffer prescaler \
          program_counter swallow_counter pfd charge_pump loop_filter bias ref_buffer
PRESENT  := $(filter $(LEAVES),$(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(PRESENT)))

.PHONY: all netlists layout test unit loop bands spur logic logic-synth crossings signoff cell-bench model-run \
        trim join-mismatch tuning plots clean
.DELETE_ON_ERROR:

all: netlists build/model/vco.osdi

# -----------------------------------------------------------------------------
# Leaf schematics and their netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS) build/header_tt.spice build/model/vco.osdi

build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath build/xschem) $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

build/xschem/subring.spice: xschem/subring_stage.sch xschem/subring_stage.sym

build/xschem:
	mkdir -p $@

# Header for running a cell bench by hand at typical
build/header_tt.spice: | build/xschem
	printf '.lib $(KIT_LIB) tt\n.option wnflag=1\n.temp 27\n.param vdd=1.8\n' > $@

# Headers of the slow and fast sign-off corners, in the kit's continuous form
build/header_ss_hot.spice: benches/crossings.py | build/xschem
	PYTHONPATH=. $(PYTHON) -c 'from benches.crossings import header; print(header("ss", 1.71, 125, "high"), end="")' > $@

build/header_ff_cold.spice: benches/crossings.py | build/xschem
	PYTHONPATH=. $(PYTHON) -c 'from benches.crossings import header; print(header("ff", 1.89, -40, "low"), end="")' > $@

# -----------------------------------------------------------------------------
# Cell benches while designing: make cell-bench CELL=subring CORNER=ss_hot
# -----------------------------------------------------------------------------

RUN_DIR := build/cells/$(CELL)_$(CORNER)

cell-bench: netlists build/header_$(CORNER).spice
	mkdir -p $(RUN_DIR)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(RUN_DIR)/.spiceinit
	sed -e 's#build/header_tt.spice#build/header_$(CORNER).spice#' -e 's#\.\./\.\./#$(CURDIR)/#' benches/cells/$(CELL).spice > $(RUN_DIR)/bench.spice
	cd $(RUN_DIR) && ngspice -b bench.spice > run.log 2>&1; \
	    status=$$?; grep -E '^[a-z_0-9]+ = ' run.log; exit $$status

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Sub-ring layout; Magic runs from the project root
# -----------------------------------------------------------------------------

layout: build/layout/subring.gds

build/layout/subring.gds: layout/subring.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/subring.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	    echo; echo "== signoff/pending =="; cat signoff/pending; exit $$status

test: netlists unit signoff

# The typical transistor loop run with its figures
loop: netlists layout
	signoff sim signoff/caudal.toml loop --corner $(CORNER)

bands: netlists layout
	signoff sim signoff/caudal.toml bands --corner $(CORNER)

spur: netlists layout
	signoff sim signoff/caudal.toml spur --corner $(CORNER)

trim: netlists layout
	signoff sim signoff/caudal.toml trim --corner $(CORNER)

# Join shift over the twenty mismatch samples of the spacing row, at typical
join-mismatch: netlists layout
	signoff sim signoff/caudal.toml join_mismatch --corner tt --samples 20

# -----------------------------------------------------------------------------
# Datasheet plots at typical; LOOP_RUN and MODEL_RUN are bench run folders
# -----------------------------------------------------------------------------

LOOP_RUN  ?= build/signoff/caudal/spec/loop/tt
MODEL_RUN ?= build/signoff/caudal/spec/model/ss_hot

build/tuning/tuning_tt.json: $(NETLISTS) caudal/pll.py tools/tuning.py spice/vco.spice spice/divider.spice spice/caudal_pll.spice
	mkdir -p build/tuning
	PYTHONPATH=. $(PYTHON) tools/tuning.py $@

tuning: build/tuning/tuning_tt.json
	PYTHONPATH=. $(PYTHON) tools/plots.py --tuning $< build/plots

plots: build/tuning/tuning_tt.json
	PYTHONPATH=. $(PYTHON) tools/plots.py --tuning $< --loop $(LOOP_RUN) --model $(MODEL_RUN) build/plots

# Cell benches at ss -40 C, ff 1.71 V 125 C and passives against transistors
crossings: netlists
	PYTHONPATH=. $(PYTHON) benches/crossings.py --jobs 2

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

logic:
	PYTHONPATH=. $(PYTHON) benches/logic.py

logic-synth:
	mkdir -p build/logic
	yosys -p 'read_slang rtl/*.sv --top caudal_logic; synth -top caudal_logic; stat' > build/logic/synth.log

# -----------------------------------------------------------------------------
# Behavioural loop
# -----------------------------------------------------------------------------

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@

model-run: build/model/vco.osdi
	cd build/model && ngspice -b ../../model/loop_model.spice
