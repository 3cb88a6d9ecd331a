# Extraction of the front-end by Magic and by KLayout-PEX

The front-end `tia` is judged by signoff on the netlist that Magic extracts
from its layout with the wiring's resistance and capacitance (`parasitics =
"rc"`).
KLayout-PEX extracts the same layout a second time, with its own engine and
its own copy of the kit's layer stack, and signoff's benches are run again on
that second netlist. This note compares the two on the layout with the supply
mesh and the return paths of Cs and Rs, explains where they differ and which
of them is nearer the truth, and records two findings about KLayout-PEX
itself.

The two extractions agree on the wiring's resistance to within a few tenths
of an ohm once each tool's own additions are set aside, and they disagree on
the side-to-side capacitance between wires of one layer by a factor of two.
That factor is the whole of the difference in bandwidth, which stays under
5 % at every corner.

## The two runs

Every figure here is from the layout of commit 605a82b.

| Side | Run | Tool |
| --- | --- | --- |
| Magic | run S, `signoff run signoff/tia.toml` on 2026-12-23 at commit 605a82b, its netlist and `spec/values.csv` | Magic 8.3.629, signoff's RC extraction |
| KLayout | `make layouts kpex` on 2026-12-23 in a worktree at commit 1223f66, whose layout sources are those of 605a82b, then `python -m horizon_rx.measure.kpex rerun` on run S's folder | KLayout-PEX 0.6.12 on Python 3.13, 2.5D engine, mode RC, MIM capacitors kept as kit devices |

Both sides extracted one layout. The GDS that `make layouts` builds differs
from run S's only in the time stamp that the writer puts in its library and
cell records. With that stamp set to run S's build time (08:53:53), the built
`build/gds/tia.gds` has exactly the SHA-256 that run S's `report.json` lists
for it (`db2bf25e…`). Both netlists also hold the same 234 devices (142 NMOS,
54 PMOS, 28 rppd units, dummies included, and 10 MIM capacitors) with the
same widths and lengths.

KLayout-PEX names a net only from a label on it, so
`horizon_rx.measure.kpex_label` labels a copy of the layout with every net of
the routing record. `horizon_rx.measure.kpex netlist` then puts the ports in
signoff's order, renames the nodes that ngspice would misread, and marks the
devices as laid out as Magic does (`pre_layout=0` on the transistors,
`postsim=1` on the poly resistors, see the rppd heads below). The extraction
took 5.5 minutes, on one core in effect although it was given two, against
70 s to 90 s on the first layout.

## The rows on both netlists

The KLayout figures come from signoff's own decks of run S with the KLayout
netlist as their cells. Noise was run as well as ac and dc. The wake bench
was not run.

| Corner | Bandwidth, GHz, Magic | KLayout | Change | Transimpedance, dBΩ, Magic | KLayout | Change |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 6.840 | 7.139 | +4.4 % | 49.56 | 49.43 | −0.13 dB |
| ss_cold | 6.436 | 6.724 | +4.5 % | 50.31 | 50.19 | −0.12 dB |
| ss_hot | 6.096 | 6.380 | +4.7 % | 49.56 | 49.43 | −0.12 dB |
| ff_cold | 7.572 | 7.883 | +4.1 % | 49.41 | 49.26 | −0.14 dB |
| ff_hot | 7.204 | 7.519 | +4.4 % | 48.67 | 48.52 | −0.14 dB |
| sf | 6.800 | 7.100 | +4.4 % | 49.59 | 49.46 | −0.13 dB |
| fs | 6.929 | 7.228 | +4.3 % | 49.65 | 49.52 | −0.13 dB |

| Corner | Power, mW, Magic | KLayout | Change | Noise, µA, Magic | KLayout | Change |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 4.459 | 4.472 | +0.3 % | 1.257 | 1.314 | +4.6 % |
| ss_cold | 3.623 | 3.633 | +0.3 % | 1.116 | 1.165 | +4.4 % |
| ss_hot | 3.772 | 3.782 | +0.3 % | 1.307 | 1.366 | +4.5 % |
| ff_cold | 5.364 | 5.383 | +0.3 % | 1.270 | 1.328 | +4.5 % |
| ff_hot | 5.519 | 5.537 | +0.3 % | 1.488 | 1.555 | +4.5 % |
| sf | 4.359 | 4.372 | +0.3 % | 1.252 | 1.308 | +4.5 % |
| fs | 4.547 | 4.561 | +0.3 % | 1.258 | 1.313 | +4.4 % |

The current powered down agrees within 0.5 % at every corner, and the
group-delay ripple within 3 %. The noise bench integrates up to the measured
bandwidth, so its figure follows the bandwidth. On KLayout's netlist the
front-end reaches 7 GHz at tt, ff_cold, ff_hot, sf and fs and still misses at
ss_cold and ss_hot.

A first KLayout netlist, written before the poly resistors were marked as
laid out, gave 2.6 % to 3.5 % more bandwidth than Magic and 0.16 dB to
0.18 dB more transimpedance. Marking them took 9 Ω out of Rf and moved ss_hot
from 6.310 GHz and 49.70 dBΩ to 6.380 GHz and 49.43 dBΩ.

## Capacitance of the signal nets

Totals hold every capacitor on the net, to ground and to other nets. Ground
is `vss`, which carries the substrate in both netlists.

| Net | Magic, fF | KLayout, fF | Change | To `vss`, Magic | To `vss`, KLayout |
| --- | ---: | ---: | ---: | ---: | ---: |
| `in` | 13.97 | 12.79 | −8.4 % | 6.08 | 5.97 |
| `n1` | 21.92 | 14.58 | −33.5 % | 11.25 | 6.99 |
| `g2` | 39.98 | 33.04 | −17.4 % | 22.89 | 19.81 |
| `n2` | 13.42 | 9.55 | −28.8 % | 3.33 | 3.02 |
| `out` | 38.52 | 28.09 | −27.1 % | 19.71 | 15.17 |
| `s3` | 43.77 | 38.33 | −12.4 % | 32.10 | 32.07 |

The largest single differences are between the interleaved drain and source
columns of the devices. Between `n2` and `s3` (M3's drain and source) Magic
has 8.19 fF and KLayout 4.46 fF, between `n1` and `vdd` 8.35 fF and 4.88 fF,
and between `out` and `vdd` 8.82 fF and 5.28 fF. Signoff's RC netlist takes
its capacitors from a capacitance-only extraction, as the totals of `in` and
`out` show (equal in both of Magic's runs), so no coupling is counted twice
on the Magic side.

## Resistance of the signal paths

Each path is solved through the net's resistor network between the joined
terminals at its two ends (all fingers of a device together, or the pin).

| Path | Magic, Ω | KLayout, Ω | KLayout without gate poly, Ω |
| --- | ---: | ---: | ---: |
| `in`, pin to Rf | 55.48 | 53.32 | 53.32 |
| `in`, pin to M1's gates | 42.93 | 57.13 | 42.92 |
| `in`, pin to Cc | 0.00 | 0.07 | 0.07 |
| `n1`, M1 and M2 drains to Rf | 17.69 | 15.46 | 15.46 |
| `n1`, M1 and M2 drains to M3's gates | 17.92 | 32.09 | 17.88 |
| `g2`, Cc to M2's gates | 99.05 | 111.10 | 98.97 |
| `n2`, M3's drains to M4's gates | 26.29 | 40.36 | 26.16 |
| `n2`, RL to M3's drains | 6.43 | 5.06 | 5.06 |
| `out`, M4's sources to the pin | 12.12 | 12.06 | 12.06 |
| `out`, the sink's drains to the pin | 11.74 | 11.69 | 11.69 |
| `s3`, M3's sources to Rs | 1.52 | 1.29 | 1.29 |
| `s3`, M3's sources to Cs | 1.06 | 1.10 | 1.10 |

Rf's own wiring adds 50.7 Ω (Magic) and 52.1 Ω (KLayout) in series with it.

The metal and cut resistance is the same in both, because KLayout-PEX carries
the kit's Magic values (110 mΩ/sq on Metal1, 88 mΩ/sq on Metal2 to Metal5,
15 Ω a poly contact, 17 Ω a diffusion contact). Two things differ.

- KLayout-PEX extracts the gate poly at 7 Ω/sq and puts each finger's gate
  terminal at the middle of the finger, about 113 Ω from its contact for a
  4 µm finger, where Magic extracts no poly resistance. This adds 12 Ω to
  14 Ω to every path into a gate. A distributed gate contacted at one end is
  worth a third of the finger, about 72 Ω a finger, so the lumped value is
  about 1.5 times too high. Shorting the gate poly in the first KLayout
  netlist moved ss_hot from 6.310 GHz to 6.363 GHz, which agrees with the
  layout document's hand estimate of under 0.05 GHz.
- The paths that end at an rppd head differ by the head's contact, which
  each tool prices its own way (see below).

## Why the bandwidths differ

Every corner differs by less than 5 %. The difference still matters,
because tt, sf and fs pass the bandwidth row on the KLayout netlist and miss
it on Magic's, and it comes from the capacitance. We ran run S's ac deck at
ss_hot on 2026-12-23 on copies of both netlists with every wiring resistor
set to 1 mΩ. The Magic netlist gives 6.830 GHz and the KLayout
netlist 7.173 GHz (+5.0 %), and the resistance costs each of them about the
same (0.73 GHz and 0.79 GHz).

Both tools read the same coefficients. KLayout-PEX's technology file holds
the kit's Magic values for area, fringe and side-to-side capacitance,
including 28.735 aF/µm over (s − 0.057 µm) for two Metal1 wires at spacing s.
They apply the side-to-side rule differently. Two 20 µm Metal1 wires at
0.2 µm, extracted on 2026-12-23 by both tools in the same way as the block,
gave these couplings.

| Pair | Magic 8.3.629 | KLayout-PEX 0.6.12 | Field solution, 2D |
| --- | ---: | ---: | ---: |
| Metal1, 0.2 µm apart | 191.6 aF/µm | 100.5 aF/µm | 121 aF/µm |
| Metal2, 0.2 µm apart | 241.1 aF/µm | 122.7 aF/µm | 140 aF/µm |
| Metal1, 0.6 µm apart | 52.2 aF/µm | 26.5 aF/µm | 51 aF/µm |

Magic applies the full coefficient to a pair of facing edges (with the offset
rounded to 0.05 µm). KLayout-PEX divides it by two, because its authors read
the coefficient as the value for both edges together. A comment in its source
says that Magic also halves it from release 8.3.679 on, which could not be
checked here because the machine has 8.3.629 only. Doubling every coupling
capacitor of the KLayout netlist between two nets on one layer (187.8 fF in
all) brings each net's total to 3 % to 10 % above Magic's (`n2` to `s3`
becomes 8.65 fF against Magic's 8.19 fF), and brings ss_hot to 6.010 GHz
against Magic's 6.096 GHz (run S's ac deck on a copy of the netlist,
2026-12-23). So the factor of two explains the whole gap, and the rppd
heads, the MIM plates and the via arrays play no visible part in it (the MIM
plates are kit devices in both, and `s3` to `vss`, which is mostly Cs's
plate, differs by 0.1 %).

Neither rule is right everywhere. The last column of the table is a finite
difference solution of the cross-section, two 0.2 µm wires 0.42 µm (Metal1) or
0.49 µm (Metal2) thick at the stack's heights over a grounded substrate in a
uniform dielectric of k = 4.1, with nothing above. It agrees with the kit's
area and fringe values (57 aF/µm to ground against Magic's 57.4 aF/µm for the
wire 0.6 µm from its neighbour). At 0.2 µm Magic is 58 % to 72 % high and
KLayout 13 % to 17 % low, and at 0.6 µm Magic is right and KLayout half. The
device columns of this block face each other at 0.3 µm (about 30 µm of facing
edge on each of Metal1 and Metal2 for each of the pairs above), where the
solution gives 83 aF/µm on Metal1 against 115 aF/µm (Magic) and 59 aF/µm
(KLayout).

Pricing every facing Metal1 and Metal2 edge of the six signal nets (found in
KLayout-PEX's LVS database, up to 8 µm apart) by the solution instead gives 36
% to 59 % of the way from KLayout's coupling to Magic's (for `n1`, 11.5 fF
between Magic's 16.8 fF and KLayout's 8.5 fF). With KLayout's same-layer
coupling scaled by the block's average of 1.45, ss_hot comes to 6.209 GHz. We
therefore expect the front-end's true bandwidth to lie about 2 % above
signoff's figure and about 3 % below KLayout's. Signoff's extraction is the
pessimistic one, which is the safe side for a binding row. The estimate leaves
out the layers above and the neighbours beyond the nearest, so it settles the
direction and not the last percent.

## KLayout-PEX's "Netlists don't match"

The message comes from the KLayout LVS deck that KLayout-PEX runs first to
get the connectivity (its own copy of the kit's deck, `sg13g2.lvs` in its
package). Given no `--schematic`, KLayout-PEX writes a schematic of its own
that holds only `.subckt tia VDD VSS` and no device, so the comparison always
fails and the deck prints `ERROR : Netlists don't match`. KLayout-PEX then
logs "klayout LVS succeeded" and uses only the layout side of the database.

