# PYTHON
# .ci/setup installs the packages into build/venv, because the distribution's pip refuses a system-wide
# install. The venv goes first on PATH, since signoff runs the post scripts as python3 from PATH.
VENV := $(CURDIR)/build/venv
ifneq ($(wildcard $(VENV)/bin/python3),)
export PATH := $(VENV)/bin:$(PATH)
endif
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/lufmuxbuf.toml
# The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR and deletes
# them after loading, so two klayout runs that share a TMPDIR can lose each other's files. Every run
# gets a folder of its own.
KLAYOUT_TMP := $(CURDIR)/build/tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$$(mktemp -d -p $(KLAYOUT_TMP)) \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNERS := tt ss_cold ss_hot ff_hot ff_cold

.PHONY: all gmid sizing model test layout rules layout-png abstract lef wire-loads signoff check scan channel review op fixed-rz crossings \
        model-runs model-scan datasheet-plots datasheet-table datasheet-figures rz-sweep clean

all: gmid

# GM/ID TABLES AND SIZING
gmid: build/gmid/.done

build/gmid/.done: sizing/gmid_sweep.py
	$(PYTHON) sizing/gmid_sweep.py --out build/gmid
	touch $@

sizing: gmid
	$(PYTHON) sizing/size_lufmuxbuf.py --tables build/gmid --circuits circuits

# VERILOG-A MODEL
model: build/models/lufmuxbuf.osdi

build/models/lufmuxbuf.osdi: models/lufmuxbuf.va
	mkdir -p $(@D)
	openvaf -o $@ $<

# LAYOUT
# Always redrawn, so a patched script in a copy of the tree never meets an older GDS.
layout:
	$(KLAYOUT) -r layout/lufmuxbuf_core.py
	$(KLAYOUT) -r layout/lufmuxbuf_channel.py
	$(KLAYOUT) -r layout/lufmuxbuf.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/lufmuxbuf_core.gds --cell lufmuxbuf_core
	$(PYTHON) layout/rules.py build/gds/lufmuxbuf_channel.gds --cell lufmuxbuf_channel
	$(PYTHON) layout/rules.py build/gds/lufmuxbuf.gds --cell lufmuxbuf

layout-png: layout
	$(KLAYOUT) -r layout/png.py
	$(KLAYOUT) -rd gds=build/gds/lufmuxbuf.gds -rd png=doc/layout.png -r layout/png.py

# LEF ABSTRACT OF THE MACRO
# signoff compares the committed abstract with the one in build/lef, which abstract writes from the GDS.
abstract: layout
	$(PYTHON) layout/lef.py build/gds/lufmuxbuf.gds build/lef/lufmuxbuf.lef

lef: abstract
	cp build/lef/lufmuxbuf.lef lef/lufmuxbuf.lef

# WIRE LOADS OF THE MACRO
# The macro's extracted bus and out less what the leaves' own extractions put on those nets, for
# circuits/lufmuxbuf_wires.spice.
wire-loads: layout
	signoff extract signoff/lufmuxbuf_core.toml lufmuxbuf_core
	signoff extract signoff/lufmuxbuf_channel.toml lufmuxbuf_channel
	signoff extract signoff/lufmuxbuf_top.toml lufmuxbuf
	$(PYTHON) measure/wire_loads.py --top build/extracted/lufmuxbuf.spice --core build/extracted/lufmuxbuf_core.spice \
	  --channel build/extracted/lufmuxbuf_channel.spice

# TESTS AND SIGN-OFF
test: gmid model layout
	$(PYTHON) -m pytest -q tests

signoff: model layout abstract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# rules draws the core before it reads the GDS
check: sizing test rules signoff

# TYPICAL CHANNEL SCAN
scan: model layout
	$(SIM) scan --corner tt
	$(PYTHON) benches/plot_scan.py build/signoff/lufmuxbuf.sim.scan/spec/scan/tt/scan.dat doc/scan_tt.png

