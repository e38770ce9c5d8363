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

.PHONY: all venv channel layout layout-plot lane model modes-corners training-plot logic flow lane-behavioural lane-swaps trials crossed pytest signoff pending test clean

all: venv channel

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# The command benches in $(CONFIG) run $(VENV)/bin/python by its relative
# path, so signoff needs this venv even from a shell that lacks it on PATH.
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
# Drawn driver core (Magic, from the kit's device generators)
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

# Magic exits 0 even when the GDS writer reports problems, so its log is read.
# The extraction that every bench simulates has the fingers of each drawn
# device joined into one multi-finger device (layout/lump.py).
layout: build/layout/tx_drvcore.gds build/layout/tx_drvcore.spice

build/layout/tx_drvcore.gds: layout/tx_drvcore.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tx_drvcore.tcl > build/layout/magic.log 2>&1
	@if grep -q 'problems occurred' build/layout/magic.log; then grep 'problems occurred' build/layout/magic.log; exit 1; fi
	@test -s $@ || { echo "layout: Magic wrote no GDS, see build/layout/magic.log"; exit 1; }

build/layout/tx_drvcore.spice: build/layout/tx_drvcore.gds layout/extract.tcl layout/lump.py circuits/tx_drvcore.sp
	rm -f $@ build/layout/tx_drvcore_fingers.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1
	@test -s build/layout/tx_drvcore_fingers.spice || { echo "layout: Magic wrote no extraction, see build/layout/extract.log"; exit 1; }
	$(PYTHON_BASE) layout/lump.py build/layout/tx_drvcore_fingers.spice circuits/tx_drvcore.sp tx_drvcore $@

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/tx_drvcore.gds doc/plots/drvcore_layout.png

# ----------------------------------------------------------------------------
# Lane at the typical corner
# ----------------------------------------------------------------------------

# signoff sim judges the lane's rows, some of which may be open, so the
# target succeeds when the lane's own output holds its figures and its plot.
# The bench's progress lines are shown while it runs; signoff's output goes
# to build/lane_tt.txt.
LANE_RUN := build/lane_tt

lane: venv layout
	mkdir -p build/matplotlib
	rm -rf $(LANE_RUN) build/lane_tt.txt build/lane_eye_tt.png
	@echo "lane: training and PRBS7 over the long channel at tt, about 15 minutes"
	@LANE_PLOT=$(CURDIR)/build/lane_eye_tt.png signoff sim $(CONFIG) lane --corner tt --out $(LANE_RUN) > build/lane_tt.txt 2>&1 & \
	  job=$$!; log=$(LANE_RUN)/spec/lane/tt/command.log; \
	  while [ ! -f $$log ] && kill -0 $$job 2>/dev/null; do sleep 1; done; \
	  if [ -f $$log ]; then tail -n +1 -F --pid=$$job $$log 2>/dev/null | grep --line-buffered '^lane: '; fi; \
	  wait $$job || true
	@$(PYTHON) benches/lane_summary.py $(LANE_RUN)/spec/lane/tt/command.log --corner tt --plot build/lane_eye_tt.png
	@grep '^row ' build/lane_tt.txt || true

# Model bench at the typical corner: block runs, tap search and the logic's
# calibration; writes the statistical eye and bathtub of the long channel.
model: venv layout
	mkdir -p build/matplotlib
	MODEL_PLOTS=$(CURDIR)/doc/plots signoff sim $(CONFIG) model --corner tt > build/model_tt.txt 2>&1 || true
	cat build/model_tt.txt
	grep -q '^model tt: eye_width_ui=' build/model_tt.txt

# Mode bench at every corner, MODES_PARALLEL corners at a time, each with
# its long-channel and short-channel decks side by side (MODES_JOBS), which
# takes the whole of an 8-core machine. Each corner's output goes to
# build/modes_CORNER.txt and its figures line to build/modes_corners.txt,
# failed rows included; the target fails only when a corner printed no
# figures.
MODES_CORNERS  ?= tt ss_hot ss_cold ff_cold
MODES_JOBS     ?= 2
MODES_PARALLEL ?= 4

modes-corners: venv layout
	mkdir -p build/matplotlib
	printf '%s\n' $(MODES_CORNERS) | MODES_JOBS=$(MODES_JOBS) xargs -P $(MODES_PARALLEL) -I{} sh -c 'signoff sim $(CONFIG) modes --corner {} --out build/modes_{} > build/modes_{}.txt 2>&1; echo "modes {}: exit $$?"'
	for corner in $(MODES_CORNERS); do grep -h "^modes $$corner:" build/modes_$$corner.txt || echo "modes $$corner: no figures"; done > build/modes_corners.txt
	cat build/modes_corners.txt
	! grep -q ': no figures' build/modes_corners.txt

# Calibration trace of the logic on the plant of the tt lane run above
training-plot: lane
	$(PYTHON) tb/plot_training.py $(LANE_RUN)/spec/lane/tt/plant.json doc/plots/training_tt.png

# Logic bench: cocotb cases around the plant and the reset test, in Icarus
logic: venv
	$(PYTHON) tb/logic.py

# Blocks go from behavioural to transistors in this order, one step a run.
SWAPS := tx_bias,tx_drvcore tx_predrv tx_dcd tx_clkbuf tx_clkdist tx_dcc tx_div2 tx_latch,tx_mux2 tx_tapgen
ALL_BLOCKS := tx_clkbuf,tx_dcc,tx_clkdist,tx_div2,tx_latch,tx_mux2,tx_tapgen,tx_predrv,tx_drvcore,tx_bias,tx_dcd

