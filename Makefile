KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/drusram.toml
JOBS ?= 8
export TMPDIR ?= /tmp
# A whole-macro ngspice run holds about 2.3 GB, and such runs slow each other down.
# glibc's malloc on transparent huge pages cut a 20-cycle march at tt from 138 to 125 s of
# analysis with the same time points and iterations; it moves memory, not results.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1
SHELL := /bin/bash

GENERATED := spice/drusram.spice spice/row_decoder.spice
STIM := build/stim
STIMULI := $(STIM)/march_stim.sp $(STIM)/march_full_stim.sp $(STIM)/timing_stim.sp \
	$(STIM)/power_stim.sp $(STIM)/march_full.sp $(STIM)/phases_stim.sp \
	$(STIM)/setup_stim.sp $(STIM)/hold_stim.sp

.PHONY: all ctrl stimuli test generated regenerate check signoff pending march march-full \
	layout plot gnuplot snm-mismatch offset-mismatch slice-offset-mismatch replica-mismatch standby-breakdown crossings \
	setup-pins hold-pins clock-phases flow regfile clean

all: ctrl stimuli layout

# CONTROL LOGIC
build/sram_ctrl.v: rtl/sram_ctrl.sv rtl/ctrl_edges.sv scripts/synth.tcl
	@mkdir -p build
	yosys -q -l build/synth.log -c scripts/synth.tcl -- $@

build/spice/sram_ctrl.spice: build/sram_ctrl.v scripts/v2spice.tcl
	@mkdir -p build/spice
	@test -r $(KIT_SPICE) || { echo "kit SPICE $(KIT_SPICE) is missing"; exit 1; }
	tclsh scripts/v2spice.tcl $< $(KIT_SPICE) $@

ctrl: build/spice/sram_ctrl.spice

# STIMULI
# Typed out into build/ before any bench runs. March C- shares the march deck,
# which make copies with the other stimulus.
$(STIM)/march_stim.sp: scripts/stimulus.tcl
	@mkdir -p $(STIM)
	tclsh $< mats $@ $(STIM)/march_accesses.txt

$(STIM)/march_full_stim.sp: scripts/stimulus.tcl
	@mkdir -p $(STIM)
	tclsh $< marchc $@ $(STIM)/march_full_accesses.txt

$(STIM)/timing_stim.sp: scripts/stimulus.tcl
	@mkdir -p $(STIM)
	tclsh $< timing $@ $(STIM)/timing_accesses.txt

$(STIM)/power_stim.sp: scripts/stimulus.tcl
	@mkdir -p $(STIM)
	tclsh $< power $@ $(STIM)/power_accesses.txt

$(STIM)/phases_stim.sp: scripts/stimulus.tcl
	@mkdir -p $(STIM)
	tclsh $< phases $@ $(STIM)/phases_accesses.txt

$(STIM)/setup_stim.sp: scripts/stimulus.tcl
	@mkdir -p $(STIM)
	tclsh $< setup $@ $(STIM)/setup_accesses.txt

$(STIM)/hold_stim.sp: scripts/stimulus.tcl
	@mkdir -p $(STIM)
	tclsh $< hold $@ $(STIM)/hold_accesses.txt

$(STIM)/march_full.sp: benches/march.sp
	@mkdir -p $(STIM)
	sed -e '1s/.*/* drusram march_full: March C- over both backgrounds, the march deck with its own stimulus (written by make)/' \
	    -e 's|build/stim/march_stim.sp|build/stim/march_full_stim.sp|' $< > $@

stimuli: $(STIMULI)

# LAYOUT
# colslice and block0, drawn by Magic at the dense cell's pitch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/gds/colslice.gds build/gds/block0.gds &: scripts/layout/colslice.tcl scripts/layout/column.tcl \
		scripts/layout/bitcell.tcl scripts/layout/common.tcl
	@mkdir -p build/gds
	@rm -f build/gds/colslice.gds build/gds/block0.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/colslice.log 2>&1 || { tail -20 build/gds/colslice.log; exit 1; }
	@test -s build/gds/colslice.gds && test -s build/gds/block0.gds

# column and block1, block 1 drawn at the dense cell's pitch
build/gds/column.gds build/gds/block1.gds &: scripts/layout/block1.tcl scripts/layout/column.tcl \
		scripts/layout/bitcell.tcl scripts/layout/common.tcl
	@mkdir -p build/gds
	@rm -f build/gds/column.gds build/gds/block1.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/block1.log 2>&1 || { tail -20 build/gds/block1.log; exit 1; }
	@test -s build/gds/column.gds && test -s build/gds/block1.gds