# CHANNEL ON-RESISTANCE AND LEAKAGE
channel: model layout
	for corner in $(CORNERS); do $(SIM) ron --corner $$corner || exit 1; done
	$(SIM) leak --corner ff_hot --at vin=0.3,1.3

# DESIGN REVIEW RUNS
review: model layout
	mkdir -p build/review
	$(SIM) stb --corner ss_hot --at vin=0.3,1.3 | tee build/review/stb_ss_hot.txt
	$(SIM) stb_op --schematic --corner ss_hot --at vin=0.3,1.3 | tee build/review/stb_op_ss_hot.txt
	$(SIM) input_low --corner tt | tee build/review/input_low_tt.txt
	$(SIM) input_low --corner ss_hot | tee build/review/input_low_ss_hot.txt
	$(SIM) powerdown --corner ff_hot | tee build/review/powerdown_ff_hot.txt
	$(SIM) powerdown --corner ss_cold | tee build/review/powerdown_ss_cold.txt
	for corner in $(CORNERS); do \
	  $(SIM) sample_hold --corner $$corner --at vin=0.3,1.3 | tee build/review/sample_hold_$$corner.txt || exit 1; \
	  $(SIM) startup --corner $$corner | tee build/review/startup_$$corner.txt || exit 1; \
	done

# FOLLOWER OPERATING POINT
# stb_op reads device internals by instance name, which only the schematic keeps.
op: model layout
	mkdir -p build
	for corner in $(CORNERS); do \
	  $(SIM) stb_op --schematic --corner $$corner --at vin=0.3,1.3 || exit 1; \
	done | tee build/op.txt

# FIXED NULLING RESISTOR FOR COMPARISON
# The variant runs in a copy of the tracked files, so the product tree is never patched. Both run on the
# schematic, because the patch changes the schematic and not the drawn core. The rppd's value lives in the
# patch alone, and the plot reads it from there.
FIXED_RZ_PATCH := benches/variants/fixed_rz.patch
MODES := --at vin=0.3,1.3 --at lp=0,1

fixed-rz: model layout
	rm -rf build/fixed_rz && mkdir -p build/fixed_rz
	git ls-files | tar cf - -T - | tar xf - -C build/fixed_rz
	cd build/fixed_rz && patch -p1 < $(FIXED_RZ_PATCH) && $(MAKE) --no-print-directory model layout
	for corner in $(CORNERS); do \
	  $(SIM) stb --schematic --corner $$corner $(MODES) -j 2 || exit 1; \
	  $(SIM) stb_op --schematic --corner $$corner $(MODES) -j 2 || exit 1; \
	done | tee build/fixed_rz_tracking.txt
	cd build/fixed_rz && for corner in $(CORNERS); do \
	  signoff sim signoff/lufmuxbuf.toml stb --schematic --corner $$corner $(MODES) -j 2 || exit 1; \
	  signoff sim signoff/lufmuxbuf.toml stb_op --schematic --corner $$corner $(MODES) -j 2 || exit 1; \
	done | tee ../fixed_rz.txt

# RZ DEVICE WIDTH SWEEP
# Every width runs in its own copy of the tracked files under build/rz_sweep, so the product tree is never
# patched. Settling is held against the 14 um device that was set from the bound (CL+Cc)/Cc.
RZ_REFERENCE_UM := 14
RZ_SWEEP_NOTE ?=

rz-sweep:
	$(PYTHON) benches/rz_sweep.py --widths 7:16 --reference $(RZ_REFERENCE_UM) -j 2 --out build/rz_sweep \
	  --doc doc/rz_sweep.md --note "$(RZ_SWEEP_NOTE)"

# CROSSINGS OUTSIDE THE LOCKED CORNERS
# The corners live in benches/crossings.py and never in a configuration under signoff/.
crossings: model layout
	$(PYTHON) benches/crossings.py --out build/crossings --doc doc/crossings.md

