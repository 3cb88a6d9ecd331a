# Everything is built from source into build/, and signoff judges what is built.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layouts lef symbol signoff capacitance rings current-density source-wiring ir-drop signal-nets \
	interconnect pictures veriloga datasheet eye test clean kpex kpex-rerun kpex-rerun-tt kpex-compare \
	net-sensitivity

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
	$(MAKE) current-density
	$(MAKE) source-wiring ir-drop
	$(MAKE) signal-nets
	$(MAKE) interconnect

# the extracted capacitance of the nets that set the bandwidth, against an
# estimate from their traced shapes, to the substrate and side to side to the
# other nets, within a factor of 2
capacitance:
	$(PY) -m horizon_rx.measure.capacitance build/signoff/tia/netlists/tia.spice build/gds/tia_wires.json \
		build/gds/tia.gds in n1 g2 n2 out --within 2 --substrate vss

# the input pair's substrate ring and the n-well ring around M2, each closed on
# its diffusion and Metal1 and contacted along every side
rings:
	$(PY) -m horizon_rx.checks.rings build/gds/tia.gds build/gds/tia_places.json --instance input

# the effective resistance of the supply and source wiring in signoff's
# extracted netlist, with each device's fingers joined, and of M3's two AC loops
# through Rs and through Cs back to the vss pin; ir-drop runs first and holds
# gm·R of every path and loop
source-wiring: ir-drop
	OPENBLAS_NUM_THREADS=1 $(PY) -m horizon_rx.measure.source_wiring $(SIGNOFF_RUN)/netlists/tia.spice

# the resistance of each signal net's kept paths and the wiring capacitance of
# each signal net and of s3 in signoff's extracted netlist, against their
# allowances; every missed allowance must have its own row in signoff/pending
signal-nets:
	OPENBLAS_NUM_THREADS=1 $(PY) -m horizon_rx.measure.signal_nets $(SIGNOFF_RUN)/netlists/tia.spice \
		--pending signoff/pending

# the bandwidth that each signal net's wiring capacitance and resistance costs
# at ss_hot, from signoff's ac deck run again with one net's wiring scaled, and
# the split of the capacitance budget that sets the allowances; outside CI
AC_SS_HOT ?= $(SIGNOFF_RUN)/spec/ac/ss_hot_cload_50f_cpd_100f
net-sensitivity: $(STAMP)
	$(PY) -m horizon_rx.measure.net_sensitivity $(AC_SS_HOT) build/net_sensitivity

# the IR drop from the pins to every supply terminal, at most 5 mV, and gm·R of
# the source wiring, at most 0.02, from the operating point of signoff's dc
# deck at tt run again on a copy
DC_TT ?= $(SIGNOFF_RUN)/spec/dc/tt_cload_50f_cpd_100f
ir-drop:
	OPENBLAS_NUM_THREADS=1 $(PY) -m horizon_rx.measure.ir_drop $(DC_TT) build/ir_drop

# the rows at the interconnect corners: signoff's figures moved by the change
# that the project's own extraction shows from the typical variant to the high
# one at 85 C (ss_hot, ss_cold) and the low one at 85 C (ff_hot); a missed row
# is printed, and only a run that cannot measure fails
interconnect:
	$(PY) -m horizon_rx.measure.interconnect $(SIGNOFF_RUN) build/interconnect --gds build/gds/tia.gds

# the DC current of every wire and cut at ff_hot against the kit's limits, from the
# project's own resistor network of the built layout and an operating point it runs
current-density:
	$(PY) -m horizon_rx.checks.current_density build/gds/tia.gds build/gds/tia_terminals.json build/spice/tia.spice \
		--runs build/current_density --places build/gds/tia_places.json --listing build/current_density/items.txt

# the Verilog-A model and the datasheet, committed, each made from the last
# signoff run of the front-end, which RUN names in the files
RUN ?= signoff run signoff/tia.toml
veriloga:
	$(PY) -m horizon_rx.views.veriloga build/signoff/tia veriloga --name "$(RUN)"

datasheet:
	$(PY) -m horizon_rx.views.datasheet build/signoff/tia signoff/tia.toml doc/tia_datasheet.md --name "$(RUN)"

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
	$(PY) -m pytest -q -m "not signoff_run"
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml
	$(PY) -m pytest -q -m signoff_run
	$(MAKE) capacitance
	$(MAKE) rings
	$(MAKE) current-density
	$(MAKE) source-wiring ir-drop
	$(MAKE) signal-nets
	$(MAKE) interconnect

# KLayout-PEX needs Python 3.12 or newer, so it has its own environment
# beside the project's.
PEX_PYTHON ?= python3.13
PEX_VENV := .venv-pex
PEX_STAMP := $(PEX_VENV)/.installed
KPEX_VERSION := 0.6.12
SIGNOFF_RUN ?= build/signoff/tia

$(PEX_STAMP):
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/python -m pip install --quiet klayout-pex==$(KPEX_VERSION)
	touch $(PEX_STAMP)

# the front-end extracted with R and C by the 2.5D engine of KLayout-PEX, with
# the MIM capacitors kept as kit devices, from a copy of the layout that names
# every routed net; its log says "Netlists don't match" because its own LVS run
# compares the layout with an empty schematic that it writes itself, and only
# the layout's connectivity is used
build/kpex/tia.spice: build/gds/tia.gds build/gds/tia_wires.json $(PEX_STAMP)
	$(PY) -m horizon_rx.measure.kpex_label build/gds/tia.gds build/gds/tia_wires.json build/kpex/tia_labelled.gds
	rm -rf build/kpex/run
	cd build/kpex && PDK=ihp-sg13g2 ../../$(PEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --gds tia_labelled.gds \
		--cell tia --2.5D --mode RC --blackbox true --threads 2 --out-dir run --out-netlist tia_kpex.spice
	$(PY) -m horizon_rx.measure.kpex netlist build/kpex/tia_kpex.spice build/kpex/tia.spice

kpex: build/kpex/tia.spice

# signoff's decks run again on the KLayout netlist, by default ac and dc at every
# corner of the limits file, two at a time; KPEX_BENCHES and KPEX_CORNERS choose
# others (noise adds about 10 minutes a corner, wake about 12)
KPEX_BENCHES ?= ac dc
KPEX_CORNERS ?=
kpex-rerun: kpex
	$(PY) -m horizon_rx.measure.kpex rerun $(SIGNOFF_RUN) build/kpex/tia.spice build/kpex/rerun \
		--benches $(KPEX_BENCHES) $(if $(KPEX_CORNERS),--corners $(KPEX_CORNERS)) --jobs 2

# ac, noise and dc at tt only
kpex-rerun-tt: kpex
	$(PY) -m horizon_rx.measure.kpex rerun $(SIGNOFF_RUN) build/kpex/tia.spice build/kpex/rerun_tt \
		--benches ac noise dc --corners tt --jobs 2

kpex-compare: kpex
	OPENBLAS_NUM_THREADS=1 $(PY) -m horizon_rx.measure.compare_extraction $(SIGNOFF_RUN)/netlists/tia.spice build/kpex/tia.spice \
		--labels magic klayout

clean:
	rm -rf build spec
