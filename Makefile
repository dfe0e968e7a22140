# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the OPL cell library
# ---------------------------------------------------------------------------

PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) $(shell command -v python3.12))
VENV      := .venv
PY        := $(VENV)/bin/python
CELLS     ?=
CELL_ARGS := $(if $(CELLS),--cells $(CELLS),)
STEP      := python3 tools/steptime.py

.PHONY: all venv views update circuit layout lef verilog test pytest signoff clean

all: views

# ---- Python environment ---------------------------------------------------

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	@test -n "$(PYTHON312)" || { echo "error: no Python 3.12 found (set PYTHON312)"; exit 1; }
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check uv
	$(VENV)/bin/uv pip install --quiet --python $(PY) 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf klayout pytest
	$(VENV)/bin/uv pip install --quiet --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(VENV)/bin/uv pip install --quiet --python $(PY) --no-deps -e .
	touch $@

# ---- views ----------------------------------------------------------------

views: venv
	$(STEP) views -- $(PY) -m edge_predict_sizer.cli build $(CELL_ARGS)

update: views
	$(PY) -m edge_predict_sizer.cli update

circuit layout lef verilog: venv
	$(PY) -m edge_predict_sizer.cli build --steps $@ $(CELL_ARGS)

# ---- tests and sign-off ---------------------------------------------------

test: views pytest signoff

pytest: venv
	$(STEP) pytest -- $(PY) -m pytest -q tests

signoff: views
	$(STEP) signoff -- signoff run signoff/opl.toml

clean:
	rm -rf build