Giving it the real schematic does not remove the message either, for two
reasons that runs of the same deck on the built layout showed on 2026-12-23.
First, the deck's netlist reader takes a device only from an M, R or C line,
while `build/spice/tia.spice` calls every kit device as a subcircuit
(`XM0 y gn vss vss sg13_lv_nmos ...`). The schematic then reads as a circuit
with no device, and none of the 234 layout devices finds a partner. Second,
with the kit devices rewritten as M, R and C lines and device combining
turned on, 38 of the 46 combined layout devices and 17 of the 19 nets match.
The eight devices left over are the dummies: five rppd dummy units, two
groups of NMOS dummy fingers and one of PMOS, each with every terminal on
`vss` or `vdd`. The schematic lists no dummies, and signoff's LVS (netgen)
leaves them out and matches 58 devices and 5 ports on the same layout.

Silencing the message would take a second schematic with the dummies in it,
kept only for KLayout-PEX, so we leave the message in the log. It says
nothing about the layout, and the device count above shows that KLayout-PEX
extracted the same devices as Magic. A comment in the Makefile says so
beside `make kpex`.

The same deck runs with 22 threads, which KLayout-PEX sets itself whatever
`--threads` says. It runs for about 2 s.

## The rppd heads

The kit's rppd model holds the resistance of each head, rzspec/W with rzspec
of 35 Ω·µm, and `horizon_rx/sizing/predict.py` uses exactly that. With
`postsim=1` the model leaves out rqrc/W of each head (rqrc = 4.5 Ω·µm) and
some of its own parasitic capacitance, because a layout extraction is
expected to supply the contact. Both extractors put the device's terminal on
the head's poly and add one resistor for the contact bar to the Metal1 pad.

