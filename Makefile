# KURAS potentiostat: netlists, main bench, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bias ota_ctrl ota_we ota_rgc range_sel mirror_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists transfer budget test clean

all: transfer

netlists: $(NETLISTS)

# xschem leaves the top .subckt line commented; signoff restores it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o ../build/netlist $*.sch
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

transfer: netlists
	signoff sim signoff/kuras.toml transfer --corner tt
	@cat build/signoff/kuras.sim.transfer/spec/table.md

budget:
	$(PYTHON) -m kuras.budget

test: netlists
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m kuras.budget
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
