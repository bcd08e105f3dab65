PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
# CI runs with an empty HOME; xschem and pip need one.
export HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
# The project's Python packages live in a virtual environment under build/, because a Debian
# python3 refuses pip installs as externally managed. It sees the system's packages, so a
# machine that has them installs nothing, and its bin comes first on PATH for the benches'
# python3 commands.
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
PYTHON_PACKAGES := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_PORTS := clk pd y clk_gated bias_en int_reset ready bitstream vdd vss

CONFIGS := signoff/si_integrator1.toml signoff/si_dsm.toml

CELLS := bias_ref si_integrator1 si_integrator2 current_dac comparator clock_phases
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all deps netlists subckts sequencer top test check clean

all: netlists sequencer layout

# SET-UP

deps: $(PYTHON_PACKAGES)
	@for tool in xschem yosys ngspice iverilog magic netgen signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

$(PYTHON_PACKAGES):
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# MAIN JOB

top: deps all
	signoff sim signoff/si_dsm.toml top --corner tt

# TESTS AND SIGN-OFF

test: deps
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on SIGNOFF PASS and on SIGNOFF OPEN, where every failure
# stands in signoff/pending, and 1 on SIGNOFF FAIL.
# One bench runs on each core. Four at once on 8 cores cost less CPU time when the runs were
# longer, but CI stops on wall time.
SIGNOFF_JOBS ?= $(shell nproc)

check: deps all test
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "== CPU time of the benches"; \
	for config in $(CONFIGS); do \
		$(PYTHON) -m si_dsm.cputime $(BUILD)/signoff/$$(basename $$config .toml)/spec || status=1; done; \
	echo "== signoff/pending"; \
	grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# SCHEMATICS

netlists: $(NETLISTS)

# Each xschem run gets undo in memory and its own .xschem folder, because
# parallel runs under an empty HOME otherwise exit 1 with no netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@tail -n 1 $@ | grep -qx '.end' || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# SEQUENCER

sequencer: $(BUILD)/rtl/wake_sequencer.spice

$(BUILD)/rtl/typical.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/rtl/wake_sequencer.json: rtl/wake_sequencer.sv rtl/synth/kit_cells.sv rtl/synth/wake_sequencer.ys $(BUILD)/rtl/typical.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -s rtl/synth/wake_sequencer.ys

$(BUILD)/rtl/wake_sequencer.spice: $(BUILD)/rtl/wake_sequencer.json si_dsm/gate_netlist.py signoff/si_dsm.toml | $(PYTHON_PACKAGES)
	$(PYTHON) -m si_dsm.gate_netlist $< --top wake_sequencer --ports "$(SEQUENCER_PORTS)" \
		--kit-spice $(HD)/spice/sky130_fd_sc_hd.spice --liberty $(BUILD)/rtl/typical.lib \
		--listed-in signoff/si_dsm.toml --output $@ --cells $(BUILD)/rtl/cells.txt

# Netlists with the top .subckt line restored, for block benches run outside signoff
subckts: $(CELLS:%=$(BUILD)/subckt/%.spice)

$(BUILD)/subckt/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@

clean:
	rm -rf $(BUILD)

# LAYOUT
# The drawn first integrator, and the schematic netlist it is matched against, which
# drops the estimated wire loads.
.PHONY: layout

layout: $(BUILD)/layout/si_integrator1.gds $(BUILD)/layout/si_integrator1.spice $(BUILD)/layout/integrator.sp

$(BUILD)/layout/si_integrator1.gds: layout/si_integrator1.tcl
	@mkdir -p $(@D)
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $(@D)/magic.log 2>&1
	@grep -q 'layout:' $(@D)/magic.log || { cat $(@D)/magic.log; exit 1; }

$(BUILD)/layout/si_integrator1.spice: $(BUILD)/xschem/si_integrator1.spice
	@mkdir -p $(@D)
	sed -e '/^[Cc]w[0-9]/d' $< > $@

# The integrator bench for the drawn block. Its headroom section reads replicas outside
# si_integrator1, because the extracted netlist numbers the devices afresh, so no probe may name
# one. signoff/si_integrator1.toml lists only the drawn cell, so its copy brings in the other
# blocks as plain subcircuits.
DRIVING_CELLS := bias_ref clock_phases current_dac si_integrator2 comparator

