# Current density of the front-end's wiring

Every wire and cut of `tia` must stay within the kit's DC current limits at
ff_hot (SG13G2 Process Specification, Maximum Current Densities). Signoff
does not judge current density for an analog block, and its extracted
netlist is reduced to device terminals, so its resistors carry no single
wire's current. The project therefore solves its own resistor network of the
built layout, in `horizon_rx/checks/current_density.py`, run by
`make current-density`.

## How the check works

The terminal currents come from an operating point of the schematic netlist
`build/spice/tia.spice` at ff_hot (ff MOS, bcs passives, 85 °C, 1.2 V), with
100 fF at `in`, 50 fF at `out`, `pd` low and no photocurrent. The check
writes a copy of the netlist with a zero-volt source in series with every
drain, source and resistor end and reads each source's current. Every MOS
device and resistor of the netlist must appear in the generator's terminal
record (`build/gds/tia_terminals.json`) with the same nets, and every device
of the record must get a current, or the check fails.

The wiring of each net is traced in `build/gds/tia.gds` from the contacts in
its terminals' boxes and from its labelled pins, through Metal1 to TopMetal1
and their cuts. Every merged polygon gets its own grid, on the lines of its
vertices and of the edges of the cuts, contacts and pins on it, graded so
that no step is more than three times its neighbour and none is longer than
0.5 µm. Neighbouring cells are joined by the sheet resistance of the kit's
Magic extraction rules (default style, 110 mΩ/sq on Metal1, 88 mΩ/sq on
Metal2 to Metal5 and 18 mΩ/sq on TopMetal1). Each cut is a resistor of its
own (9 Ω a Via1 to Via4 cut, 2.2 Ω a TopVia1), split over the cells it
covers on both sides.

A column's current is the device's drain or source current times the share
of the device's fingers that the column serves, split evenly among the
contacts in its box. The current of `vdd` and `vss` leaves at their labelled
pins. Every other net must balance within 1 µA, because the bench draws no
DC current from `in` or `out`, and one of its nodes is held. The record's terminals on each supply must draw the operating point's
supply current within 1 µA and 0.1 %, so no current path is missing from the
record.

Each cut is judged by its own current. Each straight cross-section of each
polygon, that is every contiguous run of links across one grid line, is
judged against the limit for the run's width: 0.36 mA on Metal1 from 0.16 µm
to 0.36 µm and 1 mA/µm above, 0.6 mA on Metal2 to Metal5 from 0.2 µm to
0.3 µm and 2 mA/µm above, and 15 mA/µm on TopMetal1, with 0.3 mA a contact,
0.4 mA a Via1 to Via4 cut and 1.4 mA a TopVia1 (`horizon_rx/tech.py`). The
command prints the worst item per net and layer and every item over its
limit, with the instance whose outline holds it, and writes every item's
current to `build/current_density/items.txt`. It exits with 1 on any item
over its limit and with 2 on anything it cannot measure.

## Contact bars at the resistor heads

The specification gives the contact limit above per contact (SG13G2 Process
Specification, section 2.15 Maximum Current Densities, row Contact
(JMAXCNT)). The heads of the rppd units are contacted through a contact bar
instead, which is any Cont shape that is not square (SG13G2 Layout Rules,
section 5.15 ContBar), and the table of section 2.15 has no row for a bar.
A bar is held to 1.2 mA per µm of the drawn width W of the unit whose head
it is (SG13G2 Process Specification, section 2.8 Rppd, row Max. Current
Density (IMRPPD)). The check takes W from the `w=` of the kit's rppd
instances in the resistor's subcircuit and fails if they state none or
differ. This gives 2.4 mA for the 2 µm units of RL and Rs, 1.2 mA for the 1
µm unit of Rf and 0.6 mA for the 0.5 µm units of Rref and Rb.

We read the Rppd row as the rating of the resistor together with its bar
heads. The kit's own rppd cell draws one bar across each head, and the
Rsil row of section 2.7 says that its current is limited by contacts, which
the Rppd row does not say. A bar held to one contact's limit would also
leave the Rppd row binding on no rppd wider than 0.25 µm. A unit's head
carries exactly its body's current, so the item of each bar also holds the
unit's body to the Rppd row. On the layout of commit 16b063b
(`make current-density`, 2026-12-23) each head of RL carries 1.058 mA
(44 %), and each of the twelve heads of Rs's six units 0.176 mA (7 %).

## What is left out

| Left out | Why it cannot exceed a limit |
| --- | --- |
| gate currents, and the currents into wells and the substrate through the ring ties | the record's terminals account for the supply current within 1 µA, and every net without a pin balances within 1 µA |
| contacts that are under no terminal (gates, ring ties) | they carry only those leakage currents |
| the links between the units of the series resistors Rref and Rb | each carries its resistor's current, 0.093 mA and 0 mA, under the least limit of any wire or cut (0.3 mA), and the check fails on any run where it is above |
| MIM plates, poly and diffusion | the plates carry no DC current, and poly and diffusion are no part of the limits above |
| power-down, and the transient currents of a wake-up | the check is of DC current at the powered-up operating point |
| the rise of the wiring's resistance at 85 °C | the sheet and cut values are the typical ones, so splits between paths of metal and of cuts may move by a few percent |

## Second calculation

