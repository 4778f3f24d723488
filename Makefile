PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)

CELLS := lna splitter ppf rf_mixer if_mixer lo_buffer reference
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
LEVELS := spice/ind_q12.spice spice/wire.spice spice/rx_core.spice spice/rx60.spice

.PHONY: all netlist probes layout sim check signoff pending results linearity compare yield curves clean

all: netlist probes layout build/cells/rx_core.spice

netlist: $(NETLISTS)

# xschem needs its user folder, undo in memory when several start at once,
# and cells/ on its path for the lumped inductor symbol
build/cells/%.spice: cells/%.sch cells/ind_q12.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd build/cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/cells -N $*.spice $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; echo "$*: a symbol is missing"; exit 1; }

# drawn core: lvs schematic from the hand-written level and its leaf netlists
build/cells/rx_core.spice: spice/rx_core.spice build/cells/ppf.spice build/cells/rf_mixer.spice
	cat $^ > $@

layout: build/layout/rx_core.gds

build/layout/rx_core.gds: layout/rx_core.py
	KLAYOUT_PATH=$${KLAYOUT_PATH:-$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout} $${PYTHON_EXE:-python3} layout/rx_core.py

probes: build/probes/hbt.json

build/probes/hbt.json: $(NETLISTS) $(LEVELS) measure/netlist.py measure/probes.py
	$(PYTHON) -m measure.probes build/probes $(NETLISTS) $(LEVELS)

# the whole receiver at the typical corner
sim: all
	signoff sim signoff/rx60.toml chain --corner tt

check: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

# results table for the README, from the last sign-off run
results:
	@$(PYTHON) -m measure.report

# outside CI: input-power sweep at tt on transistors, with the compress testbench of the last sign-off run
linearity:
	$(PYTHON) -m model.curves linearity

# outside CI: the model against the chain at the chain row's five seeds, from the last sign-off run
compare:
	$(PYTHON) -m model.curves compare

# outside CI: fraction of dice under 20 dB at tt, estimated from the model's 20 seeds of the last sign-off run
yield:
	$(PYTHON) -m model.yield_fit

# outside CI: the datasheet's curves from the last sign-off run and the linearity sweep
curves:
	$(PYTHON) -m model.curves plots

clean:
	rm -rf build
