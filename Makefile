# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the OPL cell library
# ---------------------------------------------------------------------------

# pyenv's python3.12 shim runs only where 3.12 is a selected version, so a
# shim that fails is asked for its own 3.12 through PYENV_VERSION.
ifndef PYTHON312
PYTHON312 := $(shell p=$$(command -v python3.12) && { $$p -c '' 2>/dev/null && echo $$p \
                 || PYENV_VERSION=3.12 $$p -c 'import sys; print(sys.executable)' 2>/dev/null \
                 || echo $$p; })
endif
VENV      := .venv
PY        := $(VENV)/bin/python
CELLS     ?=
CELL_ARGS := $(if $(CELLS),--cells $(CELLS),)
STEP      := python3 tools/steptime.py

# A recipe line that names $(MAKE) runs even under make -n, so the timed
# install step calls make through SUBMAKE and a dry run only prints it.
SUBMAKE   := $(MAKE)

FLOW_HOME    ?= /opt/orfs/flow
PDK_ROOT     ?= /opt/pdk
PLATFORM_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_GDS      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
BLOCK_DIR    := build/block
BLOCK_TOP    := opl_chains
NUM_CORES    := $(shell nproc)

.PHONY: all venv views update circuit layout lef verilog block block-steps block-route scan test pytest signoff clean

all: views block

# ---- Python environment ---------------------------------------------------

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	@test -n "$(PYTHON312)" || { echo "error: python3.12 is not on PATH; set PYTHON312 to a Python 3.12" >&2; exit 1; }
	@$(PYTHON312) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null \
	    || { echo "error: $(PYTHON312) is not a working Python 3.12; set PYTHON312 to one" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check uv
	$(VENV)/bin/uv pip install --quiet --python $(PY) klayout pytest
	$(VENV)/bin/uv pip install --quiet --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(VENV)/bin/uv pip install --quiet --python $(PY) --no-deps -e .
	touch $@

# ---- views ----------------------------------------------------------------

views: venv
	$(STEP) views -- $(PY) -m edge_predict_sizer.cli build $(CELL_ARGS)

update: venv
	$(STEP) views -- $(PY) -m edge_predict_sizer.cli build
	$(SUBMAKE) --no-print-directory block-steps
	$(PY) -m edge_predict_sizer.cli update

circuit layout lef verilog: venv
	$(PY) -m edge_predict_sizer.cli build --steps $@ $(CELL_ARGS)

# ---- chain block -----------------------------------------------------------

# Netlist, place and route, merged GDS, phase loads held to those the phase
# generator was sized for, chain stage wire held to that of the chain decks,
# and the Icarus run of the routed netlist, timed as one step.
block: views
	$(STEP) block -- $(SUBMAKE) --no-print-directory block-steps

# A fresh clone has no views, so block-steps makes them once; otherwise it
# routes the views already in build/, whichever cells they were built for.
build/views.json:
	$(SUBMAKE) --no-print-directory views

block-steps: venv block-route
	$(PY) -m edge_predict_sizer.loadcheck $(BLOCK_DIR)/phase_loads.md
	$(PY) -m edge_predict_sizer.wirecheck $(BLOCK_DIR)/$(BLOCK_TOP).spef
	$(PY) -m edge_predict_sizer.gatesim $(BLOCK_DIR)/$(BLOCK_TOP)_routed.v \
	    $(BLOCK_DIR)/$(BLOCK_TOP)_probes.vh --models build/verilog --out $(BLOCK_DIR)/sim

# Netlist, place and route, merged GDS, phase loads and the transistor-level
# deck, with no check that could stop a planted fault before signoff's bench.
# It takes .venv as it is, because a fault's copy of the project must not
# rebuild it.
block-route: | build/views.json
	$(PY) -m edge_predict_sizer.cli block --out $(BLOCK_DIR)
	PHASEGEN_CROSSING_X=$$($(PY) -m edge_predict_sizer.phaselayout build/gds/opl_phasegen.gds) && \
	BLOCK_DIR=$(BLOCK_DIR) BLOCK_TOP=$(BLOCK_TOP) LEF_DIR=build/lef PLATFORM_DIR=$(PLATFORM_DIR) \
	    PHASEGEN_CROSSING_X=$$PHASEGEN_CROSSING_X \
	    $(PY) -m edge_predict_sizer.flowrun --log $(BLOCK_DIR)/flow.log -- \
	    openroad -threads $(NUM_CORES) -no_init -exit block/flow.tcl
	PLATFORM_DIR=$(PLATFORM_DIR) $(PY) block/merge_gds.py $(BLOCK_DIR)/$(BLOCK_TOP).def $(BLOCK_TOP) \
	    $(BLOCK_DIR)/$(BLOCK_TOP).gds $(PLATFORM_DIR)/lef/sg13g2_tech.lef \
	    $(PLATFORM_DIR)/lef/sg13g2_stdcell.lef build/lef/opl_*.lef -- $(KIT_GDS) build/gds/opl_*.gds
	$(PY) -m edge_predict_sizer.phaseload $(BLOCK_DIR)/$(BLOCK_TOP).spef --out $(BLOCK_DIR)/phase_loads.md
	$(PY) -m edge_predict_sizer.blockdeck $(BLOCK_DIR)/$(BLOCK_TOP)_routed.v $(BLOCK_DIR)/$(BLOCK_TOP).spef \
	    $(BLOCK_DIR)/phase_loads.md --out $(BLOCK_DIR)/bench

# ---- width scan -------------------------------------------------------------

# Every width of every size key from one half to four times the kit's, drawn
# and held to the row template; listed misses are plan:layout: rows of
# signoff/pending.
scan: venv
	$(STEP) scan -- $(PY) -m edge_predict_sizer.widthscan --workers $(NUM_CORES)

# ---- tests and sign-off ---------------------------------------------------

test:
	$(STEP) --start
	$(STEP) install -- $(SUBMAKE) --no-print-directory venv
	$(MAKE) --no-print-directory views block scan pytest signoff

pytest: venv
	$(STEP) pytest -- $(PY) -m pytest -q tests

signoff: views block
	$(STEP) signoff -- signoff run signoff/opl.toml

clean:
	rm -rf build
