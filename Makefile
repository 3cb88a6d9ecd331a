# Everything is built from source into build/, and signoff judges what is built.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all layouts signoff test clean

all: layouts signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(STAMP)

layouts: $(STAMP)
	$(PY) -m horizon_rx.build build

signoff: layouts
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml

test: layouts
	$(PY) -m pytest -q
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml

clean:
	rm -rf build spec
