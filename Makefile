KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BENCH_CELLS := sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfxtp_1
CONFIG := signoff/drusram.toml
JOBS ?= 8
export TMPDIR ?= /tmp
SHELL := /bin/bash

GENERATED := spice/drusram.spice spice/row_decoder.spice \
	benches/march_stim.sp benches/march_accesses.txt \
	benches/march_full_stim.sp benches/march_full_accesses.txt \
	benches/timing_stim.sp benches/timing_accesses.txt \
	benches/power_stim.sp benches/power_accesses.txt

.PHONY: all ctrl test generated check signoff pending march march-full clean

all: ctrl

# CONTROL LOGIC
build/sram_ctrl.v: rtl/sram_ctrl.sv rtl/ctrl_edges.sv scripts/synth.tcl
	@mkdir -p build
	yosys -q -l build/synth.log -c scripts/synth.tcl -- $@

build/spice/sram_ctrl.spice: build/sram_ctrl.v scripts/v2spice.tcl
	@mkdir -p build/spice
	@test -r $(KIT_SPICE) || { echo "kit SPICE $(KIT_SPICE) is missing"; exit 1; }
	tclsh scripts/v2spice.tcl $< $(KIT_SPICE) $@ $(BENCH_CELLS)

ctrl: build/spice/sram_ctrl.spice

# GENERATED NETLIST AND STIMULI
# Each is committed; this rebuilds them in build/ and fails where a committed copy differs.
generated:
	@mkdir -p build/generated
	tclsh scripts/gen_drusram.tcl build/generated/drusram.spice
	tclsh scripts/gen_row_decoder.tcl build/generated/row_decoder.spice
	tclsh scripts/stimulus.tcl mats build/generated/march_stim.sp build/generated/march_accesses.txt
	tclsh scripts/stimulus.tcl marchc build/generated/march_full_stim.sp build/generated/march_full_accesses.txt
	tclsh scripts/stimulus.tcl timing build/generated/timing_stim.sp build/generated/timing_accesses.txt
	tclsh scripts/stimulus.tcl power build/generated/power_stim.sp build/generated/power_accesses.txt
	@for f in $(GENERATED); do cmp -s $$f build/generated/$$(basename $$f) || { echo "$$f differs from its generator's output"; exit 1; }; done
	@echo "generated files match their generators"

regenerate:
	tclsh scripts/gen_drusram.tcl spice/drusram.spice
	tclsh scripts/gen_row_decoder.tcl spice/row_decoder.spice
	tclsh scripts/stimulus.tcl mats benches/march_stim.sp benches/march_accesses.txt
	tclsh scripts/stimulus.tcl marchc benches/march_full_stim.sp benches/march_full_accesses.txt
	tclsh scripts/stimulus.tcl timing benches/timing_stim.sp benches/timing_accesses.txt
	tclsh scripts/stimulus.tcl power benches/power_stim.sp benches/power_accesses.txt

# TESTS
test:
	tclsh tests/run.tcl

# SIGN-OFF
signoff: ctrl
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "== signoff/pending: rows, cells and faults not met or not built"
	@cat signoff/pending

# Build, unit tests, every configuration's sign-off, then the pending list. The
# tests' closing line is printed again last, as the run's summary.
check: ctrl generated
	@mkdir -p build
	@tclsh tests/run.tcl | tee build/tests.log; test $${PIPESTATUS[0]} -eq 0
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending: rows, cells and faults not met or not built"; cat signoff/pending; \
	echo "tests: $$(tail -n 1 build/tests.log)"; \
	exit $$status

# DESIGN RUNS
march: ctrl
	signoff sim $(CONFIG) march --corner tt
	signoff sim $(CONFIG) timing --corner tt

march-full: ctrl
	signoff sim $(CONFIG) march_full --corner tt

clean:
	rm -rf build
