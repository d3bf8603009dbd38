# KURAS potentiostat: netlists, main bench, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := bias ota_ctrl ota_we ota_rgc range_sel mirror_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GDS := build/gds/mirror_array.gds
MERGED := build/merged/mirror_array.spice

NODESETS := build/nodeset/pstat.inc

# the controller's RTL for the mixed-signal bench (rule below)
MIXED_VVP := build/mixed/kuras_mixed.vvp
BLANKING := rtl/kuras_ctrl_blanking.svh tb/kuras_ctrl_settle.svh

.PHONY: all netlists layout extract gds picture nodesets transfer budget budget-records offset-ctrl loop-grid crossings settle-all startup-record noise-record plots test clean

all: transfer

netlists: $(NETLISTS)

# xschem leaves the top .subckt line commented; signoff restores it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o ../build/netlist $*.sch
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

# The merged extraction is made in the same step as the GDS, so it can never outlive a change of
# the drawing, and `make gds` (the drawing alone, for the layout fault) removes it. The kit
# writes its PCell modules under fixed names in TMPDIR.
DRAW = TMPDIR=$(CURDIR)/build/tmp/layout KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd output=$(GDS) -r layout/mirror_array.py

layout extract: $(MERGED)

$(MERGED): layout/mirror_array.py kuras/merge.py build/netlist/mirror_array.spice
	@mkdir -p build/gds build/merged build/tmp/layout
	rm -f $(GDS) $@
	$(DRAW)
	signoff extract signoff/mirror.toml mirror_array
	$(PYTHON) -m kuras.merge build/extracted/mirror_array.spice $@

gds: build/netlist/mirror_array.spice
	@mkdir -p build/gds build/tmp/layout
	rm -f $(GDS) $(MERGED)
	$(DRAW)

picture: $(MERGED)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$(GDS) -rd png=doc/mirror_array.png -r layout/picture.py

# Nodesets for the benches: a cold op of each range at each corner of the limits file from
# benches/nodeset.sp, checked as every bench checks its own, and written as a first guess for
# Newton (see kuras/nodesets.py)
nodesets: $(NODESETS)

$(NODESETS): $(NETLISTS) $(MERGED) spice/kuras_pstat.sp benches/nodeset.sp benches/fixture.sp \
    benches/supplies.sp benches/op_check.sp kuras/nodesets.py signoff/kuras.limits.toml
	$(PYTHON) -m kuras.nodesets build/nodeset

transfer: netlists layout nodesets
	signoff sim signoff/kuras.toml transfer --corner tt
	@cat build/signoff/kuras.sim.transfer/spec/table.md

# Corner crossings, outside CI (Corner crossings page): the transfer, loop and settle benches with
# one setting of a corner moved to its other end, the supply ends at tt, and the passives of the
# opposite corner (crossings/passives.toml). The range-select bench, whose rows fix VDD at 3.6 V
# and VDDD at 1.08 V, and the supply current join at the temperature and passive crossings.
# CROSSING_JOBS runs side by side.
CROSSING_JOBS ?= 8
CROSSING_BENCHES := transfer pm_we pm_ctrl pm_rgc settle
crossings: netlists layout nodesets
	-signoff sim signoff/kuras.toml $(CROSSING_BENCHES) rsel iq --corner slow --at temp=70 -j $(CROSSING_JOBS) --out build/crossings/ss_3v0_70c
	-signoff sim signoff/kuras.toml $(CROSSING_BENCHES) --corner fast --at vdd=3.0 -j $(CROSSING_JOBS) --out build/crossings/ff_3v0_70c
	-signoff sim signoff/kuras.toml $(CROSSING_BENCHES) rsel iq --corner fast --at temp=0 -j $(CROSSING_JOBS) --out build/crossings/ff_3v6_0c
	-signoff sim signoff/kuras.toml $(CROSSING_BENCHES) --corner tt --at vdd=3.0,3.6 -j $(CROSSING_JOBS) --out build/crossings/tt_supply
	-signoff sim crossings/passives.toml $(CROSSING_BENCHES) rsel iq --corner slow_passives_bcs,fast_passives_wcs -j $(CROSSING_JOBS) --out build/crossings/passives

