# ==============================================================================
# Makefile  build, synthesis and test targets of PAWL
# ==============================================================================

SHELL    := bash
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

BUILD    := build
RTL_OUT  := $(BUILD)/rtl

KIT_HD   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB  := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CIR  := $(KIT_HD)/spice/sky130_fd_sc_hd.spice
KIT_V    := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v

IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1
SEQ_RTL  := rtl/pawl_seq.sv
SEQ_FLOW := $(BUILD)/flow/results/sky130hd/pawl_seq/base

.PHONY: all rtl synth gmid logic-bench model model-bench model-card-bench detect test clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: rtl synth layout extract model flow

# ------------------------------------------------------------------------------
# sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(RTL_OUT)/pawl_seq.vvp

$(RTL_OUT)/pawl_seq.vvp: rtl/pawl_seq_cosim.sv $(SEQ_RTL) | $(RTL_OUT)
	$(IVERILOG) -s pawl_seq_cosim -o $@ $^ $(KIT_V)

# ------------------------------------------------------------------------------
# synthesis to kit cells
# ------------------------------------------------------------------------------

# ABC hangs on a long TMPDIR, so Yosys runs with /tmp.
SYNTH_SCRIPT := \
	read_liberty -lib $(KIT_LIB); \
	read_slang $(SEQ_RTL) --top pawl_seq; \
	synth -top pawl_seq -flatten; \
	dfflibmap -liberty $(KIT_LIB) -dont_use *lpflow*; \
	abc -liberty $(KIT_LIB) -dont_use *lpflow* -dont_use *probe*; \
	opt_clean -purge; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean -purge; \
	tee -o $(RTL_OUT)/pawl_seq_synth.stat stat -liberty $(KIT_LIB); \
	write_verilog -noattr $(RTL_OUT)/pawl_seq_gates.v; \
	write_json $(RTL_OUT)/pawl_seq_gates.json

synth: $(RTL_OUT)/pawl_seq_gates.spice

$(RTL_OUT)/pawl_seq_gates.spice: $(SEQ_RTL) rtl/gates_to_spice.py | $(RTL_OUT)
	TMPDIR=/tmp yosys -q -l $(RTL_OUT)/pawl_seq_synth.log -p '$(SYNTH_SCRIPT)'
	@grep -q 'sky130_fd_sc_hd__and2_1 *clock_gate' $(RTL_OUT)/pawl_seq_gates.v || \
		{ echo "error: the clock gate was lost in synthesis" >&2; exit 1; }
	$(PYTHON) rtl/gates_to_spice.py $(RTL_OUT)/pawl_seq_gates.json $(KIT_CIR) $@ \
		--top pawl_seq --subckt pawl_seq_gates

# ------------------------------------------------------------------------------
# sequencer testbench
# ------------------------------------------------------------------------------

# The bench runs on the RTL and on the routed netlist with the kit's functional
# cell models, and prints the two figures alone on stdout, each the sum of both
# runs. Compiler output goes to a log, and a run that stops before its figures
# fails the bench.
logic-bench: $(SEQ_FLOW)/6_final.v | $(RTL_OUT)
	@failures=0; unknowns=0; \
	for view in rtl gates; do \
		design=$$([ $$view = rtl ] && echo $(SEQ_RTL) || echo $(SEQ_FLOW)/6_final.v); \
		$(IVERILOG) -s pawl_seq_tb -o $(RTL_OUT)/pawl_seq_tb_$$view.vvp \
			rtl/pawl_seq_tb.sv $$design $(KIT_V) > $(RTL_OUT)/pawl_seq_tb_$$view.log 2>&1 || \
			{ cat $(RTL_OUT)/pawl_seq_tb_$$view.log >&2; exit 1; }; \
		figures=$$(vvp -n $(RTL_OUT)/pawl_seq_tb_$$view.vvp) || exit 1; \
		count=$$(sed -nE 's/^failures = ([0-9]+)$$/\1/p' <<< "$$figures"); \
		unknown=$$(sed -nE 's/^reset_unknowns = ([0-9]+)$$/\1/p' <<< "$$figures"); \
		[[ "$$count" =~ ^[0-9]+$$ && "$$unknown" =~ ^[0-9]+$$ ]] || \
			{ echo "error: the $$view run of the testbench printed no figures" >&2; exit 1; }; \
		echo "$$view: failures $$count, reset_unknowns $$unknown" >&2; \
		failures=$$((failures + count)); \
		unknowns=$$((unknowns + unknown)); \
	done; \
	echo "failures = $$failures"; \
	echo "reset_unknowns = $$unknowns"

# ------------------------------------------------------------------------------
# sequencer flow
# ------------------------------------------------------------------------------

.PHONY: flow flow-bench

flow: $(SEQ_FLOW)/6_final.v

# The build prints its time on stderr, so that a bench that rebuilds the
# netlist still prints its figures alone on stdout.
$(SEQ_FLOW)/6_final.v: $(SEQ_RTL) flow/config.mk flow/floorplan.tcl flow/cts.tcl flow/pawl_seq.sdc \
		flow/sequencer.sh
	flow/sequencer.sh build >&2

