# ============================================================================
# Makefile    Set-up, tests, benches and sign-off of the PLL
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER  ?= tt_0p70V_25C
JOBS    ?= 8
# ALL=1 runs every check of the logic bench, which otherwise stops at its first failure
ALL     ?=

.PHONY: all setup test loop osc pump model logic pfd signoff margins crossings clean

all: test loop

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest cocotb==2.1.0
	touch $@

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q

loop: setup
	$(PYTHON) -m benches.loop --corner $(CORNER) --plot doc/lock_transient.png

osc: setup
	$(PYTHON) -m benches.osc --corner $(CORNER) --plot

pump: setup
	$(PYTHON) -m benches.pump --corner $(CORNER)

model: setup
	$(PYTHON) -m benches.model --corner $(CORNER)

logic: setup
	$(PYTHON) -m benches.logic $(if $(ALL),--all)

# stock ORFS flow of the logic into build/flow, then the layout picture
.PHONY: flow
flow: setup
	$(PYTHON) -m benches.flow
	$${PYTHON_EXE:-python3} flow/plot.py

pfd: setup
	$(PYTHON) -m benches.pfd --corner $(CORNER)

signoff: setup
	signoff run signoff/moiety_clock.toml

# every bench at every corner with normal and doubled wire loads, outside CI
margins: setup
	$(PYTHON) -m benches.margins wires --jobs $(JOBS)

# every bench at the crossings of the specification's ranges, outside CI
crossings: setup
	$(PYTHON) -m benches.margins crossings --jobs $(JOBS)

clean:
	rm -rf build

# the datasheet's tables from a whole sign-off run
RUN      ?= build/signoff/moiety_clock
TREE     ?= $(shell git describe --always --dirty)
RUN_NAME ?= the sign-off run in $(RUN)

.PHONY: datasheet
datasheet: setup
	$(PYTHON) -m benches.datasheet $(RUN) --tree $(TREE) --name "$(RUN_NAME)"

.PHONY: jitter
jitter: setup
	$(PYTHON) -m benches.noise --corner $(CORNER) --plot doc/phase_noise.png

# tap buffer settling with the clocked comparator on vctrl and the tap, outside CI
.PHONY: precharge-comparator
precharge-comparator: setup
	$(PYTHON) -m benches.precharge --corner $(CORNER) --comparator

# replica tracking error from control-device mismatch over the drift square, outside CI
SEEDS ?= 24

.PHONY: replica-mismatch
replica-mismatch: setup
	$(PYTHON) -m benches.replica_mismatch --corner $(CORNER) --seeds $(SEEDS)