# The whole loop-gain grid at every corner, outside CI, for the record in doc/records. CI runs only
# the cases listed in each loop deck.
LOOP_GRID_JOBS ?= 2
LOOP_GRID_CORNERS ?= tt,slow,fast
loop-grid: netlists layout nodesets
	-signoff sim signoff/kuras.toml pm_ctrl pm_we pm_rgc --corner $(LOOP_GRID_CORNERS) \
	  --at full_grid=1 -j $(LOOP_GRID_JOBS) --out build/loop_grid
	@mkdir -p doc/records
	$(PYTHON) -m kuras.figures loop-record build/loop_grid "make loop-grid (corners $(LOOP_GRID_CORNERS))" \
	  > doc/records/loop_grid.txt

# The six neighbouring range changes at every corner, outside CI, for the blanking counts of the
# controller (doc/controller.rst). The record keeps a change that did not settle as unmeasured.
SETTLE_JOBS ?= 4
SETTLE_CORNERS ?= tt,slow,fast
settle-all: netlists layout nodesets
	-signoff sim records/settle_all.toml settle_all --corner $(SETTLE_CORNERS) \
	  --at change=1,2,3,4,5,6 -j $(SETTLE_JOBS) --out build/settle_all
	@mkdir -p doc/records
	$(PYTHON) -m kuras.figures settle-record build/settle_all "make settle-all (corners $(SETTLE_CORNERS))" \
	  > doc/records/settle_all.csv

# Power-up of x1 and x1000 at every corner with Cdl 100 pF (the startup bench) and 1 nF
# (startup_cdl), outside CI, for the controller's start-up counts
startup-record: netlists layout nodesets
	-signoff sim records/startup.toml startup startup_cdl --corner $(SETTLE_CORNERS) \
	  --at only=1,1000 -j $(SETTLE_JOBS) --out build/startup_record
	@mkdir -p doc/records
	$(PYTHON) -m kuras.figures startup-record build/startup_record \
	  "make startup-record (corners $(SETTLE_CORNERS))" > doc/records/startup.csv

# Datasheet plots, outside CI: the worst loop gains and the x100 to x1000 change from fresh runs,
# the model's records, and the Monte Carlo points of the last `make test` (its values.csv)
PLOT_TABLE ?= build/signoff/kuras/spec/values.csv
plots: netlists layout nodesets
	-signoff sim signoff/kuras.toml pm_ctrl pm_we pm_rgc settle --corner tt,slow,fast \
	  -j $(SETTLE_JOBS) --out build/plots
	$(PYTHON) -m kuras.plots build/plots $(PLOT_TABLE) doc/records doc

# The noise bench at every corner with each device's contribution, outside CI, grouped by block
# and device into doc/records (kuras/noise.py), and the model's split of the same figure at tt
NOISE_CORNERS ?= tt,slow,fast
noise-record: netlists layout nodesets
	signoff sim signoff/kuras.toml noise --corner $(NOISE_CORNERS) -j 3 --out build/noise_record
	@mkdir -p doc/records
	$(PYTHON) -m kuras.noise record build/noise_record "make noise-record (corners $(NOISE_CORNERS))" \
	  > doc/records/noise_contrib.csv

budget:
	$(PYTHON) -m kuras.budget

# 100 samples of the mirror alone at tt on the schematic, x100 and x1000 at 10 % of full scale
budget-records: netlists
	signoff sim signoff/mirror.toml mirror --corner tt --schematic --samples 100 -j 2 --out build/records/mc_x1000
	signoff sim signoff/mirror.toml mirror --corner tt --schematic --samples 100 -j 2 --at ratio=100 --out build/records/mc_x100
	$(PYTHON) -m kuras.budget --record doc/records/mirror_mc_tt.csv \
	  e_x100_10_pct=build/records/mc_x100/spec e_x1000_10_pct=build/records/mc_x1000/spec

# The configurations run one after the other. Side by side, a CI run took 1729 s and 201
# CPU-minutes, where the macro's configuration alone had taken 1249 s and 127 CPU-minutes: each
# slowed the other, and the wall time gained nothing.
test: netlists layout nodesets $(MIXED_VVP)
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

# Autoranging controller through the stock flow (ORFS) into build/flow, and its layout picture
CTRL_GDS := build/flow/results/ihp-sg13g2/kuras_ctrl/base/6_final.gds