# Prints the route violations and the worst setup and hold slack alone on stdout.
flow-bench: $(SEQ_FLOW)/6_final.v
	@flow/sequencer.sh figures

# ------------------------------------------------------------------------------
# detector model
# ------------------------------------------------------------------------------

MODEL_OUT  := $(BUILD)/model
MODEL_OSDI := $(MODEL_OUT)/pawl_detector.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/pawl_detector.va | $(MODEL_OUT)
	@openvaf $< -o $@ > $(MODEL_OUT)/openvaf.log 2>&1 || \
		{ cat $(MODEL_OUT)/openvaf.log >&2; echo "error: OpenVAF failed on $<" >&2; exit 1; }

# The model benches run from signoff with the corner's header and netlist.
model-bench: model
	@$(PYTHON) model/model_bench.py check

model-card-bench: model
	@$(PYTHON) model/model_bench.py card

model-records-bench: model
	@$(PYTHON) model/model_bench.py records

# ------------------------------------------------------------------------------
# long records on the model, outside CI
# ------------------------------------------------------------------------------

# The records bench runs once at each corner, three at a time. A run that
# fails is kept in the table as a failure with its log, not dropped.
RECORD_OUT     := $(BUILD)/model_records
RECORD_CORNERS := tt_27c_1v80 ss_n40c_1v62 ff_85c_1v98 ff_85c_1v62 \
                  tt_n40c_1v62 tt_27c_1v62 tt_85c_1v62 tt_n40c_1v98 tt_27c_1v98 tt_85c_1v98

.PHONY: model-records model-records-bench

model-records: model layout
	rm -rf $(RECORD_OUT) && mkdir -p $(RECORD_OUT)
	for corner in $(RECORD_CORNERS); do echo $$corner; done | \
	xargs -P 3 -n 1 sh -c 'signoff sim benches/model_records.toml model_records --corner $$0 --samples 0 \
		--out $(RECORD_OUT)/$$0 > $(RECORD_OUT)/$$0.log 2>&1 || true'
	@status=0; $(PYTHON) scripts/model_records_table.py $(RECORD_OUT) $(RECORD_CORNERS) \
		> $(RECORD_OUT)/table.rst || status=$$?; cat $(RECORD_OUT)/table.rst; exit $$status

# ------------------------------------------------------------------------------
# tests and housekeeping
# ------------------------------------------------------------------------------

# Every configuration is signed off in full. SIGNOFF OPEN (all misses listed
# in signoff/pending) exits 0, and SIGNOFF FAIL exits 1.
test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# design aids
# ------------------------------------------------------------------------------

gmid:
	$(PYTHON) scripts/gmid.py --corner tt_27c_1v80
	$(PYTHON) scripts/gmid.py --corner ss_n40c_1v62
	$(PYTHON) scripts/gmid.py --corner ff_85c_1v98

# The function bench simulates the extracted core, so the layout and its
# merged extraction are built too.
detect: rtl extract
	signoff sim signoff/pawl.toml function --corner tt_27c_1v80

$(RTL_OUT) $(MODEL_OUT):
	mkdir -p $@

clean:
	rm -rf $(RTL_OUT) $(MODEL_OUT) $(BUILD)/layout $(BUILD)/extracted $(BUILD)/flow

# ------------------------------------------------------------------------------
# seeded noisy sweeps, outside CI
# ------------------------------------------------------------------------------

# The runs go through signoff sim with benches/noise_transient.toml. That file
# includes the sign-off configuration, so each run gets the kit header, cells,
# options and .spiceinit of CI, and it lives outside signoff/, so CI never runs
# it. Each range runs its noisy and its noiseless sweep in one lane, and the two
# lanes run at once with one ngspice thread each.
NOISE_OUT     := $(BUILD)/noise_transient
NOISE_CORNERS := tt_27c_1v80 ff_85c_1v62
NOISE_SIM     := signoff sim benches/noise_transient.toml -j 1
NOISE_TIME    := /usr/bin/time -f 'user_s = %U\nsystem_s = %S\nwall_s = %e'

.PHONY: noise-transient

# The corners run one after the other, each with its two lanes at once. The
# deck reads its noise source from $(NOISE_OUT)/setup.inc, which the corner
# being run fills, so the corners never run in parallel, even under make -j.
noise-transient:
	for corner in $(NOISE_CORNERS); do $(MAKE) --no-print-directory noise-transient-$$corner || exit 1; done