# the replica column, drawn at the same pitch
build/gds/replica.gds: scripts/layout/replica.tcl scripts/layout/column.tcl \
		scripts/layout/bitcell.tcl scripts/layout/common.tcl
	@mkdir -p build/gds
	@rm -f build/gds/replica.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/replica.log 2>&1 || { tail -20 build/gds/replica.log; exit 1; }
	@test -s build/gds/replica.gds

layout: build/gds/colslice.gds build/gds/block0.gds build/gds/column.gds build/gds/block1.gds \
	build/gds/replica.gds

# The slice's picture for the datasheet, committed
doc/colslice.png: build/gds/colslice.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@ 1800

doc/replica.png: build/gds/replica.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@ 1800

# The datasheet's plots, each from its own run. gnuplot is installed here if missing.
PLOTS_OUT ?= build/plots

gnuplot:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }

doc/read_ss_cold.png: scripts/plot_read.tcl | ctrl stimuli layout gnuplot
	signoff sim $(CONFIG) timing --corner ss_cold -j 1 --out $(PLOTS_OUT)/timing
	tclsh scripts/plot_read.tcl $(PLOTS_OUT)/timing/spec/timing/ss_cold/timing.txt $@ 54.5 62 \
	    "read of word 30 (0x00 to 0xff) at ss_cold, both blocks extracted"

doc/butterfly_nfast_hot.png: scripts/plot_butterfly.tcl benches/snm.sp | gnuplot
	signoff sim $(CONFIG) snm --corner nfast_hot -j 1 --out $(PLOTS_OUT)/snm
	tclsh scripts/plot_butterfly.tcl $(PLOTS_OUT)/snm/spec/snm/nfast_hot/butterfly.txt $@ 1.62 \
	    "read butterfly at nfast_hot (sf, 1.62 V, 85 C), schematic bitcell"

# after make slice-offset-mismatch
doc/offset_histogram.png: scripts/plot_histogram.tcl | gnuplot
	tclsh scripts/plot_histogram.tcl build/mismatch/slice_offset slice_offset_mismatch tt offset_mv 300 2 $@ \
	    "drawn slice amplifier offset at tt on floating data lines, 300 samples, extracted"

# after make check, from the macro's sign-off run
doc/access_corners.png: scripts/plot_access.tcl | gnuplot
	tclsh scripts/plot_access.tcl build/signoff/drusram $@ \
	    "read access at each corner, both blocks extracted"

plot: doc/colslice.png doc/replica.png doc/read_ss_cold.png doc/butterfly_nfast_hot.png doc/offset_histogram.png \
	doc/access_corners.png

# GENERATED NETLISTS
# Each is committed; this rebuilds them in build/ and fails where a committed copy differs.
generated:
	@mkdir -p build/generated
	tclsh scripts/gen_drusram.tcl build/generated/drusram.spice
	tclsh scripts/gen_row_decoder.tcl build/generated/row_decoder.spice
	@for f in $(GENERATED); do cmp -s $$f build/generated/$$(basename $$f) || { echo "$$f differs from its generator's output"; exit 1; }; done
	@echo "generated files match their generators"

regenerate:
	tclsh scripts/gen_drusram.tcl spice/drusram.spice
	tclsh scripts/gen_row_decoder.tcl spice/row_decoder.spice

# TESTS
test: ctrl
	tclsh tests/run.tcl

# SIGN-OFF
signoff: ctrl stimuli layout
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "== signoff/pending: rows, cells and faults not met or not built"
	@cat signoff/pending

