# KURAS potentiostat: netlists, main bench, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bias ota_ctrl ota_we ota_rgc range_sel mirror_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists transfer budget test loop-grid clean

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

# The whole loop-gain grid at every corner, outside CI, for the record in doc/records. CI runs only
# the cases listed in each loop deck.
LOOP_GRID_JOBS ?= 2
LOOP_GRID_CORNERS ?= tt,slow,fast
loop-grid: netlists
	-signoff sim signoff/kuras.toml pm_ctrl pm_we pm_rgc --corner $(LOOP_GRID_CORNERS) \
	  --at full_grid=1 -j $(LOOP_GRID_JOBS) --out build/loop_grid
	@mkdir -p doc/records
	$(PYTHON) -m kuras.figures loop-record build/loop_grid "make loop-grid (corners $(LOOP_GRID_CORNERS))" \
	  > doc/records/loop_grid.txt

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