# MODEL BENCH AT EVERY CORNER
# Each corner runs into its own folder, because signoff sim empties its default folder on every call.
# With no --at the bench runs at the conditions of each of its rows, model with lp low and model_lp with
# lp high, and signoff gives the lp-high run the folder suffix _lp_1.
RUNS := build/datasheet/runs
MODEL_MODES := 0: 1:_lp_1
MODEL_RUN = $(RUNS)/model/$(1)/spec/model/$(1)$(2)

# A missed row still leaves the fitted parameters that the scan needs, so only a run that leaves no
# parameters stops here.
model-runs: model layout
	for corner in $(CORNERS); do \
	  rm -rf $(RUNS)/model/$$corner; \
	  $(SIM) model --corner $$corner -j 2 --out $(RUNS)/model/$$corner || echo "model-runs: a row missed at $$corner"; \
	  for mode in $(MODEL_MODES); do \
	    test -s $(call MODEL_RUN,$$corner,$${mode#*:})/model_parameters.json || \
	      { echo "model-runs: no parameters at $$corner, lp $${mode%%:*}" >&2; exit 1; }; \
	  done; \
	done

# LONG CHANNEL SCAN ON THE MODEL
MODEL_SCAN := build/model_scan
SCAN_SWITCHES := 10000
SCAN_SEED := 1

# One target a corner and mode, so that make -j runs the scans side by side.
SCAN_RUNS := $(foreach lp,0 1,$(foreach corner,$(CORNERS),scan-lp$(lp)-$(corner)))
.PHONY: $(SCAN_RUNS)

$(SCAN_RUNS): scan-lp%: model-runs
	$(PYTHON) benches/model_scan.py \
	  --parameters $(call MODEL_RUN,$(word 2,$(subst -, ,$*)),$(if $(filter 1,$(firstword $(subst -, ,$*))),_lp_1,))/model_parameters.json \
	  --corner $(word 2,$(subst -, ,$*)) --lp $(firstword $(subst -, ,$*)) --osdi build/models/lufmuxbuf.osdi \
	  --out $(MODEL_SCAN)/lp$(firstword $(subst -, ,$*))/$(word 2,$(subst -, ,$*)) \
	  --switches $(SCAN_SWITCHES) --seed $(SCAN_SEED)

model-scan: $(SCAN_RUNS)
	$(PYTHON) benches/model_scan_table.py \
	  $(foreach lp,0 1,$(foreach corner,$(CORNERS),$(MODEL_SCAN)/lp$(lp)/$(corner)/model_scan.json)) \
	  --doc doc/model_scan.md
	$(PLOTS) model-scan $(MODEL_SCAN)/lp0 doc/model_scan.png

# DATASHEET CURVES
PLOTS := MPLCONFIGDIR=$(CURDIR)/build/matplotlib $(PYTHON) measure/plots.py

datasheet-plots: layout fixed-rz
	for corner in $(CORNERS); do \
	  $(SIM) stb --corner $$corner --at vin=0.8 -j 1 --out $(RUNS)/stb/$$corner || exit 1; \
	  $(SIM) ron --corner $$corner -j 1 --out $(RUNS)/ron/$$corner || exit 1; \
	done
	$(PLOTS) loop-gain $(RUNS)/stb doc/loop_gain.png
	$(PLOTS) pm-tracking build/fixed_rz_tracking.txt build/fixed_rz.txt doc/pm_tracking.png --patch $(FIXED_RZ_PATCH)
	$(PLOTS) ron $(RUNS)/ron doc/ron.png
	@test -d $(call MODEL_RUN,tt) || { echo "datasheet-plots: no model run at tt, run make model-runs" >&2; exit 1; }
	$(PLOTS) model-switch $(call MODEL_RUN,tt) doc/model_switch.png

# DATASHEET TABLE FROM THE LAST SIGNOFF RUN OF EACH CONFIGURATION
datasheet-table:
	$(PYTHON) measure/spec_table.py --doc doc/datasheet.md

# DATASHEET FIGURES BEYOND THE ROWS
datasheet-figures: layout
	$(PYTHON) measure/datasheet_figures.py --runs $(RUNS) --out build/datasheet

# the venv of .ci/setup stays
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true
