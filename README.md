# horizon-rx-primitives

A Python library of layout primitives for IHP SG13G2, built on laygo2 with
klayout.db for the shapes laygo2 cannot express, and the block that proves
it: the burst-mode optical receiver front-end (`tia`) of "High Speed and Low
Power Silicon-Based Receiver Front-end for Optical Interconnect", section II,
ported to 1.2 V CMOS with a power-down pin and a fast-waking bias path.

Every device is drawn by the project's own code from the SG13G2 layout
rules. No kit PCell or kit GDS cell is used in a shipped layout, and every
primitive writes its own SPICE subcircuit from the same parameters as its
layout, so the two cannot drift apart.

## Set-up

On a machine with the tools below, two commands do all the set-up:

    make          # builds every layout and netlist from source, then runs signoff
    make test     # runs the Python tests and the same signoff runs

Both create a virtual environment in `.venv` and install the package and
its Python dependencies (laygo2, klayout, numpy, matplotlib, pytest) from
PyPI. Built files go to `build/`, which is never committed.

The project needs these tools on the machine:

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification benches |
| ngspice, KLayout, Magic, netgen | run by `signoff`, Magic by `make lef` for the front-end's LEF, and Magic and ngspice by `make interconnect` |
| xschem | netlists the front-end's testbench in the tests |
| OpenVAF | compiles the front-end's Verilog-A model in the tests |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | layer map, rule values, device models |
| Python 3.11 or newer | the library and its tests |

A second extraction, with wiring resistance as well as capacitance, uses
KLayout-PEX 0.6.12, which requires Python 3.12 or newer. It therefore lives
in its own environment, `.venv-pex`, which `make kpex` creates with the
machine's Python 3.13 (`PEX_PYTHON`) and fills from PyPI. The technology
description of SG13G2 comes with KLayout-PEX itself, as the kit ships none.
The comparison of the two extractions is in `doc/extraction_comparison.md`.
No row reads it, so `make kpex kpex-compare kpex-rerun` runs it outside CI,
which keeps its minutes for the benches on the netlist with resistance.

