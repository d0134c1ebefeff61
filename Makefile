# Variable-gain IF amplifier: benches, tests and sign-off

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/vga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := power sweep range linearity ac mismatch tone ramp cmfb servo startup polarity reference
BENCHES += control_bandwidth calibration cal_range hold cal_stability calrun span calsignal
BENCHES += powerdown wake cal_start
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all tone test schematic-runs datasheet-tables tcl-test signoff layout picture wells crossings headroom $(BENCHES)
.PHONY: noise im3 psrr hd3 datasheet-measurements hold-switch
.PHONY: control-step calrun-step calrun-cells calibration-plot cal-control span-input

# the main job: a 5 MHz tone through the channel with the range toggled
all: tone

# Every bench simulates the extracted core, so the core is drawn first.
$(BENCHES): layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# the sequencer's gate netlist compiled for d_cosim, loaded by the calrun bench
SEQ_VVP := build/vga_cal_seq_gates.vvp
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
calrun: $(SEQ_VVP)
$(SEQ_VVP): circuits/vga_cal_seq_gates.v
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s vga_cal_seq -o $@ \
		$(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $<

# The headroom bench reads device thresholds inside the core, which only the schematic names.
headroom: layout
	$(SIGNOFF) sim $(CONFIG) headroom --corner $(CORNER) --schematic

tcl-test:
	tclsh tests/run.tcl

# The model bench fits the model at CORNER and compares it with the channel; its run
# folder keeps vga_model.par and model_gain.dat.
.PHONY: model
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the drawn core, always redrawn so that a stale GDS is never signed off
layout:
	@mkdir -p build/gds
	rm -f build/gds/vga_core.gds
	$(MAGIC) layout/vga_core.tcl < /dev/null > build/vga_core.magic.log 2>&1 || { tail -20 build/vga_core.magic.log; exit 1; }
	@test -s build/gds/vga_core.gds || { grep -i error build/vga_core.magic.log; echo "layout/vga_core.tcl wrote no GDS"; exit 1; }

picture: layout
	$(PYTHON_EXE) doc/vga_core_picture.py build/gds/vga_core.gds doc/vga_core.png

# bandwidth with the kit's pocket junction capacitance added to the extracted core, outside CI
wells: layout
	$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER) --out build/wells/$(CORNER)
	tclsh tcl/wells.tcl build/wells/$(CORNER)/spec/ac/$(CORNER)

# short benches at the corners that the ranges allow beyond the sign-off's, outside CI;
# the printout is kept in doc/crossings.txt
CROSSINGS := ff_cold_low,ff_hot_low,ss_cold_high,ss_hot_high,ff_res_high,ss_res_low
crossings: layout
	set -o pipefail; { $(SIGNOFF) sim benches/crossings.toml tone linearity ac cmfb servo startup sweep reference \
		cal_range span wake --corner $(CROSSINGS) --samples 0 --out build/crossings && \
		$(SIGNOFF) sim benches/crossings.toml headroom --corner $(CROSSINGS) --schematic --out build/crossings_headroom && \
		$(SIGNOFF) sim benches/crossings.toml powerdown --corner $(CROSSINGS) --out build/crossings_powerdown; } \
		2>&1 | tee doc/crossings.txt

# datasheet measurements at tt, outside CI; the printout is kept in doc/measurements.txt
DATASHEET := benches/datasheet.toml
MEASURED := build/datasheet
MEASURE_CORES ?= 2
PSRR_SAMPLES := 20
MEASURE = $(SIGNOFF) sim $(DATASHEET) $(1) --corner tt -j $(MEASURE_CORES) --out $(MEASURED)/$(1) && \
	tclsh tcl/datasheet.tcl record $(1) $(MEASURED)/$(1)
