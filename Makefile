# Everything is built from source into build/, and signoff judges what is built.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layouts lef symbol signoff capacitance rings pictures veriloga datasheet eye test clean

all: layouts signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(STAMP)

layouts: $(STAMP) symbol
	$(PY) -m horizon_rx.build build
	$(MAKE) lef

# the front-end's xschem symbol, which signoff compares with the committed one
symbol: $(STAMP)
	$(PY) -m horizon_rx.views.symbol build/xschem/tia.sym

# the front-end's LEF abstract, written by Magic from the built GDS and checked
# against it, which signoff compares with the committed lef/tia.lef
lef: $(STAMP)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) lef/tia_lef.tcl
	$(PY) -m horizon_rx.measure.lef build/lef/tia.lef build/gds/tia.gds

signoff: layouts
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml
	$(MAKE) capacitance
	$(MAKE) rings

# the extracted capacitance of the nets that set the bandwidth, against an
# estimate from their traced shapes, within a factor of 2
capacitance:
	$(PY) -m horizon_rx.measure.capacitance build/signoff/tia/netlists/tia.spice build/gds/tia_wires.json \
		build/gds/tia.gds in n1 g2 n2 out --within 2

# the input pair's substrate ring and the n-well ring around M2, each closed on
# its diffusion and Metal1 and contacted along every side
rings:
	$(PY) -m horizon_rx.checks.rings build/gds/tia.gds build/gds/tia_places.json --instance input

# the Verilog-A model and the datasheet, committed, each made from the last
# signoff run of the front-end, which RUN names in the files
RUN ?= signoff run signoff/tia.toml
veriloga:
	$(PY) -m horizon_rx.views.veriloga build/signoff/tia veriloga --name "$(RUN)"

datasheet:
	$(PY) -m horizon_rx.views.datasheet build/signoff/tia signoff/tia.limits.toml doc/tia_datasheet.md --name "$(RUN)"

# the eye at tt and at the corner of the least bandwidth, from the same run,
# or at the corner that SLOWEST names for a run without the ac bench
EYE_RUN ?= build/signoff/tia
SLOWEST ?=
eye:
	$(PY) -m horizon_rx.views.eye $(EYE_RUN) doc/datasheet $(if $(SLOWEST),--slowest $(SLOWEST))

# the floorplan picture of the layout document, committed
pictures: layouts
	$(PY) -m horizon_rx.views.picture build/gds/tia.gds doc/tia_floorplan.png --width 800

test: layouts
	$(PY) -m pytest -q
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml
	$(MAKE) capacitance
	$(MAKE) rings

clean:
	rm -rf build spec
