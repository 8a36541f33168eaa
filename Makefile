# BOMAC: make runs the follower at typical; make check is the CI gate
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: follower check test signoff gmid

follower:
	signoff sim signoff/bomac.toml follower --corner tt

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration in turn; the open items are printed first
signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending | sed 's/^/  /'
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

gmid:
	$(PYTHON) sizing/gmid.py --plot doc/gmid.png