The solver's network was compared once with the effective resistance that
Magic's extraction gives (`signoff extract signoff/tia.toml tia` on
2026-12-23, netlist `build/extracted/tia.spice`). For three nets we injected
the same terminal currents at the device terminals of that netlist, one
finger at a time, solved its resistors, and divided the power dissipated in
the wiring by the square of the net's current. The same quotient from the
check's own network of the same layout is in the second column. This was a
one-off calculation outside the product code and CI.

| Net | Path | Own network | Magic's netlist | Own over Magic's |
| --- | --- | --- | --- | --- |
| `s3` | M3's sources to Rs | 54.1 Ω | 56.9 Ω | 0.95 |
| `n2` | RL to M3's drains | 26.3 Ω | 29.2 Ω | 0.90 |
| `out` | M4's sources to the sink's drains | 55.4 Ω | 56.0 Ω | 0.99 |

Magic's figure includes the contacts' own resistance, which the check leaves
out because a contact carries a set share of its column, so the own network
reads a few ohms lower. `tests/test_current_density.py` also holds the
solver to arithmetic. A straight wire of 100 squares carries its current
across every section and has the resistance of its squares, and two Via1
cuts 50 µm apart on one Metal1 strip split 2.22 to 1 as their paths'
resistances say, within 2 % and in either order of the layout.

## Results on the first layout

`make current-density` on the layout that `make layouts` built on
2026-12-23 before the supply mesh (the same shapes as at commit 989344d) measured 32,216
cuts and cross-sections, of which 1,316 are over their limits. The table
gives the worst item of each net and layer as a share of its limit, for the
nets that carry current. The other nets (`g2`, `gb`, `gd`, `in`, `pdb`,
`t`, `tb`, `wk`, `wkb`) carry less than 1 µA.

| Net | Current (mA) | Cont | Metal1 | Via1 | Metal2 | Via2 | Metal3 | Via3 | Metal4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `vdd` | 4.595 | 350 % | 325 % | 561 % | 374 % | 561 % | 164 % | 76 % | 115 % |
| `vss` | 4.595 | 350 % | 332 % | 262 % | 175 % | 262 % | 75 % | 49 % | 98 % |
| `n1` | 2.243 | 19 % | 96 % | 187 % | 125 % | | | | |
| `n2` | 1.049 | 350 % | 131 % | 262 % | 44 % | 262 % | 175 % | | |
| `s3` | 1.049 | 350 % | 133 % | 262 % | 175 % | 262 % | 175 % | 0 | 0 |
| `out` | 0.984 | 7 % | 102 % | 246 % | 164 % | 246 % | 164 % | | |
| `pb` | 0.226 | 25 % | 21 % | 56 % | 38 % | 56 % | 38 % | 56 % | 38 % |
| `nb` | 0.093 | 31 % | 13 % | 23 % | 16 % | 23 % | 16 % | 0 | 0 |
| `r1` | 0.093 | 31 % | 13 % | 23 % | 16 % | 23 % | 16 % | | |

Metal5, TopMetal1, Via4 and TopVia1 carry no DC current in this layout.
The 350 % in the Cont column of `vdd`, `vss`, `n2` and `s3`, and in the
row of the contact bars below, is that of the bars at the heads of RL and
Rs against one contact's 0.3 mA, the check's rule at the time. Against the
Rppd rating above, these bars carry 44 % of their 2.4 mA.

| Worst items | Current | Share of its limit |
| --- | --- | --- |
| the Via1 and Via2 cuts of the input inverter's `vdd` exit | 2.243 mA | 561 % |
| the 0.2 µm Metal2 wire of that exit | 2.243 mA | 374 % |
| the contact bars at both heads of RL and of Rs | 1.049 mA | 350 % |
| the input inverter's NMOS rail on Metal1, 0.26 µm | 1.196 mA | 332 % |
| the input inverter's PMOS rail on Metal1, 0.26 µm | 1.171 mA | 325 % |
| the single Via1 and Via2 cuts on the paths of RL, Rs, M3's source and the follower | 0.98 mA to 1.05 mA | 246 % to 262 % |
| the 4.6 mA of `vdd` on its 2 µm Metal4 strap at the pin | 4.595 mA | 115 % |

At ff_hot the input inverter's `vdd` exit carries the whole 2.24 mA of M2,
because its n-well ring reaches the supply only there, while its `vss` exit
carries 0.56 mA (141 %) and the rest leaves through the Metal1 bridges to
the neighbouring rings.

A run on two cores (`taskset -c 0,1 make -s current-density`, 2026-12-23)
took 2.5 s, of which the operating point took 0.1 s and the solve of all 18
nets about 1.2 s. The largest net, `vss`, has 59,283 nodes. Halving the longest
grid step to 0.25 µm or 0.1 µm moved no worst item by more than 0.5 %.

## Planted fault

`tests/faults/input_supply_single_cut.patch` makes `Floor.supply_cuts` in
`horizon_rx/blocks/floor.py` return one cut for the instance `input`. That
method gives the cuts at every via level of the rail strap that joins an
instance's supply rail to the mesh, and returns None, as many as the rail
holds, for every instance of the design. On the layout with the mesh the
check passes with no item over its limit, and with the patch the input
stage's single cuts carry 2.25 mA (564 %) and fail it, in the fault stage
of `signoff run signoff/tia.toml` on 2026-12-23. The layout document,
section Current density at ff_hot, gives the worst items of that layout.