noise-transient-%:
	rm -rf $(NOISE_OUT)/$* && mkdir -p $(NOISE_OUT)/$*
	set -o pipefail; $(NOISE_TIME) -o $(NOISE_OUT)/$*/transfer.time \
		$(NOISE_SIM) noise_transfer --corner $* --out $(NOISE_OUT)/$*/transfer 2>&1 | \
		tee $(NOISE_OUT)/$*/transfer.log
	$(PYTHON) measure/noise_transient.py setup $(NOISE_OUT)/$* benches/conformance.sp --corner $*
	cp $(NOISE_OUT)/$*/setup.inc $(NOISE_OUT)/setup.inc
	@pids=""; \
	for index in 0 1; do \
		( for kind in noisy quiet; do \
			flag=$$([ $$kind = noisy ] && echo 1 || echo 0); \
			echo "noise_transient $* range $$index $$kind"; \
			$(NOISE_TIME) -o $(NOISE_OUT)/$*/$$kind$$index.time \
				$(NOISE_SIM) noise_transient --corner $* --at rangesel=$$index --at noisy=$$flag \
				--out $(NOISE_OUT)/$*/$$kind$$index > $(NOISE_OUT)/$*/$$kind$$index.log 2>&1 || \
				{ cat $(NOISE_OUT)/$*/$$kind$$index.log >&2; exit 1; }; \
		  done ) & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status
	$(PYTHON) measure/noise_transient.py report $(NOISE_OUT)/$* --corner $*

# ------------------------------------------------------------------------------
# drawn core
# ------------------------------------------------------------------------------

# Magic exits 0 even when its script stops on an error, so the GDS is removed
# first and a missing GDS or an error line in the log fails the target.
LAYOUT_OUT     := $(BUILD)/layout
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-figure extract

layout:
	mkdir -p $(LAYOUT_OUT)
	rm -f $(LAYOUT_OUT)/pawl_core.gds
	cd $(LAYOUT_OUT) && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/pawl_core.tcl < /dev/null > magic.log 2>&1
	@if grep -q '^Error' $(LAYOUT_OUT)/magic.log || [ ! -s $(LAYOUT_OUT)/pawl_core.gds ]; then \
		cat $(LAYOUT_OUT)/magic.log >&2; \
		echo "error: $(LAYOUT_OUT)/pawl_core.gds was not written" >&2; exit 1; \
	fi

# Magic's extraction through signoff, then each group of parallel fingers as
# one device, which the whole-circuit benches simulate.
EXTRACTED := $(BUILD)/extracted/pawl_core.spice
MERGED    := $(LAYOUT_OUT)/pawl_core_merged.spice

extract: layout
	rm -f $(EXTRACTED) $(MERGED)
	signoff extract signoff/pawl_core.toml pawl_core
	$(PYTHON) scripts/merge_fingers.py $(EXTRACTED) $(MERGED)

layout-figure: layout
	@[ -n "$(KLAYOUT_PYTHON)" ] || \
		{ echo "error: set KLAYOUT_PYTHON or PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) scripts/layout_png.py $(LAYOUT_OUT)/pawl_core.gds \
		doc/figures/core_layout.png

# ------------------------------------------------------------------------------
# datasheet figures
# ------------------------------------------------------------------------------

# The plots read the run folders of the last signoff run of signoff/pawl.toml,
# so that every curve comes from the run that the datasheet's tables cite.
SIGNOFF_SPEC := $(BUILD)/signoff/pawl/spec

.PHONY: datasheet-figures

datasheet-figures: layout-figure
	$(PYTHON) scripts/datasheet_figures.py $(SIGNOFF_SPEC) --out doc/figures

# ------------------------------------------------------------------------------
# crossing corners, outside CI
# ------------------------------------------------------------------------------

# Each bench runs once at each crossing corner, four runs at a time with one
# ngspice thread each. signoff sim exits non-zero on a missed row, which is a
# result here, so the table script judges each log instead and fails on a run
# that judged no row.
CROSS_OUT     := $(BUILD)/crossings
CROSS_CORNERS := ss_85c_1v62 ff_n40c_1v98 ff_85c_1v62_high_rc ss_n40c_1v62_low_rc ff_85c_1v98_high_rc
CROSS_BENCHES := bias stability startup pga la rect out conformance reading

.PHONY: crossings

crossings: all
	rm -rf $(CROSS_OUT) && mkdir -p $(CROSS_OUT)
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
		echo $$corner $$bench; done; done | \
	xargs -P 4 -n 2 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 \
		--out $(CROSS_OUT)/$$0.$$1 > $(CROSS_OUT)/$$0.$$1.log 2>&1 || true'
	$(PYTHON) scripts/crossings_table.py $(CROSS_OUT) $(CROSS_CORNERS) > $(CROSS_OUT)/table.rst
	cat $(CROSS_OUT)/table.rst

# ------------------------------------------------------------------------------
# reading budget, outside CI
# ------------------------------------------------------------------------------

# The block benches run at the budget's corners and at the supply and
# temperature ends of tt, one signoff sim call after another with signoff's
# own workers. The script then splits each mid-range reading change into block
# terms, and fails on a run that printed no figures.
BUDGET_OUT := $(BUILD)/reading_budget

.PHONY: reading-budget

reading-budget:
	rm -rf $(BUDGET_OUT) && mkdir -p $(BUDGET_OUT)
	@status=0; $(PYTHON) scripts/reading_budget.py run $(BUDGET_OUT) > $(BUDGET_OUT)/table.rst || status=$$?; \
		cat $(BUDGET_OUT)/table.rst; exit $$status
