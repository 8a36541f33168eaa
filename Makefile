# BOMAC: make runs the follower at typical; make check is the CI gate
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# post steps and layout scripts run as python3, so the venv comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all follower check test rules signoff gmid venv crossings gds layout-plot model datasheet records

all: follower

follower: venv gds model
	signoff sim signoff/bomac.toml follower --corner tt

check: test signoff

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the drawn core, written by the layout script and never committed
gds: venv
	python3 layout/bomac.py

# our own LU.b and wide-line spacing measurements; bomac_core.toml judges them
rules: gds
	python3 layout/rules.py build/gds/bomac.gds

# the Verilog-A model, compiled for ngspice and never committed
model: build/model/bomac.osdi

build/model/bomac.osdi: model/bomac.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

layout-plot: gds
	python3 layout/plot.py build/gds/bomac.gds doc/layout.png

# every configuration in turn; the open items are printed first
signoff: venv gds model
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending | sed 's/^/  /'
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

gmid: venv
	$(PYTHON) sizing/gmid.py --plot doc/gmid.png

# crossings of the specification's ranges, outside CI
# Only the spec check runs here; lock and faults are judged by make check. The report is
# written even when a row misses, and the target then exits with signoff's status.
CROSSINGS_RUN := signoff run crossings/bomac_crossings.toml --only spec -j 7 --out build/crossings

crossings: venv gds model
	@status=0; $(CROSSINGS_RUN) || status=$$?; \
	python3 crossings/report.py build/crossings --command "$(CROSSINGS_RUN)" || exit 1; \
	exit $$status

# the datasheet's runs, plots and tables, outside CI
# Each command is written beside its run once the run has ended, and the tables name it.
DATASHEET := build/datasheet
DATASHEET_CORNERS_RUN := signoff sim signoff/bomac.toml iq pd loop iout wake wake_held en_level offset follower icmr noise --corner tt,ss_1p08V_0C,ss_1p08V_70C,ff_1p32V_70C --samples 0 -j 6 --out $(DATASHEET)/corners
DATASHEET_MISMATCH_RUN := signoff sim signoff/bomac.toml iq offset --samples 50 -j 6 --out $(DATASHEET)/mismatch
DATASHEET_SWEEP_RUN := signoff sim datasheet/bomac_datasheet.toml iout_sweep -j 6 --out $(DATASHEET)/iout_sweep

# A row that misses (an open item of signoff/pending) still gives its figures, so the
# tables are written and the target then exits with the first non-zero status of signoff.
datasheet: venv gds model
	mkdir -p $(DATASHEET)
	rm -f $(DATASHEET)/*.command
	git log -1 --format=%h -- layout spice benches > $(DATASHEET)/source.commit
	git status --porcelain --untracked-files=no -- layout spice benches > $(DATASHEET)/source.changes
	@status=0; \
	$(DATASHEET_CORNERS_RUN) || status=$$?; \
	echo "$(DATASHEET_CORNERS_RUN)" > $(DATASHEET)/corners.command; \
	$(DATASHEET_MISMATCH_RUN) || { rc=$$?; [ $$status -ne 0 ] || status=$$rc; }; \
	echo "$(DATASHEET_MISMATCH_RUN)" > $(DATASHEET)/mismatch.command; \
	$(DATASHEET_SWEEP_RUN) || { rc=$$?; [ $$status -ne 0 ] || status=$$rc; }; \
	echo "$(DATASHEET_SWEEP_RUN)" > $(DATASHEET)/iout_sweep.command; \
	python3 -m datasheet.plots $(DATASHEET) doc || exit 1; \
	python3 -m datasheet.table $(DATASHEET) doc/datasheet.rst || exit 1; \
	exit $$status

# long records on the model and their checks on the transistors, outside CI
# The runner writes doc/records.rst even when a record misses a limit or fails, then exits non-zero.
records: venv gds model
	python3 -m records.run --out build/records