$(BUILD)/layout/integrator.sp: benches/integrator.sp $(DRIVING_CELLS:%=$(BUILD)/subckt/%.spice)
	@! grep -q 'xint1\.xm' $< || { echo "$< probes si_integrator1's devices"; exit 1; }
	@mkdir -p $(@D)
	head -n 1 $< > $@
	for cell in $(DRIVING_CELLS); do echo ".include \$$ROOT/$(BUILD)/subckt/$$cell.spice" >> $@; done
	tail -n +2 $< >> $@

# LOOP-GAIN BENCH COPIES

# The loops bench runs copies of both integrators with probes in their loops. This rewrites
# them from the netlists, and the tests fail while they are stale.
.PHONY: loops-copy
loops-copy: $(BUILD)/xschem/si_integrator1.spice $(BUILD)/xschem/si_integrator2.spice | $(PYTHON_PACKAGES)
	$(PYTHON) -m si_dsm.loop_copy $^ --deck benches/loops.sp

# RECORDS OUTSIDE CI

# Input offset of si_integrator1 over 8 mismatch samples at tt, one line a sample.
.PHONY: integrator-offset
integrator-offset: netlists layout
	@mkdir -p $(BUILD)/records
	signoff sim signoff/si_dsm.toml integrator --corner tt --samples 8 -j 2 --out $(BUILD)/records/integrator_offset \
		> $(BUILD)/records/integrator_offset.log
	grep -H -E '^(input_offset_pct|transfer_error_pct) =' $(BUILD)/records/integrator_offset/spec/integrator/*/run.log \
		| sed 's|^.*/integrator/||; s|/run.log:| |' > $(BUILD)/records/integrator_offset.txt
	cat $(BUILD)/records/integrator_offset.txt

# Headroom of every main device of si_integrator1, on its schematic, at the three corners. The
# integrator bench of make check prints the same margins for the drawn block.
.PHONY: integrator-headroom
integrator-headroom: netlists layout
	@mkdir -p $(BUILD)/records
	signoff sim signoff/si_dsm.toml integrator --schematic --corner tt,ss,ff -j 3 \
		--out $(BUILD)/records/integrator_headroom \
		> $(BUILD)/records/integrator_headroom.log
	grep -H -E '^vds_margin_' $(BUILD)/records/integrator_headroom/spec/integrator/*/run.log \
		| sed 's|^.*/integrator/||; s|/run.log:| |' > $(BUILD)/records/integrator_headroom.txt
	cat $(BUILD)/records/integrator_headroom.txt

# CROSSINGS
# The shortest benches at the corners that cross the specification's ranges, and top at two
# of them, outside CI. Every printed line goes to build/crossings/results.txt. A missed row
# does not stop the target, a run that gives no figure does.
CROSSING_CORNERS := ss_hot ss_cold_high ff_low ff_cold_high ss_res_low ff_res_high tt_res_low tt_res_high
CROSSING_BENCHES := reference loops integrator
CROSSING_TOP_CORNERS := ff_low ss_cold_high
.PHONY: crossings

crossings: netlists layout sequencer
	sh crossings/run.sh $(BUILD)/crossings "$(CROSSING_TOP_CORNERS)" top \
		"$(CROSSING_CORNERS)" "$(CROSSING_BENCHES)"

# DATASHEET PLOTS
# Drawn from the run folders of the last whole sign-off run (make check).
SPEC := $(BUILD)/signoff/si_dsm/spec
.PHONY: plots

plots: $(PYTHON_PACKAGES)
	$(PYTHON) -m si_dsm.plots tracking $(SPEC)/top/tt/top_tran.txt doc/plots/top_tracking_tt.png
	$(PYTHON) -m si_dsm.plots wakeup $(SPEC)/top/tt/top_tran.txt $(SPEC)/top/tt/run.log doc/plots/wakeup_tt.png
	$(PYTHON) -m si_dsm.plots supply-step $(SPEC) doc/plots/supply_step.png
	$(PYTHON) -m si_dsm.model_plots doc/plots/model_spectrum_tt.png --bits $(SPEC)/model_sndr/tt/model/model_bits.txt
	$(PYTHON) -m si_dsm.model_plots doc/plots/dc_transfer_tt.png --directory $(BUILD)/model_plots \
		--dc $(SPEC)/model_dc/tt/blocks/parameters.txt $(SPEC)/model_dc/tt/command.log
