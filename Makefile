# laidecon build and benches

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
CONFIG := signoff/laidecon.toml
CELLS := bias csa deconv shaper trackhold
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Longest first, so that the last runs to start are short ones
BENCHES := power inl_gas range inl_si trim csa_range wake wake_si noise event baseline bypass csa_margin stability pz startup sequencer
GAS_BENCHES := event baseline noise inl_gas wake range csa_margin csa_range trim
SI_BENCHES := event bypass inl_si wake_si range csa_margin csa_range
MODE ?= gas
CORNERS := tt ss_cold ff_hot ss_cold_rclow
JOBS ?= $(shell nproc)

.PHONY: all setup netlists rtl flow detector typ corners noise-breakdown enc-cdet crossings wake mismatch test layout pex layout-plot pileup model-check model-parameters model-inl model-train datasheet plots-check clean

# Install the Debian packages and check the machine's tools
setup:
	@missing=""; \
	command -v tclsh > /dev/null || missing="$$missing tcl"; \
	command -v git > /dev/null || missing="$$missing git"; \
	echo 'package require json; package require tcltest' | tclsh > /dev/null 2>&1 || missing="$$missing tcllib"; \
	command -v gnuplot > /dev/null || missing="$$missing gnuplot-nox"; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi
	@for tool in signoff ngspice xschem iverilog tclsh magic gnuplot openroad yosys klayout python3; do \
		command -v $$tool > /dev/null || { echo "setup: $$tool is missing"; exit 1; }; \
	done
	@test -f $(FLOW_HOME)/Makefile || { echo "setup: no OpenROAD flow at $(FLOW_HOME)"; exit 1; }
	@echo "setup: every tool is present"

all: setup netlists flow layout

# Netlist the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line"; exit 1)

# Run the sequencer through the OpenROAD flow and write its gates as kit SPICE
# Each run starts from an empty folder, because the flow does not notice a
# changed configuration.
FLOW_RESULTS := build/flow/results/sky130hd/sequencer/base
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_PORTS := clk en range bias_en reset clamp range_q ready

flow: build/gates/sequencer.spice

# The sequencer is built as its gate netlist
rtl: flow

$(FLOW_RESULTS)/6_final.v: rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/run.sh
	rm -rf build/flow
	flow/run.sh build/flow

build/gates/sequencer.spice: $(FLOW_RESULTS)/6_final.v tools/gates_to_spice.tcl
	tclsh tools/gates_to_spice.tcl $< $(CELL_SPICE) $@ sequencer_gates "$(SEQUENCER_PORTS)"

# Regenerate the detector tables
detector:
	tclsh benches/include/make_detector.tcl

# Run every bench at the typical corner, JOBS ngspice runs at a time
typ: all
	tclsh tools/sim_rows.tcl $(CONFIG) signoff/pending tt "$(BENCHES)" "-j $(JOBS)"

# Run the benches of one range at every corner, the corners side by side
corners: all
	@case "$(MODE)" in gas) benches="$(GAS_BENCHES)";; si) benches="$(SI_BENCHES)";; \
		*) echo "MODE must be gas or si"; exit 1;; esac; \
	tclsh tools/sim_rows.tcl $(CONFIG) signoff/pending "$(CORNERS)" "$$benches" "-j $(JOBS)"

# Print the noise contributions by block and by device at one corner
CORNER ?= tt
noise-breakdown: all
	tclsh tools/noise_breakdown.tcl $(CONFIG) $(CORNER)

# ENC at tt in the gas range for Cdet from 5 to 30 pF, one ngspice at a time
enc-cdet: all
	tclsh tools/enc_cdet.tcl $(CONFIG) build/enc_cdet doc/enc_cdet.rst

# Run the short benches at the crossing corners, outside CI
# They run first at the nominal code. Each crossing then gets its
# peaking-time code from the trim search, and its benches run again at that
# code from a configuration of its own.
CROSSING_BENCHES := event baseline pz inl_gas inl_si startup stability
crossings: all
	@corners="$$(tclsh tools/crossings.tcl $(CONFIG) build/crossings/laidecon.toml | tail -n 1)"; \
	status=0; \
	echo "== every crossing at the nominal code"; \
	tclsh tools/sim_rows.tcl build/crossings/laidecon.toml signoff/pending "$$corners" "$(CROSSING_BENCHES)" \
		"--samples 0 --out build/crossings/nominal -j $(JOBS)" || status=1; \
	echo "== trim search at every crossing, side by side"; \
	for corner in $$corners; do \
		signoff sim build/crossings/laidecon.toml trim --corner $$corner --out build/crossings/trim_$$corner \
			> build/crossings/trim_$$corner.log 2>&1 & \
	done; \
	wait; \
	for corner in $$corners; do \
		echo "== trim at $$corner"; \
		cat build/crossings/trim_$$corner.log; \
		code="$$(sed -n 's/^trim [^:]*: trim_code=\([0-9][0-9]*\),.*/\1/p' build/crossings/trim_$$corner.log)"; \
		if [ -z "$$code" ]; then echo "crossings: the trim search gave no code at $$corner"; status=1; continue; fi; \
		tclsh tools/crossings.tcl $(CONFIG) build/crossings/$$corner/laidecon.toml $$corner $$code || { status=1; continue; }; \
		tclsh tools/sim_rows.tcl build/crossings/$$corner/laidecon.toml signoff/pending $$corner "$(CROSSING_BENCHES)" \
			"--samples 0 --out build/crossings/run_$$corner -j $(JOBS)" || status=1; \
	done; \
	exit $$status