# Nominal runs, on the schematic core and on the extracted one, show what the netlists leak
# without mismatch, and the samples what mismatch adds.
MEASURE_PSRR = $(SIGNOFF) sim $(DATASHEET) psrr --corner tt -j $(MEASURE_CORES) --out $(MEASURED)/psrr_nominal && \
	$(SIGNOFF) sim $(DATASHEET) psrr --corner tt -j $(MEASURE_CORES) --schematic --out $(MEASURED)/psrr_schematic && \
	$(SIGNOFF) sim $(DATASHEET) psrr --corner tt --samples $(PSRR_SAMPLES) -j $(MEASURE_CORES) --out $(MEASURED)/psrr && \
	tclsh tcl/datasheet.tcl record psrr $(MEASURED)/psrr $(MEASURED)/psrr_nominal $(MEASURED)/psrr_schematic

noise im3 hd3: layout
	$(call MEASURE,$@)

psrr: layout
	$(MEASURE_PSRR)

# settling of V3 - V4 after a control step, at CORNER, outside CI
control-step: layout
	$(SIGNOFF) sim $(DATASHEET) control_step --corner $(CORNER) --out $(MEASURED)/control_step/$(CORNER)

# offset left over the control range after a calibration at 0.8 V, outside CI; the printout
# is kept in doc/cal_control.txt
cal-control: layout
	set -o pipefail; { echo "Printout of make cal-control (benches/cal_control.sp, 20 samples at ss_cold), generated"; \
		$(SIGNOFF) sim $(DATASHEET) cal_control --corner ss_cold --samples 20 -j $(MEASURE_CORES) --out $(MEASURED)/cal_control; } \
		2>&1 | tee doc/cal_control.txt

# input noise and pin capacitance with span at 0 and 1, and vga_att's switch alone, at
# every corner, outside CI; the printout is kept in doc/span_input.txt
SPAN_INPUT := build/span_input
span-input: layout
	rm -rf $(SPAN_INPUT)
	set -o pipefail; { echo "Printout of make span-input (benches/span_input.sp, core extracted), generated"; \
		$(SIGNOFF) sim $(DATASHEET) span_input --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out $(SPAN_INPUT) && \
		tclsh tcl/datasheet.tcl record span_input $(SPAN_INPUT); } 2>&1 | tee doc/span_input.txt

# the calrun bench with the sequencer as transistor-level cells at tt and ff_cold, with its 1 ns
# maximum step and with 0.5 ns, outside CI; the printout is kept in doc/calrun_step.txt
CALRUN_STEP := build/calrun_step
CELLS_CONFIG := benches/sequencer.toml
calrun-step: layout
	rm -rf $(CALRUN_STEP)
	set -o pipefail; { echo "Printout of make calrun-step (benches/calrun_cells.sp at tt and ff_cold, maximum step 1 ns, then 0.5 ns), generated"; \
		$(SIGNOFF) sim $(CELLS_CONFIG) calrun_cells --corner tt,ff_cold -j 2 --out $(CALRUN_STEP)/coarse && \
		$(SIGNOFF) sim $(CELLS_CONFIG) calrun_cells --corner tt,ff_cold --at maxstep=0.5n -j 2 --out $(CALRUN_STEP)/fine; } \
		2>&1 | tee doc/calrun_step.txt

# Both forms of the calrun bench at ss_cold and ff_cold, outside CI, one run at a time so that
# each CPU time is its own (the signoff command's few seconds included); the printout is kept
# in doc/calrun_cells.txt
CALRUN_CELLS := build/calrun_cells
calrun-cells: layout $(SEQ_VVP)
	rm -rf $(CALRUN_CELLS)
	set -o pipefail; { echo "Printout of make calrun-cells (benches/calrun_cells.sp and benches/calrun.sp at ss_cold and ff_cold), generated"; \
		TIMEFORMAT='CPU %U s user and %S s system, %R s wall'; \
		for corner in ss_cold ff_cold; do \
			echo "== cells at $$corner"; \
			time $(SIGNOFF) sim $(CELLS_CONFIG) calrun_cells --corner $$corner --out $(CALRUN_CELLS)/cells_$$corner || exit 1; \
			echo "== Icarus at $$corner"; \
			time $(SIGNOFF) sim $(CONFIG) calrun --corner $$corner --out $(CALRUN_CELLS)/icarus_$$corner || exit 1; \
		done; } 2>&1 | tee doc/calrun_cells.txt