.PHONY: ctrl-flow ctrl-picture

ctrl-flow:
	flow/run.sh

$(CTRL_GDS): rtl/kuras_ctrl.sv $(wildcard rtl/*.svh) $(filter-out flow/picture.py,$(wildcard flow/*))
	flow/run.sh

ctrl-picture: $(CTRL_GDS)
	klayout -zz -rd gds=$(CTRL_GDS) -rd png=doc/ctrl_layout.png -r flow/picture.py

# Autoranging controller: blanking counts from the records of make settle-all and make
# startup-record, and the Icarus testbench
SETTLE_RECORD ?= doc/records/settle_all.csv
STARTUP_RECORD ?= doc/records/startup.csv
CTRL_SIM ?= build/ctrl_sim

.PHONY: blanking ctrl-sim

blanking: $(BLANKING)

$(BLANKING) &: kuras/blanking.py $(SETTLE_RECORD) $(STARTUP_RECORD)
	$(PYTHON) -m kuras.blanking $(SETTLE_RECORD) $(STARTUP_RECORD) $(BLANKING)

# The testbench comes first, so that its timescale also holds for the RTL, which has none.
# vvp exits 0 after $$finish, so the log must also hold both figures
ctrl-sim: $(BLANKING)
	@mkdir -p $(CTRL_SIM)
	iverilog -g2012 -Wall -I rtl -I tb -s kuras_ctrl_tb -o $(CTRL_SIM)/kuras_ctrl_tb.vvp tb/kuras_ctrl_tb.sv rtl/kuras_ctrl.sv
	@vvp -n $(CTRL_SIM)/kuras_ctrl_tb.vvp > $(CTRL_SIM)/ctrl_sim.log 2>&1; status=$$?; \
	  cat $(CTRL_SIM)/ctrl_sim.log; \
	  test $$status -eq 0 || { echo "vvp exited with $$status"; exit 1; }; \
	  grep -q '^failures = ' $(CTRL_SIM)/ctrl_sim.log && grep -q '^unknown_outputs = ' $(CTRL_SIM)/ctrl_sim.log \
	    || { echo "the testbench did not finish"; exit 1; }

# The controller for the mixed-signal bench, loaded by ngspice through d_cosim. The bench's wrapper
# comes first, so that its timescale of 1 us holds for the RTL too.
$(MIXED_VVP): tb/kuras_mixed.sv rtl/kuras_ctrl.sv $(BLANKING)
	@mkdir -p build/mixed
	iverilog -g2012 -Wall -I rtl -s kuras_mixed -o $@ tb/kuras_mixed.sv rtl/kuras_ctrl.sv

# The model's records in doc/records and its plots in doc/, outside CI: the model bench at each
# corner, and the transistors' noise spectrum at tt from a copy of the noise bench's deck. The noise
# bench misses its stretch row, which is no failure here.
MODEL_CORNERS := tt,slow,fast
.PHONY: model-records
model-records: netlists layout nodesets
	signoff sim signoff/kuras.toml model --corner $(MODEL_CORNERS) -j 2 --out build/model_records/model
	signoff sim signoff/kuras.toml noise --corner tt --out build/model_records/noise
	@mkdir -p doc/records
	$(PYTHON) -m kuras.model records build/model_records/model/spec/model build/model_records/noise/spec/noise/tt \
	  "make model-records"

# Area of every block, counting every multiplier, into doc/records/area.csv, with the datasheet's
# table printed: the leaf cells from their netlists, the mirror from its drawing and the routed
# controller from CTRL_AREA, which is die,core,cells in um2 or the area report of flow/run.sh
# (build/flow/area.log)
CTRL_AREA ?= 40300,26800,975
AREA_SOURCES := xschem spice layout
AREA_COMMIT = $(shell git rev-parse --short HEAD)$(shell git status --porcelain -- $(AREA_SOURCES) | grep -q . && echo ' with local changes')

.PHONY: area
area: netlists layout
	@mkdir -p doc/records
	$(PYTHON) -m kuras.area build/netlist spice/kuras_pstat.sp --gds $(GDS) --controller $(CTRL_AREA) \
	  --commit "$(AREA_COMMIT)" --output doc/records/area.csv
