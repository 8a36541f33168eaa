# BOMAC: make runs the follower at typical; make check is the CI gate
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# post steps and layout scripts run as python3, so the venv comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all follower check test signoff gmid venv

all: follower

follower: venv
	signoff sim signoff/bomac.toml follower --corner tt

check: test signoff

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration in turn; the open items are printed first
signoff: venv
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending | sed 's/^/  /'
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

gmid: venv
	$(PYTHON) sizing/gmid.py --plot doc/gmid.png
