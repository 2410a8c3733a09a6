CELLS   := ws_bias ws_park ws_switch ws_ota ws_vi ws_sink ws_ccal ws_cout ws_comp ws_idle
CONFIGS := signoff/whiteslope.toml signoff/ws_switch.toml signoff/ws_ccal.toml signoff/ws_sink.toml \
           signoff/ws_ota.toml signoff/ws_vi.toml signoff/ws_cout.toml signoff/ws_comp.toml \
           signoff/ws_bias.toml signoff/ws_park.toml signoff/ws_idle.toml
RTL     := rtl/ws_gray_counter.sv rtl/ws_sync.sv rtl/ws_seq.sv rtl/ws_ctrl.sv
PYTHON  ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl layout setup pytest logic reset flow signoff test crossings datasheet model-records clean

all: setup netlist rtl layout
	signoff sim signoff/whiteslope.toml top --corner tt

# SET-UP
setup: build/.python-ok

build/.python-ok:
	@mkdir -p build
	$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy pytest matplotlib
	touch $@

# SCHEMATICS TO NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -q -x -n -s -r --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0' -o build/netlist $<
	@test -s $@

# LAYOUT
# Each layout/CELL.tcl draws its block in Magic and writes CELL.mag and CELL.gds into the
# folder it is started in.
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/ws_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null
	@test -s $@

# LOGIC FOR CO-SIMULATION
rtl: build/rtl/ws_ctrl_cosim.vvp

build/rtl/ws_ctrl_cosim.vvp: $(RTL) tb/ws_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s ws_ctrl_cosim $(RTL) tb/ws_ctrl_cosim.sv

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

logic: build/rtl/ws_ctrl_tb.vvp
	vvp -n $< | tee build/rtl/ws_ctrl_tb.log
	@grep -q '^failures = 0$$' build/rtl/ws_ctrl_tb.log

build/rtl/ws_ctrl_tb.vvp: $(RTL) tb/ws_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s ws_ctrl_tb $(RTL) tb/ws_ctrl_tb.sv

reset:
	$(PYTHON) benches/reset.py --out build/reset

# LOGIC THROUGH THE STOCK FLOW
# ORFS works in build/flow, never in $(FLOW_HOME). The run starts afresh each time.
flow:
	$(PYTHON) benches/flow.py build/flow

# The configurations run side by side, each into a log of its own, printed in order.
signoff: netlist rtl layout setup
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: pytest logic signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# CROSSINGS
# Each block's shortest bench at the corners beyond the lock that the ranges allow, run
# outside CI. doc/crossings.md records what they read.
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := ota sink booster comp charge park phase_levels calib loop window acquire

crossings: netlist rtl setup
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  ( for bench in $(CROSSING_BENCHES); do \
	      signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$corner/$$bench > build/crossings/$$corner.$$bench.log 2>&1 \
	        || echo "$$corner $$bench: signoff sim exited with $$?"; \
	    done ) & \
	done; wait
	@cat build/crossings/*.log | grep -E '^row '

# DATASHEET
# RUN may name several folders, such as the --out folders of single signoff sim runs. SKIP
# leaves plots out (ramp, lock, noise, core), and COMMIT names the commit that made the runs
# when it is not HEAD.
RUN ?= build/signoff/whiteslope

datasheet: setup
	$(PYTHON) doc/datasheet/plots.py $(RUN) $(if $(SKIP),--skip $(SKIP)) $(if $(COMMIT),--commit $(COMMIT))

# MODEL RECORDS
# Runs of the model too long for CI, from tables of the model bench at tt, ss_hot and ff_cold,
# with the transistors' loop ratio from the match bench at the same corners.
# doc/model-records.md records what they read, misses too.
RECORD_CORNERS = tt ss_hot ff_cold
model-records: netlist layout setup
	@mkdir -p build
	for corner in $(RECORD_CORNERS); do \
	  for bench in model match; do \
	    signoff sim signoff/whiteslope.toml $$bench --corner $$corner \
	      --out build/model-records/$$bench-$$corner > build/model-records-$$bench-$$corner.log 2>&1 \
	      || exit 1; \
	  done; \
	done
	$(PYTHON) benches/model_records.py doc/model-records.md \
	  $(foreach corner,$(RECORD_CORNERS),build/model-records/model-$(corner)/spec/model/$(corner) \
	    build/model-records/match-$(corner)/spec/match/$(corner))

clean:
	rm -rf build