# Hold a second full-scale charge 2 to 20 us after the first, at tt and ss_cold_rclow
pileup: all
	tclsh tools/pileup.tcl $(CONFIG) build/pileup doc/pileup.rst

# Wake from power-down to ready
wake: all
	signoff sim $(CONFIG) wake --corner tt

# Baseline residual over 300 mismatch samples at tt
# This takes over an hour on two cores with the filter extracted, so CI leaves it out.
MISMATCH_SAMPLES ?= 300
MISMATCH_JOBS ?= 2
mismatch: all
	@echo "mismatch: $(MISMATCH_SAMPLES) samples of the baseline bench at tt, $(MISMATCH_JOBS) processes"
	@signoff sim $(CONFIG) baseline --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch \
		|| echo "mismatch: signoff reported a row out of its limits"
	@awk -F, '$$1 == "baseline_mismatch" { n++; x = $$3; sum += x; squares += x*x; if (n == 1 || x > worst) worst = x } \
		END { if (n < 2) { print "mismatch: no samples in build/mismatch/spec/values.csv"; exit 1 } \
		mean = sum/n; sigma = sqrt((squares - n*mean*mean)/(n - 1)); \
		printf "mismatch: %d samples of baseline.residual_pct, worst %.3f, mean %.3f, sigma %.3f (%% of peak)\n", n, worst, mean, sigma }' \
		build/mismatch/spec/values.csv

# Run the Tcl tests
test: setup
	tclsh tests/all.tcl

# Draw the filter's core in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

layout: build/layout/deconv.gds

build/layout/deconv.gds: layout/deconv.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/deconv.tcl < /dev/null > build/layout/deconv.log 2>&1
	@grep -E '^layout: (size|Magic|wrote)' build/layout/deconv.log

# Extract the filter and rerun its baseline row at every corner
pex: all layout
	signoff extract signoff/deconv.toml deconv
	@for corner in $(CORNERS); do \
		echo "== baseline at $$corner, filter extracted"; \
		signoff sim signoff/deconv.toml baseline --corner $$corner || exit 1; \
	done

# Plot the drawn filter
layout-plot: doc/deconv_layout.png

doc/deconv_layout.png: build/layout/deconv.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/deconv.gds $@

# Compare the channel model with the transistors at tt
MODEL_CHECK := build/model_check
MODEL_PARAMETERS := $(MODEL_CHECK)/spec/model/tt/model_parameters.txt
model-check: all
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_CHECK) -j 1
	@awk -F' = ' '/^(model_residual_pct|channel_residual_pct|residual_error_pct) = / { print "model-check: " $$1 " = " $$2; n++ } \
		END { if (n != 3) { print "model-check: the bench printed " n " of its three figures"; exit 1 } }' \
		$(MODEL_CHECK)/spec/model/tt/command.log

$(MODEL_PARAMETERS):
	$(MAKE) model-check

# Refresh the tt parameters that the sequencer's testbench reads
# The bench's status is not used here, because the model_parameters row
# fails by design when the fit has moved; the fresh file must exist instead.
model-parameters: all
	rm -rf $(MODEL_CHECK)
	-signoff sim $(CONFIG) model --corner tt --out $(MODEL_CHECK) -j 1
	@test -s $(MODEL_PARAMETERS) || { echo "model-parameters: the model bench wrote no parameters"; exit 1; }
	cp $(MODEL_PARAMETERS) model/parameters_tt.txt

# Long records on the model, with the parameters of the tt model bench
model-inl: $(MODEL_PARAMETERS)
	tclsh model/records.tcl inl gas $(MODEL_PARAMETERS) build/model_records/inl_gas
	tclsh model/records.tcl inl si $(MODEL_PARAMETERS) build/model_records/inl_si

model-train: $(MODEL_PARAMETERS)
	tclsh model/records.tcl train 10e3 $(MODEL_PARAMETERS) build/model_records/train_10k
	tclsh model/records.tcl train 100e3 $(MODEL_PARAMETERS) build/model_records/train_100k

# Regenerate the datasheet's tables and plots from the last signoff run
RUN ?= build/signoff/laidecon
datasheet: all layout-plot
	@test -f $(RUN)/spec/values.csv || { echo "datasheet: no run in $(RUN), so run signoff run $(CONFIG) first"; exit 1; }
	$(MAKE) enc-cdet
	@mkdir -p build/noise_breakdown
	@echo "datasheet: make noise-breakdown CORNER=tt, output in build/noise_breakdown/tt.log"
	@$(MAKE) noise-breakdown CORNER=tt > build/noise_breakdown/tt.log 2>&1 || { cat build/noise_breakdown/tt.log; exit 1; }
	tclsh tools/datasheet.tcl $(CONFIG) $(RUN) signoff/pending build/noise_breakdown/tt.log build/noise_breakdown/tt doc/datasheet.rst
	tclsh tools/plots.tcl $(RUN) build/plots doc/plots.gp doc/datasheet.rst

# Make the datasheet's plots from the last signoff run without touching doc/
plots-check: all
	@test -f $(RUN)/spec/values.csv || { echo "plots-check: no run in $(RUN), so run signoff run $(CONFIG) first"; exit 1; }
	@mkdir -p build/plots_check
	cp doc/datasheet.rst build/plots_check/datasheet.rst
	tclsh tools/plots.tcl $(RUN) build/plots_check/data doc/plots.gp build/plots_check/datasheet.rst

clean:
	rm -rf build spec
