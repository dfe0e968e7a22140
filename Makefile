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

.PHONY: all venv views update circuit layout lef verilog test pytest signoff clean

all: views

# ---- Python environment ---------------------------------------------------

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	@test -n "$(PYTHON312)" || { echo "error: python3.12 is not on PATH; set PYTHON312 to a Python 3.12" >&2; exit 1; }
	@$(PYTHON312) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null \
	    || { echo "error: $(PYTHON312) is not a working Python 3.12; set PYTHON312 to one" >&2; exit 1; }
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

update: venv
	$(STEP) views -- $(PY) -m edge_predict_sizer.cli build
	$(PY) -m edge_predict_sizer.cli update

circuit layout lef verilog: venv
	$(PY) -m edge_predict_sizer.cli build --steps $@ $(CELL_ARGS)

# ---- tests and sign-off ---------------------------------------------------

test:
	$(STEP) --start
	$(STEP) install -- $(SUBMAKE) --no-print-directory venv
	$(MAKE) --no-print-directory views pytest signoff

pytest: venv
	$(STEP) pytest -- $(PY) -m pytest -q tests

signoff: views
	$(STEP) signoff -- signoff run signoff/opl.toml

clean:
	rm -rf build
