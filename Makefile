# ALFIQ receiver slice
PYTHON ?= python3
CONFIG := signoff/alfiq.toml

.PHONY: all test tables channel unit lane lane-behavioural signoff lock-copy

all: tables channel

tables:
	$(PYTHON) tables/gen_tables.py

channel:
	$(PYTHON) channel/gen_channel.py

unit:
	$(PYTHON) -m pytest -q tests

# the typical transistor lane, with its figures and the eye plot
lane:
	LANE_PLOT=$(CURDIR)/doc/eye_tt.png signoff sim $(CONFIG) lane --corner tt

# the lane on behavioural stand-ins (never in CI); TRANSISTOR="ctle vco" swaps blocks in
lane-behavioural:
	$(PYTHON) benches/behavioural/run.py --transistor $(TRANSISTOR)

signoff:
	signoff run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# what CI runs: every generated file rebuilt and unchanged, the unit tests, then sign-off
test: all
	git diff --exit-code -- tables channel
	$(MAKE) unit
	$(MAKE) signoff