| Unit width | Head in the model, Ω | Left to the extraction, Ω | Magic's contact, Ω | KLayout's contact, Ω |
| --- | ---: | ---: | ---: | ---: |
| 0.5 µm (Rb, Rref) | 70.0 | 9.0 | 15.08 | 6.67 |
| 1 µm (Rf) | 35.0 | 4.5 | 5.18 | 2.79 |
| 2 µm (RL, Rs) | 17.5 | 2.25 | 2.60 | 1.29 |

The last two columns come from each tool's extraction of the primitive
alone on 2026-12-23 (Rb's series array and RL's array as `make layouts`
builds them, and one unit of Rf's size from the same generator), with
Magic's resistance network left unreduced. Each writes exactly one resistor
from the head's Metal1 pad to the device terminal and no poly in series with
it. Magic counts whole cuts in the contact bar at 15 Ω each (one, three and
six cuts for bars of 0.36 µm, 0.86 µm and 1.86 µm) and adds a fraction of an
ohm of pad. KLayout-PEX scales the 15 Ω of one 0.16 µm square cut by the
bar's area (15 Ω × 0.16/0.86 for Rf's bar).

A netlist therefore counts each head once, as the model's (35 − 4.5) Ω·µm/W
plus its own contact, only if it calls the model with `postsim=1`. Magic's
netlist in signoff does. KLayout-PEX writes no `postsim`, so until the
netlist conversion added it, the KLayout netlist counted the contact twice,
once in the model's full head and once as wiring. An operating point of the
kit model at tt gives Rf 352.6 Ω without `postsim` and 343.6 Ω with it, the
9.0 Ω of rqrc at its two ends. The prediction of the sizing uses the first
value. With each tool's contacts, Rf between its pads is 358.2 Ω in the old
KLayout netlist (+1.6 %), 354.0 Ω in Magic's (+0.4 %) and 349.2 Ω in the
KLayout netlist now (−1.0 %).

