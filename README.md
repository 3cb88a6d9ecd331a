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
| ngspice, KLayout, Magic, netgen | run by `signoff` |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | layer map, rule values, device models |
| Python 3.11 or newer | the library and its tests |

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
| substrate ring | `primitives/rings.py` | a closed ptap ring on Activ, pSD, Cont and Metal1 | inner box, width |
| n-well ring | `primitives/rings.py` | a closed ntap ring in NWell on Activ, Cont and Metal1, with no nSD | inner box, width |

The contacted gate pitch is 0.51 um (a 0.13 um gate, two 0.11 um Cont to
gate spaces and a 0.16 um contact). The Metal1 track pitch is 0.39 um,
because a Via1 landing is 0.21 um by 0.29 um and lies along its track. The
vertical routing grids (Metal2, Metal4, TopMetal1) are whole multiples of
the gate pitch, so every source and drain column lands on a track.
Fingers are at most 10 um wide, because the kit's PMOS model gives a
current density about 40 times too low for one 50 um finger.

signoff's LVS needs a device in every cell, so a via stack is signed off in
a `viatest_*` cell, where it carries the gate of a small NMOS up to a pin on
its top metal. A missing cut then leaves the pin open. Rings are signed off
around the devices whose bodies they tie.

The signed-off cells are listed in `signoff/primitives.toml` and built by
`python -m horizon_rx.build build`. They are a via stack on every layer
pair, NMOS and PMOS rows at two sizes and two lengths in rings of two
widths, and two inverter pairs. One is small with common gates. The other
is at the front-end's size, with 8 fingers of 5 um in each device and split
gates, because the front-end's M2 gate is AC-coupled.

## Status

The first work item is done: the technology module, via stack and pin,
MOS row, inverter pair and both rings, clean in DRC and LVS in
`signoff run signoff/primitives.toml`, with a trip-point bench of the
inverter pair. The current mirror, rppd array, cap_cmim bank, the
front-end itself and its views are not built yet. Each of them stands in
`signoff/pending`, as does every row and planted fault of the specification.

`doc/design_review.rst` holds the design review findings and the test or run
that covers each.

## Packages

Every Python package that the specification names is served by PyPI here.
laygo2's own GDS writer needs gdspy, which the project does not use. GDS is
written through klayout.db instead.