# Build, unit tests, every configuration's sign-off, then the pending list. The
# tests' closing line is printed again last, as the run's summary.
# The whole-macro configuration takes JOBS cores, and every other configuration
# runs beside it on one core each, its log printed once it ends.
check: ctrl stimuli generated layout
	@mkdir -p build/check
	@tclsh tests/run.tcl | tee build/tests.log; test $${PIPESTATUS[0]} -eq 0
	@status=0; others=; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	    log=build/check/$$(basename $$config .toml).log; \
	    signoff run $$config -j 1 > $$log 2>&1 & others="$$others $$!:$$log"; \
	done; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	for entry in $$others; do \
	    wait $${entry%%:*} || status=1; \
	    cat $${entry#*:}; \
	done; \
	echo "== signoff/pending: rows, cells and faults not met or not built"; cat signoff/pending; \
	echo "tests: $$(tail -n 1 build/tests.log)"; \
	exit $$status

# DESIGN RUNS
march: ctrl stimuli layout
	signoff sim $(CONFIG) march --corner tt
	signoff sim $(CONFIG) timing --corner tt

march-full: ctrl stimuli layout
	signoff sim $(CONFIG) march_full --corner tt

# MISMATCH RUNS
# 300 fixed-seed samples each. The statistics come from every sample's own log,
# since spec/values.csv keeps only the row's figure.
snm-mismatch: ctrl stimuli layout
	signoff sim $(CONFIG) snm --corner nfast_hot --samples 300 -j $(JOBS) --out build/mismatch/snm
	tclsh scripts/mismatch_stats.tcl -min_4sigma 0 build/mismatch/snm snm nfast_hot read_snm_mv 300

offset-mismatch: ctrl stimuli layout
	signoff sim $(CONFIG) sa_offset --corner tt --samples 300 -j $(JOBS) --out build/mismatch/sa_offset
	tclsh scripts/mismatch_stats.tcl -max_sigma 12 build/mismatch/sa_offset sa_offset tt offset_mv 300

# The drawn slice's amplifier on floating data lines, its extraction carrying
# the kit's device mismatch
slice-offset-mismatch: layout
	signoff sim signoff/colslice.toml slice_offset_mismatch --corner tt --samples 300 -j $(JOBS) --out build/mismatch/slice_offset
	tclsh scripts/mismatch_stats.tcl -max_sigma 12 build/mismatch/slice_offset slice_offset_mismatch tt offset_mv 300

# The replica path at the corners of the weakest and the strongest cell, 30
# samples each, every sample's split at sae within 150 to 600 mV, on the drawn
# replica's and block0's extractions.
REPLICA_OUT ?= build/mismatch/replica
REPLICA_VIEW ?=
REPLICA_CORNERS := ss_cold ff_hot

replica-mismatch-%: layout
	signoff sim signoff/colslice.toml replica --corner $* --samples 30 $(REPLICA_VIEW) -j $(JOBS) --out $(REPLICA_OUT)/$*
	tclsh scripts/mismatch_stats.tcl -min_sample 150 -max_sample 600 $(REPLICA_OUT)/$* replica $* split_mv 30

replica-mismatch: $(addprefix replica-mismatch-,$(REPLICA_CORNERS))

# STANDBY BREAKDOWN
# The macro's schematic down to its leaf cells with a supply for each group, at
# ff_hot in each dout and din state. Not in CI.
build/standby/drusram_groups.spice: scripts/gen_standby.tcl
	@mkdir -p build/standby
	tclsh $< $@

standby-breakdown: ctrl build/standby/drusram_groups.spice
	signoff sim $(CONFIG) standby_breakdown --corner ff_hot --schematic -j 1 --out build/standby/breakdown

# CROSSINGS
# The timing bench and each block's shortest bench once at each crossing of the
# corner ranges. Every run keeps going when another misses, and the table marks
# a figure that is missing. sa_offset draws its row's own 30 samples (seed 0).
CROSSINGS_OUT ?= build/crossings
CROSSING_JOBS ?= 1
CROSSING_BENCHES := timing sa_offset wordline column senseamp snm
CROSSING_ROWS := access split write sae_margin sae_dout read_snm sa_offset restore sense wl_fall
CROSSINGS := ss_hv_cold ss_lv_hot ff_lv_hot ff_hv_cold ff_heavy_wire ss_light_wire
crossing_ss_hv_cold := --corner ss_cold --at vdd=1.98
crossing_ss_lv_hot := --corner ss_cold --at temp=85
crossing_ff_lv_hot := --corner ff_hot --at vdd=1.62
crossing_ff_hv_cold := --corner ff_hot --at temp=-40
crossing_ff_heavy_wire := --corner ff_hot --at wire=1.11
crossing_ss_light_wire := --corner ss_cold --at wire=0.89
# The bitcell bench carries no wire, so signoff refuses it at a wire crossing.
CROSSING_SKIPPED := ff_heavy_wire/snm ss_light_wire/snm
CROSSING_RUNS := $(filter-out $(addprefix $(CROSSINGS_OUT)/,$(addsuffix .status,$(CROSSING_SKIPPED))), \
	$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSINGS_OUT)/$(crossing)/$(bench).status)))

$(CROSSINGS_OUT)/%.status: ctrl stimuli layout
	@mkdir -p $(dir $@)
	signoff sim $(CONFIG) $(notdir $*) $(crossing_$(notdir $(patsubst %/,%,$(dir $*)))) -j $(CROSSING_JOBS) \
	    --out $(CROSSINGS_OUT)/$* > $(CROSSINGS_OUT)/$*.log 2>&1; echo $$? > $@
	@tail -n 3 $(CROSSINGS_OUT)/$*.log

