# KURAS potentiostat: netlists, main bench, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bias ota_ctrl ota_we ota_rgc range_sel mirror_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists transfer budget test clean offset-ctrl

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

# control amplifier offset, 30 samples at each corner (outside CI)
OFFSET_CORNERS := tt,3.3,27 ss,3.0,0 ff,3.6,70

offset-ctrl: build/netlist/ota_ctrl.spice
	@for corner in $(OFFSET_CORNERS); do \
	  set -- $$(echo $$corner | tr , ' '); \
	  dir=build/offset/$$1; mkdir -p $$dir; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	  sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' build/netlist/ota_ctrl.spice > $$dir/ota_ctrl.spice; \
	  { echo "* offset at $$1"; echo ".lib cornerMOShv.lib mos_$$1_mismatch"; \
	    echo ".lib cornerRES.lib res_typ"; echo ".lib cornerCAP.lib cap_typ"; \
	    echo ".temp $$3"; echo ".param vdd=$$2"; echo ".option method=gear reltol=1e-4 rshunt=1e13"; \
	    tail -n +2 benches/offset_ctrl.sp; } > $$dir/run.sp; \
	  (cd $$dir && PDK=ihp-sg13g2 ngspice -b run.sp 2>&1 | grep "^offset" | sed "s/^/$$1 /"); \
	done