datasheet-measurements: layout
	set -o pipefail; { status=0; \
		echo "Printout of make datasheet-measurements (benches/datasheet.toml, tcl/datasheet.tcl), generated"; \
		echo "== make noise"; { $(call MEASURE,noise); } || status=1; \
		echo "== make im3"; { $(call MEASURE,im3); } || status=1; \
		echo "== make psrr"; { $(MEASURE_PSRR); } || status=1; \
		echo "== make hd3"; { $(call MEASURE,hd3); } || status=1; \
		exit $$status; } 2>&1 | tee doc/measurements.txt

signoff: layout $(SEQ_VVP)
	@echo "== open items (signoff/pending)"
	@test -f signoff/pending && { grep -v '^#' signoff/pending || echo "none"; }
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: tcl-test signoff

# Datasheet plots from runs at the five corners, outside CI. The model plot is drawn
# from MODEL_RUN when it is given, else from a model run at tt made here.
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PLOT_DIR := build/plots
PLOT_DATA := $(PLOT_DIR)/data
# each corner at its own supply, so the gain law reads as the part runs
PLOT_SWEEPS := $(PLOT_DIR)/sweep/nominal/spec/sweep/tt_vdd_1.8 \
	$(PLOT_DIR)/sweep/low/spec/sweep/ss_cold_vdd_1.62 $(PLOT_DIR)/sweep/low/spec/sweep/ss_hot_vdd_1.62 \
	$(PLOT_DIR)/sweep/high/spec/sweep/ff_cold_vdd_1.98 $(PLOT_DIR)/sweep/high/spec/sweep/ff_hot_vdd_1.98
MODEL_DEFAULT := $(PLOT_DIR)/model/spec/model/tt
MODEL_RUN ?=
PLOT_COMMA := ,
PLOT_CORNER_LIST := $(subst $() ,$(PLOT_COMMA),$(strip $(PLOT_CORNERS)))
plot_folders = $(foreach corner,$(PLOT_CORNERS),$(PLOT_DIR)/$(1)/spec/$(1)/$(corner)$(2))
plot_draw = gnuplot -e "data='$(PLOT_DATA)'; figure='$(1)'; out='$(2)'" doc/plots.gp

.PHONY: plots
plots:
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is missing (apt-get install gnuplot-nox)"; exit 1; }
	@if [ -n "$(MODEL_RUN)" ] && [ ! -d "$(MODEL_RUN)" ]; then echo "plots: the model run folder $(MODEL_RUN) does not exist"; exit 1; fi
	$(MAKE) layout
	rm -rf $(PLOT_DIR)/sweep $(PLOT_DIR)/ac $(PLOT_DIR)/linearity $(PLOT_DATA)
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --at vdd=1.8 --out $(PLOT_DIR)/sweep/nominal
	$(SIGNOFF) sim $(CONFIG) sweep --corner ss_cold,ss_hot --at vdd=1.62 --out $(PLOT_DIR)/sweep/low -j 2
	$(SIGNOFF) sim $(CONFIG) sweep --corner ff_cold,ff_hot --at vdd=1.98 --out $(PLOT_DIR)/sweep/high -j 2
	$(SIGNOFF) sim $(CONFIG) ac --corner $(PLOT_CORNER_LIST) --out $(PLOT_DIR)/ac -j 2
	$(SIGNOFF) sim $(CONFIG) linearity --corner $(PLOT_CORNER_LIST) --out $(PLOT_DIR)/linearity -j 2
	@if [ -z "$(MODEL_RUN)" ]; then rm -rf $(PLOT_DIR)/model; \
		echo "$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(PLOT_DIR)/model"; \
		$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(PLOT_DIR)/model; fi
	tclsh tcl/plotdata.tcl gain $(PLOT_DATA) $(PLOT_SWEEPS)
	tclsh tcl/plotdata.tcl frequency $(PLOT_DATA) $(call plot_folders,ac)
	tclsh tcl/plotdata.tcl linearity $(PLOT_DATA) $(call plot_folders,linearity)
	$(call plot_draw,gain,doc/plot_gain_control.png)
	$(call plot_draw,frequency,doc/plot_frequency.png)
	$(call plot_draw,linearity,doc/plot_linearity.png)
	tclsh tcl/plotdata.tcl model $(PLOT_DATA) $(or $(MODEL_RUN),$(MODEL_DEFAULT))
	$(call plot_draw,model,doc/plot_model.png)

