# ============================================================================
# Makefile  build, simulate and sign off the dipdrive slice
# ============================================================================

PYTHON_BASE ?= /usr/bin/python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/dipdrive.toml

export PATH        := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH  := $(CURDIR)/model
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv channel lane lane-behavioural pytest signoff pending test clean

all: venv channel

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Channels (generated SPICE is committed; --check fails if it is stale)
# ----------------------------------------------------------------------------

channel: venv
	$(PYTHON) channel/build.py --check

channel-write: venv
	$(PYTHON) channel/build.py
	$(PYTHON) channel/build.py --plot doc/plots/channel_loss.png

# ----------------------------------------------------------------------------
# Lane at the typical corner
# ----------------------------------------------------------------------------

lane: venv
	mkdir -p build/matplotlib
	LANE_PLOT=$(CURDIR)/doc/plots/lane_eye_tt.png signoff sim $(CONFIG) lane --corner tt

lane-behavioural: venv
	mkdir -p build/matplotlib
	$(PYTHON) benches/lane.py lane --folder build/lane_behavioural \
	  --behavioural tx_clkbuf,tx_dcc,tx_clkdist,tx_div2,tx_latch,tx_mux2,tx_tapgen,tx_predrv,tx_drvcore,tx_bias,tx_dcd

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pytest: venv
	mkdir -p build/matplotlib
	$(PYTHON) -m pytest -q model tests

signoff: venv
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

# Every step runs, so the pending list is printed after a failed sign-off too.
test: venv channel
	mkdir -p build/matplotlib
	status=0; \
	$(PYTHON) -m pytest -q model tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
