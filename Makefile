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

.PHONY: all netlists layout test unit loop bands spur logic logic-synth crossings signoff cell-bench model-run clean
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

# -----------------------------------------------------------------------------
# Cell benches while designing: make cell-bench CELL=subring
# -----------------------------------------------------------------------------

cell-bench: netlists
	mkdir -p build/cells/$(CELL)
	cd build/cells/$(CELL) && ngspice -b $(abspath benches/cells/$(CELL).spice) > run.log 2>&1; \
	    status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; exit $$status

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