# a calibration of the whole IP, drawn from the tt run of make calrun-step at the bench's own step
calibration-plot:
	@command -v gnuplot > /dev/null || { echo "calibration-plot: gnuplot is missing (apt-get install gnuplot-nox)"; exit 1; }
	@test -d $(CALRUN_STEP)/coarse/spec/calrun_cells/tt || { echo "calibration-plot: run make calrun-step first"; exit 1; }
	tclsh tcl/plotdata.tcl calibration $(PLOT_DATA) $(CALRUN_STEP)/coarse/spec/calrun_cells/tt
	$(call plot_draw,calibration,doc/plot_calibration.png)

# datasheet tables from the last sign-off run (core extracted) and a run of every
# bench on the schematic netlists, outside CI
SCHEMATIC_RUN := build/sheet_schematic
# The calibration benches are left out to save time (calibration alone takes about five minutes
# a corner), so their schematic column reads "not run".
SCHEMATIC_BENCHES := $(filter-out calibration cal_range hold cal_stability calrun cal_start,$(BENCHES))
schematic-runs: layout
	$(SIGNOFF) sim $(CONFIG) $(SCHEMATIC_BENCHES) model --schematic --out $(SCHEMATIC_RUN) -j 4

datasheet-tables:
	tclsh tcl/sheet.tcl doc/datasheet.md build/signoff/vga $(SCHEMATIC_RUN)

# hold switch widths for the smallest charge step at hold, outside CI; the printout is kept
# in doc/hold_switch.txt
HOLD_SWITCH_RUN := build/hold_switch
HOLD_SWITCH_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
comma := ,
hold-switch:
	rm -rf $(HOLD_SWITCH_RUN)
	$(SIGNOFF) sim benches/hold_switch.toml hold_switch --corner $(HOLD_SWITCH_CORNERS) --out $(HOLD_SWITCH_RUN)
	set -o pipefail; { echo "Generated by make hold-switch (benches/hold_switch.sp, schematic). Steps in mV at the hold edge, wp = 0 where no width of the sweep gives a zero."; \
		for corner in $(subst $(comma), ,$(HOLD_SWITCH_CORNERS)); do echo "== $$corner"; \
		grep -E '^(sweep|zero|fit|block) ' $(HOLD_SWITCH_RUN)/spec/hold_switch/$$corner/run.log || exit 1; done; } > doc/hold_switch.txt
# calibration sequencer: its testbench, its flow to a routed layout, and its typed SPICE
FLOW_HOME ?= /opt/orfs/flow
SEQ_SYNTH := build/seq_synth
SEQ_RESULTS := $(SEQ_SYNTH)/results/sky130hd/vga_cal_seq/base

.PHONY: logic flow seq-spice seq-clock
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# The typed netlist and the gate netlist for Icarus are committed, and the flow bench fails when
# either no longer matches a fresh synthesis.
seq-spice:
	rm -rf $(SEQ_SYNTH)
	mkdir -p $(SEQ_SYNTH)/home
	cd $(SEQ_SYNTH) && HOME=$$PWD/home $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$$PWD SEQ_ROOT=$(CURDIR) NUM_CORES=2 synth > synth.log 2>&1 || { tail -20 synth.log; exit 1; }
	tclsh circuits/vga_cal_seq_spice.tcl $(SEQ_RESULTS)/1_2_yosys.v circuits/vga_cal_seq.spice
	tclsh circuits/vga_cal_seq_gates.tcl $(SEQ_RESULTS)/1_2_yosys.v circuits/vga_cal_seq_gates.v

# the typed netlist at transistor level through a reset release, outside CI
seq-clock:
	$(SIGNOFF) sim benches/sequencer.toml seq_clock --corner tt --out build/seq_clock