crossings: $(CROSSING_RUNS)
	@tclsh scripts/crossing_table.tcl $(CROSSINGS_OUT) "$(CROSSINGS)" "$(CROSSING_BENCHES)" "$(CROSSING_ROWS)" "$(CROSSING_SKIPPED)"
	@status=0; for file in $(CROSSING_RUNS); do \
	    code=$$(cat $$file); \
	    if [ "$$code" != 0 ]; then echo "$${file%.status}: signoff sim exited $$code"; status=1; fi; \
	done; exit $$status

# SETUP AND HOLD AT THE PINS
# setup: every input is valid from the deck's parameter lead, in ns before each
# rising edge of the clock source, until 3 ns after it, with the clk pin on a
# clkbuf_4 alone. hold: every input is valid from 5 ns before each edge until the
# deck's parameter lag, in ns after it, with the clk pin on the harness's buf_2.
# Each input carries its complement outside its window. The setup or hold at the
# pins, between each input pin's 50% crossing and the clk pin's, is measured in the
# same run, so each corner's points bracket it.
SETUP_OUT ?= build/setup
HOLD_OUT ?= build/hold
SETUP_JOBS ?= 1
SETUP_CORNERS := tt ss_cold ff_hot nfast_hot nslow_cold
SETUP_LEADS := -0.05,0.05,0.1,0.15,0.2,0.225,0.25
HOLD_LAGS := 0.1,0.15,0.2,0.225,0.25,0.3

setup-pins-%: ctrl stimuli layout
	signoff sim $(CONFIG) setup --corner $* --at lead=$(SETUP_LEADS) -j $(SETUP_JOBS) --out $(SETUP_OUT)/$*

setup-pins: $(foreach corner,$(SETUP_CORNERS),setup-pins-$(corner))

hold-pins-%: ctrl stimuli layout
	signoff sim $(CONFIG) hold --corner $* --at lag=$(HOLD_LAGS) -j $(SETUP_JOBS) --out $(HOLD_OUT)/$*

hold-pins: $(foreach corner,$(SETUP_CORNERS),hold-pins-$(corner))

# CLOCK HIGH AND LOW
# clk falls at the deck's parameter high, in ns after each rise, with the period
# kept at 10 ns, so the low time is 10 - high. Each corner runs the points around
# its own minimum, and each point is a whole-macro run with its own bit errors.
PHASES_OUT ?= build/clock_phases
PHASES_JOBS ?= 1
PHASE_CORNERS := tt ss_cold ff_hot nfast_hot nslow_cold
# Points of high around each corner's minimum, and of low given as high = 10 - low
HIGH_POINTS_tt := 2.0,2.5,3.0
HIGH_POINTS_ss_cold := 2.0,2.5,3.0,3.5
HIGH_POINTS_ff_hot := 1.5,2.0,2.5
HIGH_POINTS_nfast_hot := 3.0,3.5,4.0
HIGH_POINTS_nslow_cold := 2.5,3.0,3.5
LOW_POINTS_tt := 8.5,8.0,7.5,7.0
LOW_POINTS_ss_cold := 6.5,6.0,5.5
LOW_POINTS_ff_hot := 8.5,8.0,7.5
LOW_POINTS_nfast_hot := 7.5,7.0,6.5
LOW_POINTS_nslow_cold := 8.0,7.5,7.0,6.5

high-%: ctrl stimuli layout
	signoff sim $(CONFIG) clock_phases --corner $* --at high=$(HIGH_POINTS_$*) -j $(PHASES_JOBS) --out $(PHASES_OUT)/high_$*

low-%: ctrl stimuli layout
	signoff sim $(CONFIG) clock_phases --corner $* --at high=$(LOW_POINTS_$*) -j $(PHASES_JOBS) --out $(PHASES_OUT)/low_$*

clock-phases: $(foreach corner,$(PHASE_CORNERS),high-$(corner) low-$(corner))

# STOCK FLOW
# The control logic through OpenROAD-flow-scripts into build/flow, as the flow bench runs it
flow:
	tclsh scripts/flow.tcl build/flow

# REGISTER FILE COMPARISON
# A flip-flop register file through the same flow, its area from the flow's
# metrics and its power at tt from the Icarus run of the routed netlist. Not in CI.
regfile:
	tclsh scripts/regfile.tcl build/regfile

clean:
	rm -rf build
