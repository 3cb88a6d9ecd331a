# Everything is built from source into build/, and signoff judges what is built.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all layouts signoff capacitance pictures test clean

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
	$(MAKE) capacitance

# the extracted capacitance of the nets that set the bandwidth, against an
# estimate from their traced shapes, within a factor of 2
capacitance:
	$(PY) -m horizon_rx.measure.capacitance build/signoff/tia/netlists/tia.spice build/gds/tia_wires.json \
		build/gds/tia.gds in n1 g2 n2 out --within 2

# the floorplan picture of the layout document, committed
pictures: layouts
	$(PY) -m horizon_rx.views.picture build/gds/tia.gds doc/tia_floorplan.png --width 800

test: layouts
	$(PY) -m pytest -q
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml
	$(MAKE) capacitance

clean:
	rm -rf build spec
