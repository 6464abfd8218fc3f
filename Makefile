CONFIG := signoff/lna.toml
BENCHES := ac sp noise iip3 power tran loop op model trim
CROSSINGS := crossings/lna_crossings.toml
CROSSING_BENCHES := ac sp noise op loop
SIGNOFF_CONFIGS = $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
VENV := build/venv
IN_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: results test pytest signoff setup crossings model sweeps datasheet

# every bench at tt, then its rows, each bench's table even where one misses
results: setup extracted model
	@failed=0; for bench in $(BENCHES); do \
	  $(IN_VENV) signoff sim $(CONFIG) $$bench --corner tt || failed=1; \
	  cat build/signoff/lna.sim.$$bench/spec/table.md || failed=1; echo; \
	done; exit $$failed

# the short benches at the crossings, each bench's table even where one fails
crossings: setup extracted model
	@failed=0; for bench in $(CROSSING_BENCHES); do \
	  $(IN_VENV) signoff sim $(CROSSINGS) $$bench || failed=1; \
	  cat build/signoff/lna_crossings.sim.$$bench/spec/table.md || failed=1; echo; \
	done; exit $$failed

# what CI runs
test: pytest signoff

setup: $(VENV)/requirements.txt

# the copy of requirements.txt marks a finished install
$(VENV)/requirements.txt: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	cp requirements.txt $@

pytest: setup
	$(IN_VENV) python3 -m pytest -q tests

signoff: setup extracted model
	@test -n "$(SIGNOFF_CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@failed=0; for config in $(SIGNOFF_CONFIGS); do \
	  $(IN_VENV) signoff run $$config || failed=1; \
	done; exit $$failed

# the Verilog-A model, and the start-up file that lets ngspice load it outside signoff
MODEL := build/model
model: $(MODEL)/lna.osdi $(MODEL)/.spiceinit

$(MODEL)/lna.osdi: model/lna.va
	mkdir -p $(MODEL)
	openvaf $< -o $@

$(MODEL)/.spiceinit:
	mkdir -p $(MODEL)
	printf 'set num_threads=1\nosdi $(CURDIR)/$(MODEL)/lna.osdi\n' > $@

# the model's sweeps at every corner's fit, recorded in doc/sweeps.rst
sweeps: setup extracted model
	$(IN_VENV) signoff sim $(CONFIG) model
	rm -rf build/sweeps
	SPICE_USERINIT_DIR=$(CURDIR)/$(MODEL) $(IN_VENV) python3 -m lna_measure.sweeps \
	  --runs build/signoff/lna.sim.model/spec/model --out build/sweeps --doc doc/sweeps.rst

# the datasheet from the last make test (its signoff run) and make sweeps
DATASHEET_RUN ?= signoff run signoff/lna.toml at $(shell git describe --always --dirty)
datasheet: setup
	$(IN_VENV) PYTHONPATH=$(CURDIR) python3 doc/datasheet.py build/signoff/lna/spec $(SWEEPS) --name "$(DATASHEET_RUN)"

# drawn pair: Magic draws the half and mirrors it, then the resistor layers Magic leaves out are added
# signoff/lna_pair.toml reads both, and signoff/lna.toml the extracted netlists, so the signoff target builds them first
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout
EXTRACTED := build/extracted
LAYOUT_PNG := doc/lna_layout.png
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-png layout-caps extracted

layout: $(LAYOUT)/lna.gds $(LAYOUT)/lna_half.gds

# Magic reads any .mag in its folder before generating a cell, so it starts in an empty one
$(LAYOUT)/lna.gds $(LAYOUT)/lna_half.gds &: layout/lna.tcl layout/lna_half.tcl layout/resistor_marks.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a python with the klayout module" >&2; exit 1; }
	rm -rf $(LAYOUT)/magic
	mkdir -p $(LAYOUT)/magic
	cd $(LAYOUT)/magic && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/lna.tcl < /dev/null > magic.log 2>&1
	@! grep -B2 -A2 "^Error" $(LAYOUT)/magic/magic.log
	@grep "size" $(LAYOUT)/magic/magic.log
	for cell in lna_half lna; do \
	  $(PYTHON_EXE) layout/resistor_marks.py $(LAYOUT)/magic/$$cell.gds $(LAYOUT)/$$cell.gds || exit 1; \
	done

# Magic's extraction of the pair and of the half, with its fingers merged into the schematic's devices
# the feedback loop's nets keep their small couplings, which grounded would cost 0.06 dB of hg match at ss_hot
FEEDBACK_NETS := x xfb_g3 xadd_g5 xin_d1 xfb_s3 xfb_f1 xfb_f2 xadd_s5
extracted: $(EXTRACTED)/lna_merged.spice $(EXTRACTED)/lna_half_merged.spice

$(EXTRACTED)/%_merged.spice: $(LAYOUT)/lna.gds $(LAYOUT)/lna_half.gds layout/merge_fingers.py $(wildcard cells/*.sp)
	$(IN_VENV) signoff extract signoff/lna_pair.toml $*
	python3 layout/merge_fingers.py $(EXTRACTED)/$*.spice cells/$*.sp $@ --cell $* --keep $(FEEDBACK_NETS)

layout-png: $(LAYOUT)/lna.gds
	klayout -b -r layout/layout_png.py -rd gds=$(LAYOUT)/lna.gds -rd png=$(LAYOUT_PNG) \
	  -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# extracted capacitance of the signal nets, from Magic's netlist of the pair that make extracted leaves
layout-caps: $(EXTRACTED)/lna_merged.spice
	python3 layout/net_caps.py $(EXTRACTED)/lna.spice

# Touchstone files and the datasheet's plots, from benches on the extracted pair
# signoff sim exits non-zero for a missed row too, so a run is judged by the data files it leaves
TOUCHSTONE := build/touchstone
TOUCHSTONE_RUN := build/signoff/touchstone

.PHONY: touchstone

touchstone: setup extracted
	$(IN_VENV) signoff sim $(CONFIG) sp --corner tt --samples 0 --out $(TOUCHSTONE_RUN) || \
	  echo "signoff sim exited non-zero, which a missed row also does: the sp tables are checked next"
	rm -rf $(TOUCHSTONE)
	$(IN_VENV) python3 -m lna_measure.touchstone $(TOUCHSTONE_RUN)/spec/sp/tt $(TOUCHSTONE) \
	  --comment "gingham-lna, extracted pair with 150 fF of pad on each input, corner tt" \
	  --comment "data from signoff sim $(CONFIG) sp --corner tt"

PLOT_CORNERS := tt,ss_cold,ss_hot,ff_cold
PLOT_RUN := build/signoff/plots
SWEEPS := build/sweeps
SWEEP_FILES := $(foreach name,levels_tt_lg levels_tt_hg band_tt_lg band_tt_hg,$(SWEEPS)/iip3_$(name).csv)

.PHONY: plots plots-sweeps

# the IIP3 plots read the model's sweeps from make sweeps, so those files are looked for before anything is redrawn
plots-sweeps:
	@missing=0; for file in $(SWEEP_FILES); do \
	  test -f $$file || { echo "$$file is missing: run make sweeps before make plots" >&2; missing=1; }; \
	done; exit $$missing

plots: plots-sweeps setup extracted layout-png
	$(IN_VENV) signoff sim $(CONFIG) ac noise sp --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(PLOT_RUN) || \
	  echo "signoff sim exited non-zero, which a missed row also does: the data files are checked next"
	$(IN_VENV) PYTHONPATH=$(CURDIR) python3 doc/plots.py $(PLOT_RUN)/spec $(SWEEPS)