The contacts are also the whole difference in the loop from the `in` pin
through Rf to M1's and M2's drains. Its wiring is 55.48 Ω plus 17.69 Ω in
Magic and 53.32 Ω plus 15.46 Ω in KLayout, 4.4 Ω less, of which Rf's two
contacts are 4.8 Ω. With Rf the loop is 416.8 Ω against 412.4 Ω (−1.1 %),
about 0.09 dB of the 0.13 dB by which KLayout's transimpedance is lower.
Neither extractor reproduces the kit's split exactly, and the error left is
about 1 % of Rf on either side.

## On the redrawn signal tier (run U)

The comparison was run again on the layout of run U (`signoff run
signoff/tia.toml` on 2026-12-23 at commit 6316890), which has the redrawn
signal tier, the shorter drain Metal2 of M3, M4, the sink and the input
stage, and the sizing of steps 8 and 9 of the layout document. The commands
were `make kpex kpex-compare kpex-rerun SIGNOFF_RUN=<run U's folder>` on the
same day, on the same build as run U.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bandwidth, Magic (GHz) | 8.048 | 7.515 | 7.113 | 8.986 | 8.543 | 7.994 | 8.157 |
| bandwidth, KLayout (GHz) | 8.233 | 7.693 | 7.292 | 9.173 | 8.736 | 8.179 | 8.341 |
| change | +2.3 % | +2.4 % | +2.5 % | +2.1 % | +2.3 % | +2.3 % | +2.3 % |
| transimpedance, change (dB) | −0.17 | −0.16 | −0.16 | −0.19 | −0.19 | −0.17 | −0.17 |
| power, change | +0.2 % | +0.2 % | +0.2 % | +0.2 % | +0.2 % | +0.2 % | +0.2 % |