lane-behavioural: venv
	mkdir -p build/matplotlib
	$(PYTHON) benches/lane.py lane --fixed --folder build/lane_behavioural --behavioural $(ALL_BLOCKS)

# Every step of the swap sequence as its own run, JOBS at a time
JOBS ?= 4
lane-swaps: venv
	mkdir -p build/matplotlib build/lane_swaps
	behavioural=$(ALL_BLOCKS); step=0; \
	{ echo "0 none $$behavioural"; \
	  for swap in $(SWAPS); do \
	    step=$$((step + 1)); \
	    for block in $$(echo $$swap | tr , ' '); do behavioural=$$(echo ,$$behavioural, | sed "s/,$$block,/,/; s/^,//; s/,$$//"); done; \
	    echo "$$step $$swap $$behavioural"; \
	  done; } > build/lane_swaps/plan.txt
	xargs -P $(JOBS) -L 1 sh -c '$(PYTHON) benches/lane.py lane --fixed --folder build/lane_swaps/step$$0 --behavioural "$$2" > build/lane_swaps/step$$0.txt 2>&1; echo "step $$0 ($$1 on transistors): $$(tr "\n" " " < build/lane_swaps/step$$0.txt)"' < build/lane_swaps/plan.txt

# Trial copies of the detector with a deliberate slip (tests/trials), each
# run as the tt lane in a copy of the tree; the results go to build/trials.
TRIALS := $(basename $(notdir $(wildcard tests/trials/*.patch)))

trials: venv
	mkdir -p build/trials build/matplotlib
	for trial in $(TRIALS); do \
	  rm -rf build/trials/$$trial && mkdir -p build/trials/$$trial && \
	  git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t build/trials/$$trial && \
	  ln -s $(CURDIR)/$(VENV) build/trials/$$trial/$(VENV) && \
	  patch -d build/trials/$$trial -p1 < tests/trials/$$trial.patch || exit 1; \
	done
	printf '%s\n' $(TRIALS) | xargs -P $(JOBS) -I{} sh -c 'cd build/trials/{} && signoff sim signoff/dipdrive.toml lane --corner tt > ../{}.txt 2>&1; echo "trial {}: $$(grep "^lane tt:" ../{}.txt)"'

# ----------------------------------------------------------------------------
# Crossed corners (outside CI)
# ----------------------------------------------------------------------------

# Short benches at crossings of process, supply, temperature and passives
# that the locked corners leave out, CROSSED_JOBS runs at a time of one core
# each. A run's figures go to build/crossed/results.txt, its output to
# BENCH_CORNER.txt beside it. The clock bench is left out unless named.
CROSSED         := build/crossed
CROSSED_BENCHES ?= window dcc driver_ac startup driver serializer
CROSSED_JOBS    ?= 2

crossed: venv layout
	mkdir -p $(CROSSED) build/matplotlib
	$(PYTHON) benches/crossed.py --folder $(CROSSED) --benches $(CROSSED_BENCHES)
	xargs -P $(CROSSED_JOBS) -L 1 sh -c 'start=$$(date +%s); \
	  signoff sim -j 1 $(CROSSED)/crossed.toml $$0 --corner $$1 --out $(CROSSED)/$$0_$$1 > $(CROSSED)/$$0_$$1.txt 2>&1; \
	  code=$$?; echo "$$code $$(( $$(date +%s) - start ))" > $(CROSSED)/$$0_$$1.status; \
	  echo "$$0 $$1: exit $$code"' < $(CROSSED)/plan.txt
	$(PYTHON) benches/crossed.py --folder $(CROSSED) --benches $(CROSSED_BENCHES) --collect
	cat $(CROSSED)/results.txt

# ----------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, sky130hd
# ----------------------------------------------------------------------------

# Work folders under build/flow; the figures print last.
flow:
	python3 flow/run.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pytest: venv
	mkdir -p build/matplotlib
	$(PYTHON) -m pytest -q model tests

signoff: venv layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

# Every step runs, so the pending list is printed after a failed sign-off too.
# The failing lines of each sign-off are repeated last, where the tail of a
# long log still shows them: those of open rows first, then the last lines of
# each project command's log that holds a Python traceback, then every other
# failing line and the verdicts.
test: venv channel layout
	mkdir -p build/matplotlib build/logs
	status=0; \
	$(PYTHON) -m pytest -q model tests || status=1; \
	for config in $(CONFIGS); do \
	  log=build/logs/signoff-$$(basename $$config .toml).log; \
	  { signoff run $$config; echo $$? > $$log.status; } 2>&1 | tee $$log; \
	  [ "$$(cat $$log.status)" = 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "Failing lines of open rows:"; \
	grep -h -E '^ +fail .*\[open' build/logs/signoff-*.log; \
	for log in build/signoff/*/spec/*/*/command.log; do \
	  if [ -f $$log ] && grep -q -E '^Traceback|^[A-Za-z.]+Error: ' $$log; then echo "Last lines of $$log:"; tail -n 12 $$log; fi; \
	done; \
	echo "Sign-off verdicts and other failing lines:"; \
	grep -h -E '^(FAIL|ERROR) |^ +fail |^SIGNOFF ' build/logs/signoff-*.log | grep -v -E '^ +fail .*\[open'; \
	exit $$status

clean:
	rm -rf build