Signoff extracts the wiring at the kit's typical interconnect values only.
`make interconnect` extracts the front-end with the project's own Magic flow
at the typical variant and at the kit's high and low variants with the wiring
at 85 °C, runs signoff's ac, noise and dc decks of ss_hot, ss_cold and ff_hot on
both, and prints signoff's figures moved by the difference, each as met or
missed. `make` and `make test` run it after signoff, and it fails only when it
cannot measure. Its method, choices and first figures are in the document
Interconnect corners of the front-end.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`, which CI prints on every run.

The limits in `signoff/*.limits.toml` are copies of the locked
specification, made by `rsync -rl --exclude pending ../shared/lock/ .` from
the project's root, and are never edited here.

## The primitives

Coordinates are integer nanometres on the 5 nm manufacturing grid. Layer
numbers are read from the kit's KLayout layer properties, and rule values
from the rule table that the kit's KLayout DRC deck reads, so the rule
names in the code are the kit's (M1.b is `M1_b`).

| Primitive | Code | What it draws | Parameters |
| --- | --- | --- | --- |
| via stack and pin | `primitives/via.py` | cuts from any metal to any metal, pads grown to the minimum area, a labelled pin on the top metal | bottom and top metal, cut rows and columns |
| MOS row | `primitives/mos.py` | `sg13_lv_nmos` or `sg13_lv_pmos` fingers on the contacted gate pitch, a rail, gate tracks, dummy fingers | type, finger width, fingers, length |
| inverter pair | `primitives/composite.py` | inverters A and B interleaved in units of two fingers, end dummies, both rows in their rings | fingers of A and B, NMOS and PMOS finger width, pattern, common or split gates |
| device with its own source | `primitives/composite.py` | one MOS device whose source is a port, with its end dummies on the source rail, inside its rings | type, finger width, fingers, length, ring width, gate pin on the track or at the left end, Via1 cuts in a gate pad at the left end |
| substrate ring | `primitives/rings.py` | a closed ptap ring on Activ, pSD, Cont and Metal1 | inner box, width |
| n-well ring | `primitives/rings.py` | a closed ntap ring in NWell on Activ, Cont and Metal1, with no nSD | inner box, width |
| current mirror | `primitives/mirror.py` | diode and output units interleaved in one row on a common centroid, end dummies, in its rings | type, unit width, length, diode units, ratio, pattern, ring width |
| rppd array | `primitives/rppd.py` | `rppd` units side by side with a dummy unit at each end, in series or parallel, SalBlock, pSD and EXTBlock shared, in a substrate ring | unit width, unit length, units, connection, ring width |
| cap_cmim bank | `primitives/cmim.py` | `cap_cmim` units on one Metal5 plate under one TopMetal1 plate, Vmim cuts, a substrate ring | unit width and length, rows, columns, ring width |
| via array | `primitives/via.py` (`ViaArray`) | cuts from any metal to any metal inside one rectangle, every metal over the whole of it | bottom and top metal, width, height, and a cut count or a current at the kit's limit per cut |
| input inverter | `primitives/composite.py` (`Inverter`) | one inverter with its own NMOS and PMOS rows, drains joined by a Metal2 comb, both gates on Metal2 pads at the left end, in its rings | NMOS and PMOS finger width and fingers, length, Via1 cuts in each gate pad |
| strapped columns | `primitives/mos.py`, every cell with MOS rows | each source and drain column on Metal1 and Metal2 with as many Via1 cuts as the finger holds, the rail on Metal1 and Metal2 joined by cuts and brought out as the supply pin | `straps`, `rail_width` |
| supply mesh | `primitives/mesh.py` (`SupplyMesh`, `top_vias`), `blocks/mesh.py` | a vss strap on Metal5 and a vdd strap on TopMetal1 over rows of rails, each rail carrying Metal3 to Metal5 on via arrays, spines on both layers at the sides | the inverters under it, their count and rail width |

The contacted gate pitch is 0.51 um (a 0.13 um gate, two 0.11 um Cont to
gate spaces and a 0.16 um contact), and grows with the gate length, to
0.96 um at 0.58 um. The Metal1 track pitch is 0.39 um,
because a Via1 landing is 0.21 um by 0.29 um and lies along its track. The
vertical routing grids (Metal2, Metal4, TopMetal1) are whole multiples of
the gate pitch of the row they serve, at that row's own gate length, so
every source and drain column lands on a track.
Fingers are 0.30 um to 10 um wide. A finger under 0.64 um holds a single
contact, and its drain column's Metal1 (contact strip and Via1 landing)
would stay under M1.d, so the landing grows along the column to the area
rule by itself, 0.21 um by 0.43 um. Fingers wider than 10 um are refused,
because the kit's PMOS model gives a current density about 40 times too
low for one 50 um finger.

Every primitive checks its parameters when it is made and raises
`LayoutError` with the parameter, its value and the rule it breaks, so a
size that cannot be drawn never reaches the drawing code. Sizes are whole
nanometres on the 5 nm grid and counts are whole numbers. A cell's name
holds every parameter that changes its drawing, leaving out those at their
default values, so that two different cells never share a name and the
cells at default values keep the names that the front-end's netlist uses.

signoff's LVS needs a device in every cell, so a via stack is signed off in
a `viatest_*` cell, where it carries the gate of a small NMOS up to a pin on
its top metal. A missing cut then leaves the pin open. Rings are signed off
around the devices whose bodies they tie.

The signed-off cells are listed in `signoff/primitives.toml` and built by
`python -m horizon_rx.build build`. They are a via stack on every layer
pair, NMOS and PMOS rows at two sizes and two lengths in rings of two
widths, an NMOS row at the narrowest finger (two of 0.3 um), an NMOS and a
PMOS device with their own source and a PMOS one at the narrowest finger,
as the front-end's wake switch fault draws it, and four inverter pairs.
One is small with common gates, and one the same at the narrowest finger.
One is at the front-end's size, with 8 fingers of 5 um in each device and
split gates, because the front-end's M2 gate is AC-coupled. The last has a
gate length of 0.58 um and unequal inverters (A 10 fingers of 9.16 um
NMOS and 1.24 um PMOS, B 4, pattern AABBAAA, split gates), whose drains
need the Metal2 grid at the row's own gate pitch. Three current
mirrors (NMOS 1:1 and 1:4, PMOS 1:2, all at L = 0.5 um), two rppd arrays
(the feedback resistor Rf, four 1 um by 2.8 um units in parallel for about
200 ohm, and a 4.7 kohm load of four 0.5 um by 2 um units in series) and
three cap_cmim banks (the coupling capacitor Cc, 2 by 2 units of 9.1 um for
0.5 pF, a 1 by 2 bias filter bank and one unit just over the minimum area)
follow. The parts for low-resistance wiring are signed off in the cells
the front-end uses: four via arrays in `viaarraytest_*` cells (one filled
from Metal1 to Metal5, one to TopMetal1, one sized by a current of 1 mA and
one by a count of five cuts), the strapped input stage, post-amplifier,
mirrors, switches and a small inverter pair, the input stage and the
post-amplifier with gate pads of four Via1 cuts, Rf, RL and Rs with their
ends grown for via arrays, and the mesh over one small inverter and over two
of the front-end's input stages. Four strapped inverters have fingers under
1 um, where a drain column is shorter than the 0.8 um that the inverter's
wide drain wire reaches into it, so the wire stops at the foot of the
column's Metal2. They have 0.3 um PMOS fingers, 0.3 um NMOS fingers, and
8 fingers of 4.37 um NMOS with 0.645 um or 0.82 um PMOS. A third mesh
covers two inverters with 0.5 um NMOS and 0.6 um PMOS fingers.

The kit's current limits per cut and per wire width (SG13G2 Process
Specification, Maximum Current Densities) are in `horizon_rx/tech.py`, where
the via array reads them.

## Characterisation

Each primitive with an electrical figure has a bench in `benches/`, run by
signoff on the extracted netlist at the seven corners of the specification,
with rows in `signoff/primitives.toml` whose reasons are written above them.

| Bench | Cell | Figure | Limit |
| --- | --- | --- | --- |
| `invpair_trip.sp` | front-end inverter pair | trip point of A | 500 mV to 700 mV |
| `invpair_trip.sp` | front-end inverter pair | sigma of A minus B trip point, 30 samples | 2.0 mV |
| `mirror_n.sp`, `mirror_p.sp` | 1:4 NMOS and 1:2 PMOS mirror | ratio error at the front-end's output voltage | within 5 % |
| `mirror_n.sp`, `mirror_p.sp` | the same | sigma of the ratio error, 30 samples | 2.5 % |
| `rppd_ratio.sp` | Rf and load arrays | resistance over the kit `rppd` of the same drawn size | 99 % to 101 % (Rf), 105 % to 115 % (load) |
| `cmim_cap.sp` | Cc bank | capacitance at 100 MHz, over the drawn area times the kit's 1.5 fF/um2, and the bottom-plate parasitic | see the rows |

Each figure is also compared once with a hand calculation. The trip point
of A at tt is 566 mV in `signoff sim signoff/primitives.toml trip --corner tt`,
against 571 mV from the square law with thresholds and gain factors taken
from single-device runs of the kit models (0.422 V and 0.389 V, 30.3 and
11.6 mA/V2 for 40 um devices). The others are in the tests: the mirror
ratio with the drawn ratio (`tests/test_mirror.py`), the resistance with
sheet resistance times squares plus heads (`tests/test_rppd.py`), and the
capacitance with area times capacitance per area (`tests/test_cmim.py`).

The bottom plate of a cap_cmim bank loads the substrate about twice as much
as the top plate, so Cc's top plate goes on the input and its bottom plate
on the M2 gate.

## The front-end

The receiver front-end `tia` (ports `in`, `out`, `pd`, `vdd`, `vss`) is an
inverter M1 and M2 with the feedback resistor Rf, a common-source
post-amplifier M3 with RC source degeneration, and an NMOS follower M4 with a
mirror sink. M2's gate is AC-coupled to the input and biased from an on-chip
rppd reference, so its current does not follow the inverter's trip point. A
high `pd` opens the reference branch. When `pd` falls, a one-shot closes a
wake switch across M2's gate resistor, and a second one-shot of about half
its length boosts the bias branch, with the bias diode's width switched in
step. The boost ends first, so M2's gate settles to the bias diode's own
voltage through the closed switch, whatever the match of the boost copies,
and is back at its bias within the wake-up row.

| Part | Code |
| --- | --- |
| sizing, with the reason beside each number | `horizon_rx/sizing/tia.py` |
| the sizing's predictions from the device table | `horizon_rx/sizing/predict.py` |
| the netlist, built from the primitives' own subcircuits | `horizon_rx/blocks/tia.py`, written to `build/spice/tia.spice` |
| the layout, the primitives placed in tiers and routed through channels | `horizon_rx/blocks/tia.py` and `floor.py`, written to `build/gds/tia.gds`, described in `doc/tia_layout.md` |
| bandwidth lost to each net's wiring, extracted capacitance against a traced estimate | `horizon_rx/measure/wiring.py`, `capacitance.py` (`make capacitance`) |
| floorplan picture and the table of rows on both netlists | `horizon_rx/views/picture.py` (`make pictures`), `rows.py` |
| LEF abstract, written by Magic from the built GDS and checked against it | `lef/tia_lef.tcl` and `horizon_rx/measure/lef.py` (`make lef`, also run by `make layouts`), committed as `lef/tia.lef` |
| xschem symbol from the netlist writer's ports, and a testbench | `horizon_rx/views/symbol.py` (`make symbol`), committed as `xschem/tia.sym`, `xschem/tia_tb.sch` |
| ring continuity around the input pair | `horizon_rx/checks/rings.py` (`make rings`) |
| supply mesh of the block, its rail straps and the DC paths of s3 and out | `horizon_rx/blocks/mesh.py`, `tia.py` |
| effective resistance of the supply and source paths in signoff's netlist, and of M3's AC loops through Rs and Cs to the vss pin | `horizon_rx/measure/source_wiring.py` (`make source-wiring`, which runs `make ir-drop` first) |
| IR drop at the sources and gm·R of the source wiring and of M3's loops at tt | `horizon_rx/measure/ir_drop.py` (`make ir-drop`) |
| resistance of each signal net's kept paths and the wiring capacitance of the signal nets against their allowances, and the sensitivity study that sets them | `horizon_rx/measure/signal_nets.py` (`make signal-nets`), `net_sensitivity.py` (`make net-sensitivity`), described in the document Signal nets of the front-end |
| the rows at the kit's interconnect corners, from the project's own Magic extraction at each variant | `horizon_rx/measure/rc_extraction.py`, `interconnect.py` (`make interconnect`), described in `doc/interconnect_corners.md` |
| DC current of every wire and cut at ff_hot, on the project's own network of the built layout | `horizon_rx/checks/current_density.py` (`make current-density`), described in the document Current density of the front-end's wiring |
| Verilog-A model fitted to a signoff run, compiled with OpenVAF | `horizon_rx/views/veriloga.py` (`make veriloga`), committed as `veriloga/tia.va` with `tia_fit.json` |
| datasheet from a signoff run | `horizon_rx/views/datasheet.py` (`make datasheet`), committed as `doc/tia_datasheet.md` |
| the sizing study's tables | `horizon_rx/sizing/study.py`, results in `doc/sizing.md` |
| extraction with R and C by KLayout-PEX, signoff's benches run again on it, and the two extractions compared | `horizon_rx/measure/kpex_label.py`, `kpex.py`, `compare_extraction.py` (`make kpex`, `kpex-rerun`, `kpex-rerun-tt`, `kpex-compare`) |
| benches | `benches/tia_ac.sp`, `tia_noise.sp`, `tia_dc.sp`, `tia_wake.sp`, `tia_wake_release.sp` (the release from power-down alone, for the mismatch samples), and `tia_eye.sp`, written by `horizon_rx/measure/eye.py` |
| benches that no row reads, run outside CI from `signoff/tia_extra.toml`: the wake bench with every run to 300 ns, and the supply ramp | `benches/tia_wake_long.sp`, `tia_wake_ramp.sp` |
| wake-up measurement | `horizon_rx/measure/wake.py`, `wake_runs.py` |
| eye opening at 10 Gb/s, and its pictures at tt and the slowest corner | `horizon_rx/measure/eye.py`, `horizon_rx/views/eye.py` (`make eye`), committed as `doc/datasheet/eye_*.png` |

`signoff/tia.toml` runs DRC and LVS of the layout, extracts it with the
wiring's resistance and capacitance (`parasitics = "rc"`), and runs the
benches on that netlist at the seven corners and 30 mismatch samples,
the wake-up's release from power-down among them. It
judges the committed LEF against the layout and compares the committed LEF
and symbol with the ones that `make layouts` writes. It plants eight faults:
Rf halved, M2 at half width, the enable and wake switches at the narrowest
device the library draws (the enable switch's copy judged by the wake-up,
which the specification names, and by the bandwidth), the boost ended with
the window instead of on its
own one-shot, which the wake-up under mismatch must catch, every contact cut
at one end of Rf removed from the layout, the substrate ring around the input pair left out, which the
ring continuity check must catch, and the input stage's rails joined to the
mesh by a single cut, which the current-density check must catch.
`signoff/tia_c.toml` and `signoff/tia_extra.toml` hold runs outside CI: the
rows with the wiring's capacitance alone, and the benches that no row reads.

## Status

The primitives of the library are built, clean in DRC and LVS and
characterised in `signoff run signoff/primitives.toml`, 59 cells, which
ended in `SIGNOFF PASS` on 2026-12-23.

The front-end is drawn from these primitives with a supply mesh and a
redrawn signal tier, clean in DRC and LVS, and judged on the netlist with
the wiring's resistance. In run W (`signoff run signoff/tia.toml` on
2026-12-24 at commit 0781d50) every binding row holds at every corner, and
the transimpedance, the bandwidth and the wake-up hold over the 30 mismatch
samples at tt: the bandwidth is 7.11 GHz at ss_hot to 8.98 GHz, and
7.84 GHz to 8.13 GHz over the samples, and the wake-up from a settled
power-down 11.5 ns to 12.2 ns over the samples and at most 14.7 ns at the
corners.

Every planted fault fails its check but one. The copy with the narrowest
enable switch still wakes within the wake-up row, the row that the
specification names for it (17.71 ns at ss_cold against 20 ns, in the
fault stage of run V, the same run on the same layout one commit earlier),
because the boost's own one-shot settles the biases in time even with the
starved reference. It fails the bandwidth row instead (6.63 GHz at ss_hot
in run W). It stands in `signoff/pending` as not caught, so `signoff run
signoff/tia.toml` ends in `SIGNOFF OPEN` and the front-end is not signed
off.

The supply, source and signal wiring, the current density and the
interconnect corners are the project's own checks, which
`doc/tia_layout.md` records with the runs behind each figure. What stays
open (the enable-switch fault, the bandwidth's 5 % margin, the group-delay
ripple, the area, the high interconnect variant at ss_hot, the signal nets'
allowances and the Verilog-A model's powered-down comparison) stands in
`signoff/pending`. The Verilog-A model and the datasheet are made from run
W.

`doc/design_review.rst` holds the design review findings and the test or run
that covers each.

## Packages

Every Python package that the specification names is served by PyPI here.
laygo2's own GDS writer needs gdspy, which the project does not use. GDS is
written through klayout.db instead.