No corner differs by more than 5 % in bandwidth, and the gap is about half
of run S's, because the redraw took away much of the side-to-side coupling
of strapped columns at the gate pitch, which is where the two tools count
differently (section Why the bandwidths differ). The largest remaining
differences in capacitance are still of that kind: `n1` to `vss` is
35 % lower in KLayout's netlist, `out` to `vss` 17.5 % and `n2` to `s3`
41.5 %. The group-delay ripple moves by at most 5.8 % (ff_hot). The signal
paths into gates read 12 Ω to 14 Ω higher in KLayout's netlist, which is
the gate poly that only KLayout-PEX extracts, and the paths to Rf's ends
2.25 Ω lower each, which is the difference in the heads' contacts. As on
run S, Magic's netlist is the pessimistic one, so signoff's 7.11 GHz at
ss_hot stands on the safe side.

## The first layout

On the first layout (2026-12-22), signoff extracted capacitance only, and the
comparison with KLayout's RC netlist showed what the wiring's resistance
costs. That finding now stands in the layout document's section on
interconnect, and both extractions carry resistance, so its tables are not
repeated here.

## Running it

None of these targets runs in CI. `SIGNOFF_RUN` names signoff's run folder of
the front-end (default `build/signoff/tia`), which must come from the same
layout.

| Target | What it does | Time on the shared machine |
| --- | --- | --- |
| `make kpex` | creates `.venv-pex`, labels the layout and extracts `build/kpex/tia.spice` | about 6 minutes, plus the first install |
| `make kpex-compare` | capacitance, Rf's wiring and the signal paths of both netlists | a few seconds |
| `make kpex-rerun` | ac and dc at the seven corners, two at a time | about 12 minutes |
| `make kpex-rerun KPEX_BENCHES="ac dc noise"` | as above with noise | about 50 minutes |
| `make kpex-rerun-tt` | ac, noise and dc at tt | about 11 minutes |

The figures of this note come from these commands, with run S's folder in
place of `build/signoff/tia`:

    make layouts kpex
    make kpex-compare SIGNOFF_RUN=/path/to/run_S/tia
    make kpex-rerun SIGNOFF_RUN=/path/to/run_S/tia KPEX_BENCHES="ac dc noise"

On a new layout, `signoff run signoff/tia.toml` and then the same three
commands with the default `SIGNOFF_RUN` give the tables again. A figure that
moves by more than 5 % is marked in `make kpex-rerun`'s output.
