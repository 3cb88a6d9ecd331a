# Layout of the receiver front-end

The front-end `tia` is drawn entirely from the library's primitives by
`horizon_rx/blocks/tia.py`, from the same parameter set that writes its
netlist. The block places the primitives in four tiers with a routing
channel above each tier (`horizon_rx/blocks/floor.py`). Every pin of the
bottom tier leaves upward, so no channel runs below it. The
nets that set the bandwidth (`in`, `n1`, M2's gate g2, `n2` and `out`) are
drawn on fixed paths in and around the signal tier. Every other pin leaves its instance straight up or down on
Metal2 into the nearer channel. There each net runs on a Metal3 track of
the Metal2-Metal3 routing grid, and a net that reaches more than one
channel is joined by a Metal4 riser. The supplies form a mesh over the
block (`horizon_rx/blocks/mesh.py`), described below, and `vdd` and `vss`
are labelled on it over the input stage.

![Floorplan of tia](tia_floorplan.png)

The picture is drawn from the built GDS by `make pictures`
(`horizon_rx/views/picture.py`, KLayout with the kit's layer colours).

## Supply mesh and DC paths

Every MOS row of the block is drawn with strapped columns: each source and
drain column carries Metal1 and Metal2 along its whole length, joined by a
Via1 cut every 0.41 µm (nine on a 4 µm finger), and the rail runs on Metal1
and Metal2 joined by cuts. The devices that carry DC current (the input
stage, M3, M4, the sink, the bias sink and diode and the boost copies) get a
1.11 µm rail, which holds three rows of cuts, and the cell brings that rail
out as its supply pin. The block then draws Metal3 to Metal5 over the whole
of each such rail on via arrays, 39 cuts at each level over the input
stage's rails.

Each channel holds a vss strap on Metal5 over its Metal3 vss track and a
vdd strap on TopMetal1 over its vdd track, each joined to its track by via
arrays every 4 µm where no riser passes. Two spines on both layers at the
block's sides join the straps of each net. A vss rail reaches the vss strap
of the nearer channel by a Metal5 jog, and a vdd rail reaches the vdd strap
by TopVia1 cuts and a TopMetal1 jog. Because each net has its own top
layer, no jog crosses the other net. The supply straps cross `in` and `n1`
only on Metal5 and TopMetal1, which `tests/test_tia_layout.py` allows and
nothing else.

The DC current of the post-amplifier and the follower leaves the signal
tier on wide paths too. M3's source rail carries s3 up to a TopMetal1 sheet
that lands on Cs's top plate, and down a Metal4 strap to a plate over Rs's
grown end. Rs is placed under M3 by an anchor in the tier packing, and is
six 2 µm units in parallel so that its heads' contacts (about 3 Ω each in
the extracted netlist, where the model leaves its own contacts out) stay
under the gm·R rule. The sink's output bar sits over M4's source rail, and a
1 µm Metal4 strap joins them. M3's and M4's drains leave on 0.4 µm Metal2
wires and Via2 arrays onto a 1.11 µm Metal3 bar, Rf's and RL's ends are
grown to 1.11 µm and Rs's to 2.22 µm for via arrays, and n2's piece from M3
over RL to M4's gate is 0.6 µm wide. Cs's and Rs's returns to `vss` are described in their own
section below.

## Supply and source paths

The figures below come from the netlist of `signoff run signoff/tia.toml` on
2026-12-23 (run R, on the layout committed with this document) and from
`make source-wiring ir-drop current-density` on that run's folder the same
day. Each path's resistance is the effective resistance between its kept
terminals, with a device's fingers joined, over every wiring resistor of
its net.

| Path | Resistance | gm at tt | gm·R (at most 0.02) |
| --- | --- | --- | --- |
| vss pin to M1's sources | 0.948 Ω | 12.94 mS | 0.0123 |
| vdd pin to M2's sources | 1.190 Ω | 6.94 mS | 0.0083 |
| vss pin to the sink's sources | 1.360 Ω | 7.21 mS | 0.0098 |
| M3's sources to Rs's s3 end | 2.215 Ω | 7.85 mS | 0.0174 |
| M3's sources to Cs's top plate | 1.919 Ω | 7.85 mS | 0.0151 |
| vdd pin to RL's vdd end | 7.659 Ω | | |
| vss pin to Rs's vss end | 3.227 Ω | | |
| vdd pin to M4's drain | 4.797 Ω | | |

M1's path set beside its cuts gives the hand estimate that
`tests/test_source_path_estimate.py` holds within a factor of 2. Its 55
contacts at 17 Ω give 0.309 Ω, its 72 Via1 cuts at 9 Ω 0.125 Ω, and the rail
strap's 39 cuts at each of Via2, Via3 and Via4 0.692 Ω, 1.126 Ω in all,
against 0.948 Ω extracted. The metal between the cuts adds little, and the
estimate counts each cut level as if all its cuts carried the same
current. RL's and Rs's ends keep several ohms in their heads' contacts
(about 3 Ω a head in the extracted netlist), which in the model belong to
the resistor, and Rs's six heads in parallel are what bring M3's path under
the gm·R rule.

At tt the drop from the pins is at most 2.58 mV at M1's sources, 2.47 mV at
M2's and 2.44 mV at the sink's, against 5 mV. The drops at M4's drain
(5.35 mV), RL's vdd end (7.84 mV) and Rs's vss end (3.65 mV) are no sources
and are reported only. The supply power at tt is 4.441 mW with R and C
against 4.467 mW on the schematic of the same sizing, 0.6 % lower, where
the first layout lost 17 % (run R and the schematic run of the rows table
below).

## Return paths of M3's degeneration

At high frequency Cs carries M3's source current to `vss`, so the wiring
that degenerates M3 is the whole loop from M3's sources through Cs to the
`vss` pin, and at low frequency the same loop through Rs. The gm·R rule of
the source wiring therefore holds for each whole loop, which is the path
from M3's sources to the s3 end plus the path from the vss end to the pin.
With gm3 at about 7.9 mS at tt, each loop must stay under about 2.5 Ω.

On the layout of run R, Cs's lower plate left by a single cut at each via
level into the channel below tier 0, and Rs's vss end reached the pin
through that channel's strap and the spines. Three changes now carry both
loops:

- Cs's lower plate and Rs's vss end meet on one Metal5 sheet, which reaches
  up into the vss strap of the channel above tier 0. The vss pin's rail
  strap on the input stage joins the same strap by its own jog straight
  above Cs, so Cs's return is a few squares of Metal5 with no cut in it.
  The sheet lies under the s3 sheet on TopMetal1 and over Rs's s3 plate on
  Metal4, which only adds capacitance from s3 to vss, in parallel with Cs.
- M3's source rail grows down on Metal2 over M3's substrate ring to 0.3 µm
  above the tracks of the channel below. Its via arrays up to Metal5 and
  its TopVia1 cuts fill the whole grown rail, 72 cuts at each of Via2 to
  Via4 and 20 TopVia1 cuts where the rail alone held 30 and 5, and both s3
  paths start there.
- Rs's ends are grown to 2.22 µm, twice the rail width, so the via arrays
  at both of its ends hold twice the cuts. The catalogue signs off this
  rppd cell in place of the one with 1.11 µm ends.

The resistances below come from the netlist of `signoff run
signoff/tia.toml --only pex` on 2026-12-23, before the change (on the
layout of run R) and after it, each path solved as in the table above.
gm3 is summed over M3's fingers by `python -m horizon_rx.measure.ir_drop`
on the dc deck at tt that `signoff sim signoff/tia.toml dc --corner tt
--samples 0` wrote for each layout the same day.

| Path | Before | After |
| --- | --- | --- |
| M3's sources to Cs's s3 plate | 1.919 Ω | 1.057 Ω |
| Cs's vss plate to the vss pin | 40.846 Ω | 0.170 Ω |
| loop through Cs | 42.765 Ω | 1.226 Ω |
| M3's sources to Rs's s3 end | 2.215 Ω | 1.523 Ω |
| Rs's vss end to the vss pin | 3.227 Ω | 0.873 Ω |
| loop through Rs | 5.442 Ω | 2.395 Ω |
| gm3 at tt | 7.85 mS | 7.94 mS |
| gm·R of the loop through Cs | 0.336 | 0.0097 |
| gm·R of the loop through Rs | 0.0427 | 0.0190 |

The loop through Rs keeps 5 % from the limit, and most of what is left sits
next to the devices. In the extracted network the six branches that end at
Rs's vss terminals hold 73 % of the 0.873 Ω (`--branches vss-rs`), and the
branches that end at M3's source terminals about half of the 1.523 Ω
(`--branches m3-rs`). They hold Rs's head contacts and M3's source columns,
which the primitives draw. The three changes were made and measured one at
a time with the same pex command on 2026-12-23:

| Step | Change | M3 to Cs | Cs to pin | M3 to Rs | Rs to pin | Loop through Cs | Loop through Rs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | the Metal5 sheet | 1.919 Ω | 0.170 Ω | 2.215 Ω | 1.118 Ω | 2.090 Ω | 3.333 Ω |
| 2 | the grown source rail | 1.057 Ω | 0.170 Ω | 1.769 Ω | 1.118 Ω | 1.227 Ω | 2.887 Ω |
| 3 | Rs's ends at 2.22 µm | 1.057 Ω | 0.170 Ω | 1.523 Ω | 0.873 Ω | 1.226 Ω | 2.395 Ω |

The other supply paths of `python -m horizon_rx.measure.source_wiring` on
the same netlist improve a little or hold. The vss pin to M1's sources goes
from 0.948 Ω to 0.925 Ω and to the sink's from 1.360 Ω to 1.241 Ω, while
the vdd paths are unchanged. At tt the drop at Rs's vss end falls from
3.65 mV to 0.93 mV, at M1's sources from 2.58 mV to 2.35 mV and at the
sink's from 2.44 mV to 1.90 mV. M2's sources (2.48 mV), M4's drain
(5.37 mV) and RL's vdd end (7.95 mV) move by at most 0.11 mV, with the
supply power at 4.459 mW against 4.441 mW before.

`signoff sim signoff/tia.toml ac --corner ss_hot -j 2`, run on both layouts
on 2026-12-23, gives:

| Figure at ss_hot | Before | After |
| --- | --- | --- |
| bandwidth | 5.707 GHz | 6.096 GHz |
| transimpedance | 49.43 dBΩ | 49.56 dBΩ |
| bandwidth under mismatch, 30 samples | 5.609 GHz to 5.734 GHz | 5.980 GHz to 6.154 GHz |
| group-delay ripple | 45.6 ps | 47.0 ps |

The bandwidth row still misses its 7 GHz, and the ripple, a stretch row
that was missed before, grows by 1.4 ps. Summed by net over the capacitors
of the two pex netlists, `in` gains 0.04 fF to vss (13.93 fF to 13.97 fF)
and `g2` 0.01 fF, while `n1`, `n2` and `out` are unchanged. s3 gains
9.7 fF, 10.0 fF of it to vss. The block's bounding box stays at
13,101 µm² (`tia.area_um2` of `signoff run signoff/tia.toml --only
drc,lvs`, which passes both checks on the new layout), and `make
current-density` finds no item of 82,841 over its limit, with the Metal4
strap from M3 to Rs at 1.058 mA, 12 % of its limit.

### Run S, the whole sign-off with the return paths

`signoff run signoff/tia.toml` on 2026-12-23 at commit 605a82b, the layout
with the return sheet, the grown source rail and Rs's 2.22 µm ends (run S,
9 min 44 s on eight cores), ended in `SIGNOFF OPEN`. Every binding row but
the bandwidth holds at every corner, and every judged fault fails as it
must. The bandwidth with R and C against run R:

| Bandwidth (GHz) | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| run R | 6.373 | 6.006 | 5.707 | 7.036 | 6.725 | 6.337 | 6.454 |
| run S | 6.840 | 6.436 | 6.096 | 7.572 | 7.204 | 6.800 | 6.929 |

Five corners stay under 7 GHz, against six in run R. Over the 30 mismatch
samples at tt the bandwidth is 6.70 GHz to 6.91 GHz and the transimpedance
49.20 dBΩ to 49.89 dBΩ. The worst figures of the other rows are 48.67 dBΩ
at ff_hot, 1.49 µA of noise at ff_hot, 5.52 mW at ff_hot, a wake-up of
17.95 ns at ss_cold and 1.87 µA powered down at ff_hot. The group-delay
ripple is 40.1 ps to 48.2 ps and the area 13,101 µm², both stretch rows
that were missed before. The loops of `make source-wiring ir-drop` on run
S's folder are those of the table above (2.395 Ω through Rs and 1.226 Ω
through Cs, gm·R 0.0190 and 0.0097 at 7.94 mS).

## Current density at ff_hot

`make current-density` (`horizon_rx/checks/current_density.py`) solves the
project's own resistor network of the built layout with the terminal
currents of an operating point at ff_hot, and holds every cut and every
cross-section of every wire to the SG13G2 Process Specification's limits.
An rppd head's contact bar is held to the Rppd rating for the drawn width
of its unit rather than to one contact's limit (`doc/current_density.md`,
section Contact bars at the resistor heads). On run R's layout no item of
82,185 is over its limit. The worst of each kind:

| Net | Worst item | Current | Share of its limit |
| --- | --- | --- | --- |
| vdd | a Metal1 source column of M2, 0.21 µm | 0.290 mA | 80 % |
| vss | a Metal1 source column of M1, 0.21 µm | 0.277 mA | 77 % |
| vdd | a TopVia1 cut over the input stage's vdd rail | 0.787 mA | 56 % |
| n2 | the 0.6 µm Metal3 piece from M3 to RL | 1.058 mA | 88 % |
| n1 | a 0.4 µm Metal2 drain wire of the input stage | 0.564 mA | 70 % |
| pb | a Via2 cut at the bias diode | 0.226 mA | 56 % |
| out | the Metal3 output bar of the sink | 0.833 mA | 38 % |
| s3 | a Metal1 source column of M3 | 0.125 mA | 35 % |

The planted fault `input_supply_single_cut` joins the input stage's rails
to the mesh through one cut at each level, which then carries 2.25 mA
(564 %), and the check fails it in the fault stage of run R.

## Interconnect corners

Signoff extracts the wiring at the kit's typical values at every corner.
`make interconnect` (described in `doc/interconnect_corners.md`) extracts
the block with the project's own Magic flow at the typical variant, at the
high-resistance high-capacitance variant and at the low one, each with its
resistance scaled to 85 °C, and reports signoff's figure plus the change
between its own two runs. On run R's folder (2026-12-23, 250 s on two
workers) its typical run gives 5.706 GHz at ss_hot against signoff's
5.707 GHz, within the 2 % that `tests/test_interconnect.py` holds.

| Row | ss_hot, high variant | ss_cold, high variant | ff_hot, low variant |
| --- | --- | --- | --- |
| transimpedance | 50.73 dBΩ | 51.47 dBΩ | 48.12 dBΩ |
| bandwidth | 4.55 GHz, missed | 4.76 GHz, missed | 7.28 GHz |
| noise | 1.07 µA | 0.91 µA | 1.52 µA |
| power | 3.73 mW | 3.59 mW | 5.51 mW |

Both bandwidth misses follow the typical one and stand in
`signoff/pending`, beside the 'tool:' row that keeps this check in place of
an extraction at each corner's own variant.

## Floorplan

| Tier | Instances, left to right | Why there |
| --- | --- | --- |
| 3 (top) | bias sink, bias diode, its pull-up, boost sink and diode, timer, then the selector and pull switches of the boost | the bias branch and its boost, beside the reference, far from `in` |
| 2 | pull-down of nb, Rref, enable switch, output sink, the three logic inverter pairs | the reference, with the sink over the follower so that `out` stays short, and the one-shots' logic beyond it |
| 1 (signal) | Cc, Rf, input inverter, M3, RL, M4, then the pull-up of gd, the precharge switch, and the boost's timer and precharge switch | the signal path from `in` at the left to `out`, and the switches of the one-shots and the boost beyond it |
| 0 (bottom) | Rb, wake switch (NMOS and PMOS), Cs, Rs, Ct, Ct_boost | Rb and the wake switch under Cc's bottom plate, at the top of the tier, Cs and Rs under M3 |

The bottom tier, which Ct and Ct_boost end, is the widest (101.5 µm), and
the switches and logic of the one-shots and the boost fill the upper tiers
out to about that width instead of a tier of their own. In every channel the
tracks of the bias nets `nb`, `pb` and `r1` lie next to the vss track, and
one empty track row separates them from every other signal, so that no
switching net runs beside a bias net.
The wake switches face down, so that their gates and drains leave upward
like every other pin of the bottom tier.

The input inverter is one primitive (`Inverter`): the NMOS row in the
substrate ring, the PMOS row in an n-well ring within it, the drains joined
by a comb on Metal2 only and both gates brought out on Metal2 pads at the
left end, each with four Via1 cuts in a row along its gate track
(`gate_cuts`). Cc's top plate is `in`. A TopMetal1 stub from that plate runs
to a via array from TopMetal1 down to Metal2 just right of Cc's bottom
plate, and one Metal2 sheet about 2.3 µm tall runs from there under Rf's in
end into M1's gate pad. Rf sits between Cc and the inverter, so `in` is
about 10 µm long. `n1` leaves Rf's other end on a Metal2 wire between the
two gate pads to the inverter's drain bar, and from the bar runs as tall as
the bar over M3's gate pad, which the post-amplifier brings out at its left
end (`gate_pin="left"`, also with four cuts) so that the wire crosses no
drain wiring. M2's gate g2 is Cc's bottom plate. A 0.8 µm Metal5 strap runs
from the plate over Rf to a via array on M2's gate pad. Rb's end rises on a
Metal2 wire straight across the channel to a via stack on the plate's
strip, and each wake switch's source rises the same way on Metal4 from the
left end of its source bar, across the switch and clear of its gate and
drain exits, so g2 takes no channel track. `n2` runs on a 0.6 µm Metal3 piece from M3's drain
bar over RL's end to a Via2 array on M4's gate pad. `out`'s pin sits on the
via array over M4's source rail, from where the Metal4 strap rises to the
sink's output bar. No riser may cross the part of the
tier that holds `in` and `n1`, and no other routed shape crosses their
Metal2 wires (tests/test_tia_layout.py). The tiers' substrate rings are
joined by Metal1 bridges wherever their sides face with nothing between.

The block's bounding box is 12,116 µm² (112.4 µm by 107.8 µm) in run V
(`signoff run signoff/tia.toml` on 2026-12-24 at commit 4d56a35), over the
10,000 µm² of the stretch row (`tia.area_um2`), which stands in
`signoff/pending`. It was 9,895 µm² in run U, before the boost had its own
one-shot. Ct_boost and the larger squares of Ct widened the bottom tier,
which sets the block's width, and the empty track row beside the bias nets
added about 0.4 µm to every channel. It was 13,101 µm² in runs R and S and 10,802 µm² for the first
layout. The MIM banks set most of the block: Cs (two 13.77 µm squares in a
column) the height of the bottom tier, Cc that of the signal tier, and Ct
with Ct_boost the width of the bottom tier. The four channels take about
30 % of the height, because every net gets its own track in each channel it
reaches. The supply tracks end under the spine at the right edge, with no
Metal4 beside it, and a channel widens beside a MIM bank's TopMetal1 exit
only by what the tier leaves free beyond the bank, so Ct's exit runs in the
room over Ct.

A whole `.ci/run` on a clean clone, limited to two cores with `taskset -c
0,1` and an empty HOME, took 11 min 55 s on 2026-12-22 at the commit that
named the runs of this document, against the 60-minute limit. It builds
every cell, runs the tests and both signoff configurations with all their
faults.

## Rows on the schematic, with capacitance only and with R and C

Three runs of 2026-12-23 on the layout and sizing committed with this
document give the rows at every corner. The schematic figures come from
`signoff sim signoff/tia.toml ac noise dc --schematic --samples 0`, those
with the wiring's capacitance alone from `signoff sim signoff/tia_c.toml ac
noise dc --samples 0`, and those with its resistance and capacitance from
run R, `signoff run signoff/tia.toml`, which ended in `SIGNOFF OPEN`. The
wake-up was run on the extracted netlist with R and C only.

| Row | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| transimpedance (dBΩ) | schematic | 48.49 | 49.31 | 48.54 | 48.25 | 47.49 | 48.51 | 48.58 |
| transimpedance (dBΩ) | C only | 48.43 | 49.25 | 48.46 | 48.2 | 47.43 | 48.45 | 48.52 |
| transimpedance (dBΩ) | R and C | 49.41 | 50.18 | 49.43 | 49.24 | 48.51 | 49.44 | 49.5 |
| bandwidth (GHz) | schematic | 9.745 | 9.117 | 8.674 | 10.81 | 10.34 | 9.693 | 9.859 |
| bandwidth (GHz) | C only | 7.678 | 7.134 | 6.743 | 8.628 | 8.187 | 7.622 | 7.786 |
| bandwidth (GHz) | R and C | 6.373 | 6.006 | 5.707 | 7.036 | 6.725 | 6.337 | 6.454 |
| noise (µA) | schematic | 1.571 | 1.387 | 1.638 | 1.588 | 1.876 | 1.566 | 1.569 |
| noise (µA) | C only | 1.385 | 1.217 | 1.438 | 1.408 | 1.661 | 1.381 | 1.384 |
| noise (µA) | R and C | 1.213 | 1.079 | 1.267 | 1.222 | 1.437 | 1.21 | 1.214 |
| power (mW) | schematic | 4.467 | 3.626 | 3.785 | 5.367 | 5.537 | 4.365 | 4.557 |
| power (mW) | C only | 4.467 | 3.626 | 3.785 | 5.367 | 5.537 | 4.365 | 4.557 |
| power (mW) | R and C | 4.441 | 3.609 | 3.758 | 5.34 | 5.495 | 4.341 | 4.529 |
| wakeup (ns) | R and C | 14.06 | 17.94 | 17.72 | 11 | 10.94 | 13.76 | 14.27 |
| pd_current (µA) | schematic | 0.03597 | 0.001128 | 0.09018 | 0.05609 | 1.873 | 0.02855 | 0.06801 |
| pd_current (µA) | C only | 0.03581 | 0.001094 | 0.09011 | 0.05563 | 1.872 | 0.02838 | 0.0678 |
| pd_current (µA) | R and C | 0.03581 | 0.001094 | 0.09011 | 0.05563 | 1.872 | 0.02838 | 0.0678 |

Over the 30 mismatch samples at tt, run R gives 49.24 dBΩ to 49.94 dBΩ and
6.26 GHz to 6.40 GHz, the output level's sigma 5.21 mV and the
transimpedance's 0.17 dB.

Every binding row but the bandwidth holds with R and C. At ss_hot the
wiring's capacitance takes 1.93 GHz (22 %) of the schematic's 8.67 GHz and
its resistance another 1.04 GHz, which leaves 5.71 GHz. Before the mesh the
same run gave 5.26 GHz at ss_hot, and the first layout 5.44 GHz (both
`signoff run signoff/tia.toml` with `parasitics = "rc"`, 2026-12-23). The
mesh took the supplies' loss away, but the strapped columns and the wide DC
paths added capacitance: the extracted wiring holds 777 fF against 474 fF
on the first layout, n1 21.9 fF against 11.2 fF (most of it to the source
columns of vdd and vss beside its own strapped drain columns) and n2
13.4 fF against 7.9 fF (8.2 fF of it to s3 beside M3's drains). Without any
wiring capacitance the netlist with resistance reaches 6.44 GHz at ss_hot,
and leaving out the capacitance of vss alone gains 0.53 GHz, of g2 0.33 GHz,
of out 0.33 GHz and of n2 0.26 GHz (`python -m horizon_rx.measure.wiring` on
the ss_hot ac folder of the run before the last Rs change, 2026-12-23).
The signal tier's wiring and the sizing are the next step, and the
bandwidth stands in `signoff/pending`.

The transimpedance is about 1 dB higher with R and C than with C alone. Rs's
six heads carry about 3 Ω each in the extracted netlist, where the model's
own head resistance is left out, so the extracted Rs is a few ohm under the
schematic's 106 Ω. Power with R and C is within 0.6 % of the schematic at
tt (4.441 mW against 4.467 mW).

## Eye opening

The eye bench (`benches/tia_eye.sp`, written by `python -m
horizon_rx.measure.eye --bench`) drives two periods of PRBS7 at 10 Gb/s and
eight bits more, and folds the second period, once without and once with
the input noise. The
noise is a trnoise source of 6.325 µA rms updated every 5 ps, which is
20 pA/√Hz below the source's own bandwidth. ngspice draws trnoise afresh on
every run even with a fixed seed, so the figure is a score that moves
between runs. Five runs of the same netlist at tt gave 77.3 % to 78.8 %,
against at least 50 % for the stretch row. Pictures of the eye at tt and at
the corner of the least bandwidth are in `doc/datasheet/`.

## Bandwidth lost to wiring

`python -m horizon_rx.measure.wiring` runs one corner's ac bench of the
signoff run again on copies of the extracted netlist, with the capacitors
of one net left out, and once with every capacitor left out. A net's share
is what leaving its capacitors out gains, over what leaving them all out
gains. A test checks the script against a single pole of 1 kΩ whose
bandwidth halves with 100 fF of wiring beside 100 fF of device.

| Corner | Schematic | Extracted, no wiring capacitance | Extracted | Lost to wiring | `in` | `n1` | `n2` | `out` | M2 gate (g2) | `s3` |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 8.56 GHz | 8.35 GHz | 7.19 GHz | 1.15 GHz (13.8 %) | 11 % | 12 % | 23 % | 23 % | 30 % | 7 % |
| ss_cold | 9.05 GHz | 8.85 GHz | 7.65 GHz | 1.20 GHz (13.5 %) | 11 % | 13 % | 25 % | 22 % | 30 % | 8 % |

The sizing front left about 10 % for wiring, and the floorplan takes about
13.5 %. That is the capacitance alone, which is what signoff extracts. The
wiring's resistance costs far more (5.44 GHz at ss_hot with Magic's RC
extraction), as `doc/extraction_comparison.md` shows, and stands open. The M2 gate costs most, because its wiring (31.6 fF, of which
5.4 fF is Cc's own bottom plate) sits in series with Cc and divides M2's
share of the input signal. `n2` and `out` come next. Most of `out`'s
20.1 fF is the sink mirror's own output bar and drain comb, 42 µm long over
its gate line (3.7 fF to nb). The remaining 0.2 GHz between the schematic
and the extracted netlist without wiring capacitance comes from the
devices: signoff's extraction lists every finger as its own device with
`ng=1`, and the kit's model gives eight such fingers about 30 % more gate
capacitance than one device of eight fingers with the same junction areas
(36.2 fF against 25.0 fF at 1 GHz for 32 µm of NMOS at ss_hot, an
operating-point run of the kit models).

## Group delay against the phase slope

The group-delay ripple row takes the group delay as the derivative of the
phase. As a hand check, the tt ac deck of the same signoff run was run again
with 400 points a decade (`python -m horizon_rx.views.veriloga`, which the
model fit uses). Its phase is -0.21034 rad at 0.98855 GHz and -0.21527 rad
at 1.01158 GHz, so the slope over 2π gives 34.05 ps, the same as the
derivative's 34.05 ps at 1 GHz. A second-order response with a known ripple
is measured by the ac deck in tests/test_tia_benches.py.

## Extracted capacitance against a hand estimate

`make capacitance` traces every net of the block's wires through the built
GDS (through poly, the metals and their cuts, but not through diffusion,
resistor bodies or a MIM dielectric), so that every shape near one of the
five nets is known by its net. The estimate for each of the five has two
parts. The substrate part prices every traced shape with the kit's area and
perimeter capacitance to substrate. The coupling part takes each edge of the
net's shapes, finds the nearest shape of the same layer in front of it within
the kit's side halo of 8 µm, and adds the kit's sidewall coefficient times
the facing length over the distance plus the kit's offset. A shape of the net
itself shields what lies behind it, as any other shape does. Both parts read
their coefficients from the kit's Magic extraction rules. The check fails
when the extracted total is not within a factor of 2 of the estimate.

The figures below are from `make capacitance` on 2026-12-23, on the netlist
that `signoff run signoff/tia.toml --only pex` extracted the same day from the
layout that `make layouts` built at commit 36a2f3c.

| Net | Extracted | Estimate | Ratio | Substrate part of the estimate | Coupling part of the estimate |
| --- | --- | --- | --- | --- | --- |
| `in` | 13.93 fF | 13.82 fF | 1.01 | 9.06 fF | 4.76 fF |
| `n1` | 21.92 fF | 25.18 fF | 0.87 | 8.12 fF | 17.06 fF |
| M2 gate (g2) | 39.97 fF | 38.92 fF | 1.03 | 20.72 fF | 18.20 fF |
| `n2` | 13.42 fF | 15.35 fF | 0.87 | 6.59 fF | 8.76 fF |
| `out` | 38.52 fF | 46.25 fF | 0.83 | 20.61 fF | 25.64 fF |

The extraction ties the substrate to `vss`, so a net's capacitor to `vss`
holds the substrate and the `vss` wiring together. The second table splits
both figures the same way, with the estimate's substrate part counted to
`vss`.

| Net | To `vss`, extracted | To `vss`, estimate | To other nets, extracted | To other nets, estimate |
| --- | --- | --- | --- | --- |
| `in` | 6.04 fF | 10.42 fF | 7.89 fF | 3.40 fF |
| `n1` | 11.25 fF | 16.89 fF | 10.67 fF | 8.29 fF |
| M2 gate (g2) | 22.88 fF | 29.64 fF | 17.08 fF | 9.28 fF |
| `n2` | 3.33 fF | 7.03 fF | 10.09 fF | 8.32 fF |
| `out` | 19.71 fF | 31.82 fF | 18.81 fF | 14.43 fF |

Where one neighbour dominates, the coupling part comes close. It gives
7.70 fF from `n1` to `vdd` against 8.35 fF extracted, 7.88 fF from `n2` to
`s3` against 8.19 fF, and 7.88 fF from `out` to `vdd` against 8.82 fF. Shapes
on no traced net add 0.08 fF to g2 and nothing to the other four.

The estimate leaves out coupling between layers, so its part to other nets
is below the extracted one for every net. The largest such coupling is
3.83 fF from `in` to g2 across Cc's plates outside the MIM, of which the
estimate finds 0.06 fF side to side. It also prices every wire over bare
substrate, with no shielding by metal below or beside, which puts its part to
`vss` above the extracted one for every net. The two errors partly cancel in
the total. We left the coupling between layers out, as every net is within
the factor without it. On the same netlist the substrate part alone gave
ratios of 1.54, 2.70, 1.93, 2.04 and 1.87, and `n1` and `n2` failed
(`make capacitance` at commit 36a2f3c, 2026-12-23).

The sidewall rule is Magic's own. On three parallel Metal2 wires 100 µm long,
0.21 µm and 0.42 µm apart, Magic with the kit's rules extracts 22.77 fF and
10.51 fF between neighbours and nothing between the outer two, against
23.15 fF and 10.59 fF from the estimate (`pytest tests/test_capacitance.py`
on 2026-12-23). Magic's two figures are what the rule gives with an offset of
−0.030 µm in place of the kit's −0.033 µm.

## Attempts to meet the bandwidth after extraction

The first layout missed the bandwidth at ss_hot by 11 %. Each step below
was judged by the ac bench at ss_hot on the netlist that signoff extracted.

| Step | What changed | Bandwidth at ss_hot | Worst transimpedance | Run |
| --- | --- | --- | --- | --- |
| 1 | first floorplan: sink in the tier above the follower's channel, wake switches in the top tier | 6.21 GHz | 48.68 dBΩ | `signoff run signoff/tia.toml` |
| 2 | wake switches beside Rb and Cc, follower and sink mirrored to face one channel | 6.29 GHz | 48.68 dBΩ | `signoff run signoff/tia.toml` |
| 3 | devices with their own source drawn without end dummies, which hung gate and junction capacitance on `out`, `s3` and the M2 gate | 6.60 GHz | 50.06 dBΩ (ss_hot only) | `signoff sim signoff/tia.toml ac --corner ss_hot` |
| 4 | Cs from 17 µm to 20 µm squares and RL from 2.3 µm to 2.1 µm, which lift the post-amplifier's zero and its output pole | 7.03 GHz | 48.08 dBΩ | `signoff run signoff/tia.toml` |
| 5 | Rf from 1.2 µm to 1.1 µm (about 380 Ω to 350 Ω at tt), trading 0.7 dB for margin | 7.19 GHz | 47.38 dBΩ | `signoff run signoff/tia.toml` |

All were run on 2026-12-22. Steps 4 and 5 trade transimpedance and group-delay
ripple for bandwidth: the larger Cs raises the ripple from about 33 ps to
about 43 ps at ss_cold. The ripple is a stretch row and was missed before.

### The signal path redrawn with R and C

Run S (commit 605a82b) met every binding row but the bandwidth, which its
wiring's resistance and capacitance held to 6.10 GHz at ss_hot. We redrew
the signal tier in four attempts, each a committed layout change with a
predicted gain. The `in` path came first, because
shorting its wiring alone gave back 0.40 GHz and 0.9 dB, then `n1`, then the
capacitance of g2 and `out`, and last the floorplan. No device size was
changed.

| Attempt | Commit | What changed | Predicted at ss_hot | ss_hot, R and C | ss_hot, C only | Worst transimpedance | Area |
| --- | --- | --- | --- | --- | --- | --- | --- |
| run S | 605a82b | the layout with the return sheet of Cs and Rs | | 6.096 GHz | 6.749 GHz | 48.67 dBΩ (ff_hot) | 13,101 µm² |
| 1 | 60f399f | Rf beside Cc, `in` from Cc's plate down a via array onto one Metal2 sheet under Rf's in end into M1's gate pad, gate pads of four cuts, Rf's ends grown for via arrays | +0.3 GHz, −0.8 dB | 6.455 GHz | 6.724 GHz | 47.80 dBΩ (ff_hot) | 13,018 µm² |
| 2 | 4a2123b | gate pads of four cuts on M3 and M4, `n1` as tall as the output bar from the bar to M3's gate, `n2` on its 0.6 µm piece and a Via2 array into M4's gate | +0.08 GHz | 6.491 GHz | 6.722 GHz | 47.81 dBΩ (ff_hot) | 13,018 µm² |
| 3 | d7a6f0a | g2 on a Metal5 strap from Cc's bottom plate to M2's gate pad and straight up from Rb and the wake switches, `out`'s pin over M4's source, its strap to the sink 1 µm wide | +0.2 GHz | 6.737 GHz | 6.980 GHz | 47.82 dBΩ (ff_hot) | 12,977 µm² |
| 4 | 0be74d6 | the one-shot's and the boost's switches and logic moved into the upper tiers out to the bottom tier's width, the top tier and its channel taken out | no change, −13 % area | 6.741 GHz | 6.986 GHz | 47.82 dBΩ (ff_hot) | 11,319 µm² |

Every figure of the attempts was taken on 2026-12-23. The bandwidth with R
and C and the worst transimpedance come from `signoff sim signoff/tia.toml ac
--corner ss_hot,ff_hot --samples 0 -j 2`, the bandwidth with capacitance only
from `signoff sim signoff/tia_c.toml ac --corner ss_hot --samples 0 -j 2`,
and the area from `signoff run signoff/tia.toml --only drc,lvs,pex -j 2`,
which passed DRC and LVS at every attempt. Run S's row is its own whole run,
and its capacitance-only figure is the same command on its layout. The
predictions of attempts 3 and 4 were written down after a first run of their
g2 part and of the new floorplan, so only those of attempts 1 and 2 were
made blind.

A second round drew the MOS rows of M3, M4, the sink and the input stage with
the Metal2 of their drain columns kept only toward the gate-side end where the
drain wire lands (a new option of the MOS row, with its cells signed off),
then widened g2's and `in`'s via arrays, and then worked on the area. The
columns and commands are those of the first round, and every figure was
taken on 2026-12-23.

| Attempt | Commit | What changed | Predicted at ss_hot | ss_hot, R and C | ss_hot, C only | Worst transimpedance | Area |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 5 | bfcf4f5 | 0.72 µm of drain Metal2 on M3, M4 and the sink, 2 µm on the input stage | none written | 6.900 GHz | 7.152 GHz | 47.82 dBΩ (ff_hot) | 11,319 µm² |
| 6 | a4a66c8 | g2's via array on M2's gate pad 1.2 µm tall for twelve cuts a level, `in`'s stack from TopMetal1 3 µm wide | none written for the bandwidth | 6.908 GHz | 7.147 GHz | 47.81 dBΩ (ff_hot) | 11,319 µm² |
| 7 | 50b4090, ce8c405 | no channel below the bottom tier, whose pins all leave upward, and no Metal4 supply straps at the right edge, then Ct's exit in the room over Ct and the wake switches facing down with their g2 taps on Metal4 | no change within 0.02 GHz, about 10,050 µm² | 6.905 GHz | 7.143 GHz | 47.80 dBΩ (ff_hot) | 9,966 µm² |

No prediction was written for attempt 5 before it was measured. Its shorter
drain Metal2 also raised both paths of `n2` by 0.8 Ω (tables below). The
commit of attempt 6 gives no bandwidth figure, only that g2's path falls
under its 10 Ω allowance, which it does (9.47 Ω from 10.62 Ω). Attempt 7's prediction was made blind, in commit
7c36c50 before its layout was built, and covers the first two changes of
its row. The other two came after the first build. The wake switches'
gates and drains could not leave upward past their own source bars, so the
switches now face down and their g2 taps cross them. Ct's TopMetal1 exit
widened the channel above its tier by 2 µm, although it runs in the room
over Ct. With the taps over the middle of each switch, straight over its
gate and drain exits, the layout gave 6.901 GHz and 7.140 GHz, and taps from
the left end of the source bar gave back 0.0035 GHz.

Attempt 7 takes 12 % off the area, which now meets the stretch row, and
costs 0.003 GHz at ss_hot with R and C and 0.0035 GHz with C only, within
its prediction. `in` gains 0.13 fF and g2 0.08 fF, because the vdd track that
the wake switch's n-well and Ct's lower plate now need in the channel under
the signal tier couples 0.24 fF more of `in` and 0.39 fF more of g2 to
`vdd`, while less of them reaches `vss` (the pex netlists of attempts 6 and 7
summed by net). The first build with those two pins left unconnected, which
LVS fails, gave 7.155 GHz with C only. M3's loop through Rs to `vss` rose from 2.408 Ω to
2.467 Ω, 0.059 Ω where at most 0.05 Ω was predicted, and the loop through Cs
from 1.246 Ω to 1.291 Ω (`python -m horizon_rx.measure.source_wiring`), so
the loop through Rs keeps 1.3 % under its 2.5 Ω. On the dc deck at tt
(`signoff sim signoff/tia.toml dc --corner tt --samples 0`), `python -m
horizon_rx.measure.ir_drop` gives gm·R of 0.0197 at most, on that loop, and
every source within 5 mV. The wake switches now face down with their taps
across them, and the wake bench at ss_cold gives 17.56 ns against 17.76 ns
after attempt 4 (`signoff sim signoff/tia.toml wake --corner ss_cold
--samples 0 -j 2` at commit 9b251b1). After attempt 7 the ac
bench at every corner (`signoff sim signoff/tia.toml ac --samples 0 -j 2`)
gives 6.90 GHz at ss_hot and 7.29 GHz at ss_cold, every other corner 7.75 GHz
or more, and 47.80 dBΩ at ff_hot as the least transimpedance. The last
columns of the two tables of signal nets below are attempt 7's, from
`python -m horizon_rx.measure.signal_nets` on the netlist of `signoff run
signoff/tia.toml --only drc,lvs,pex -j 2` at commit ce8c405, with the sink's
path, which that command no longer keeps, solved the same way.

After attempt 4 the ac bench at every corner (`signoff sim
signoff/tia.toml ac --samples 0 -j 2`, 2026-12-23) gives these figures with
R and C.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bandwidth | 7.62 GHz | 7.12 GHz | 6.74 GHz | 8.51 GHz | 8.09 GHz | 7.57 GHz | 7.73 GHz |
| transimpedance | 48.80 dBΩ | 49.60 dBΩ | 48.83 dBΩ | 48.58 dBΩ | 47.82 dBΩ | 48.82 dBΩ | 48.89 dBΩ |

Only ss_hot stays under 7 GHz, against five corners in run S. The same day
the wake bench at ss_cold gave 17.76 ns, and noise and dc at ff_hot gave
1.61 µA, 5.57 mW and 1.87 µA powered down (`signoff sim signoff/tia.toml
wake --corner ss_cold` and `noise dc --corner ff_hot`, both with `--samples
0 -j 2`). The mismatch samples, the other corners of those benches and the
faults were not run, so these figures are no sign-off.

The effective resistance of each signal net between its kept terminals,
from the netlist that `signoff run --only pex` extracted, with the source
wiring solver's `solve` over each net's resistors (each end's nodes joined):

| Net | Path | Allowance | Run S | Attempt 4 | Attempt 7 |
| --- | --- | --- | --- | --- | --- |
| `in` | pin on Cc's plate to M1's gates | about 4 Ω | 42.9 Ω | 8.9 Ω | 7.6 Ω |
| `in` | M1's gates to Rf's in end | about 4 Ω | 37.4 Ω | 12.8 Ω | 12.8 Ω |
| `n1` | inverter drains to M3's gates | 2 Ω | 17.9 Ω | 7.1 Ω | 7.2 Ω |
| `n1` | inverter drains to Rf's n1 end | 2 Ω | 17.7 Ω | 10.8 Ω | 10.8 Ω |
| g2 | Cc's bottom plate to M2's gates | 10 Ω | 99.0 Ω | 10.6 Ω | 9.5 Ω |
| `n2` | M3's drains to M4's gates | 4 Ω | 26.3 Ω | 11.6 Ω | 12.4 Ω |
| `n2` | M3's drains to RL's end | 4 Ω | 6.4 Ω | 6.4 Ω | 7.2 Ω |
| `out` | M4's sources to the pin | 4 Ω | 12.1 Ω | 2.1 Ω | 2.1 Ω |
| `out` | M4's sources to the sink's drains | | 4.0 Ω | 7.8 Ω | 7.9 Ω |

`make signal-nets` holds each of these paths but the sink's to its
allowance on signoff's netlist (document Signal nets of the front-end), and
every path over its allowance stands in `signoff/pending` with its figure.
What is left sits mostly inside the primitives, where the block's wiring cannot
reach it. Every gate finger has one contact of 17 Ω, so eight fingers
give about 2 Ω, and the Metal1 gate track and the pad's four Via1 cuts add
about 3 Ω more. Rf is one 1 µm unit, whose head holds one contact bar worth
about two cuts, so about 8.5 Ω at each end lies in the paths to Rf's ends
(an estimate from the kit's 17 Ω a contact). The sink's drains now hang
7.8 Ω behind `out`'s pin on the narrower strap, which only isolates their
capacitance. M3's loops to `vss`
through Rs and Cs stay at 2.41 Ω and 1.25 Ω (`python -m
horizon_rx.measure.source_wiring`), and `python -m horizon_rx.measure.ir_drop`
on the dc deck at tt gives gm·R of 0.0192 at most and every source within
5 mV.

The extracted wiring capacitance of each net with capacitance only at
ss_hot, summed from the same runs:

| Net | Run S | Attempt 4 | Largest part at attempt 4 | Attempt 7 |
| --- | --- | --- | --- | --- |
| g2 | 39.97 fF | 22.73 fF | 11.65 fF to `vss`, Cc's own bottom plate and the taps under it | 22.99 fF |
| `out` | 38.52 fF | 29.36 fF | 15.50 fF to `vss` and 8.83 fF to `vdd`, inside the sink and M4 | 24.87 fF |
| `n2` | 13.42 fF | 13.73 fF | 8.19 fF to `s3`, between M3's strapped drain and source columns | 10.47 fF |
| `in` | 13.97 fF | 14.80 fF | 6.25 fF to `vss`, 4.25 fF to g2 beside Cc | 15.17 fF |
| `s3` | 43.77 fF | 45.01 fF | 32.84 fF to `vss`, Cs's plate and the return sheet | 41.77 fF |
| `n1` | 21.92 fF | 23.10 fF | 11.59 fF to `vss` and 8.43 fF to `vdd`, inside the input stage | 19.88 fF |

The bandwidth with R and C rose by 0.64 GHz, of which the resistance gave
about 0.40 GHz and the capacitance about 0.24 GHz. The loss to resistance
at ss_hot fell from 9.7 % to 3.5 % of the capacitance-only bandwidth, still
over the plan's 2 % to 2.5 %. Most of the capacitance that is left belongs
to strapped drain and source columns next to each other at the gate pitch,
M3's on `n2`, M4's and the sink's on `out` and the input stage's on `n1`. A
strapped row whose drain columns carry Metal2 only where the drain wire
lands would take away the Metal2 part of that coupling on M3, M4 and the
sink, whose drain columns carry at most about 0.27 mA at ff_hot against
0.36 mA for their Metal1 alone. It is a new option of the MOS row with its
own current-density case, and the second round above tried it. After
attempt 4 the area stayed over the stretch row's 10,000 µm², because the
three MIM banks set the height of two tiers and Ct the width of the bottom
one.

### The sizing trade and run U

The last two steps changed the sizing on the redrawn layout, each predicted
on an extracted netlist before it was built (document Sizing of the
front-end, section on the trade, for the first).

| Step | Commit | What changed | Predicted at ss_hot | ss_hot, R and C | Worst transimpedance | Area |
| --- | --- | --- | --- | --- | --- | --- |
| 8 | 6a61e91 | Rs units 4.9 µm long and Cs squares 13.77 µm, keeping Rs·Cs | +0.05 GHz, −0.26 dB | 6.967 GHz (run T) | 47.55 dBΩ (ff_hot) | 9,895 µm² |
| 9 | 6316890 | RL 1.95 µm long | +0.15 GHz, −0.48 dB | 7.113 GHz (run U) | 47.07 dBΩ (ff_hot) | 9,895 µm² |

Run T is `signoff run signoff/tia.toml` on 2026-12-23 at the merge of the
redrawn layout with step 8, and run U the same run at commit 6316890. Step
9 was predicted by editing RL's length in copies of run T's extracted
netlist and running its ac decks again (7.113 GHz and 47.07 dBΩ), which run
U then gave. It trades 0.48 dB for 0.15 GHz, about 0.3 GHz a dB as the
sizing front said. The transimpedance keeps 1.07 dB over its row at ff_hot,
against a sigma of 0.18 dB over run U's 30 samples.

Run U (6 min 31 s on eight cores) meets every binding row at every corner
and under mismatch, and every planted fault fails its check, `m2_half_width`
among them (6.25 GHz at ss_hot). Its only failures were the open items that
no longer had anything under them, which were then taken out of
`signoff/pending`. The rows below come from run U, from `signoff sim
signoff/tia.toml ac noise dc --schematic --samples 0` and from `signoff sim
signoff/tia_c.toml ac noise dc --samples 0`, all on 2026-12-23 at commit
6316890.

| Row | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| transimpedance (dBΩ) | schematic | 47.71 | 48.52 | 47.76 | 47.48 | 46.73 | 47.73 | 47.79 |
| transimpedance (dBΩ) | C only | 47.68 | 48.49 | 47.72 | 47.46 | 46.70 | 47.70 | 47.77 |
| transimpedance (dBΩ) | R and C | 48.02 | 48.81 | 48.05 | 47.81 | 47.07 | 48.04 | 48.10 |
| bandwidth (GHz) | schematic | 10.046 | 9.395 | 8.938 | 11.150 | 10.666 | 9.993 | 10.163 |
| bandwidth (GHz) | C only | 8.368 | 7.771 | 7.361 | 9.393 | 8.937 | 8.310 | 8.481 |
| bandwidth (GHz) | R and C | 8.048 | 7.515 | 7.113 | 8.986 | 8.543 | 7.994 | 8.157 |
| noise (µA) | schematic | 1.641 | 1.448 | 1.712 | 1.657 | 1.963 | 1.639 | 1.638 |
| noise (µA) | C only | 1.473 | 1.292 | 1.529 | 1.494 | 1.765 | 1.468 | 1.469 |
| noise (µA) | R and C | 1.430 | 1.260 | 1.486 | 1.446 | 1.707 | 1.425 | 1.427 |
| power (mW) | schematic | 4.455 | 3.617 | 3.775 | 5.353 | 5.523 | 4.354 | 4.545 |
| power (mW) | C only | 4.455 | 3.617 | 3.775 | 5.353 | 5.523 | 4.354 | 4.545 |
| power (mW) | R and C | 4.481 | 3.640 | 3.784 | 5.402 | 5.549 | 4.382 | 4.568 |
| wakeup (ns) | R and C | 13.46 | 17.28 | 16.81 | 10.97 | 10.72 | 13.98 | 13.47 |
| pd_current (µA) | schematic | 0.03597 | 0.001128 | 0.09018 | 0.05609 | 1.873 | 0.02855 | 0.06801 |
| pd_current (µA) | C only | 0.03581 | 0.001094 | 0.09011 | 0.05563 | 1.872 | 0.02838 | 0.0678 |
| pd_current (µA) | R and C | 0.03581 | 0.001094 | 0.09011 | 0.05563 | 1.872 | 0.02838 | 0.0678 |

| Bandwidth lost | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| to wiring capacitance | 16.7 % | 17.3 % | 17.6 % | 15.8 % | 16.2 % | 16.8 % | 16.6 % |
| to wiring resistance | 3.8 % | 3.3 % | 3.4 % | 4.3 % | 4.4 % | 3.8 % | 3.8 % |

Over the 30 samples at tt run U gives 7.88 GHz to 8.15 GHz and 47.67 dBΩ to
48.42 dBΩ, a sigma of 4.95 mV on the output level and 0.18 dB on the
transimpedance. The group-delay ripple is 34.8 ps to 46.3 ps, a stretch row
still missed, and the eye opening 75.8 % to 82.8 %. The block's bounding box
is 9,895 µm², under the stretch row's 10,000 µm².

The transimpedance with R and C is about 0.35 dB above the schematic's,
because the wiring of `in` and `n1` between M1's gates, the inverter's
drains and Rf's ends (12.8 Ω and 10.8 Ω, mostly Rf's single contact bar and
the gate contacts) adds to Rf. The loss to resistance, 3.3 % to 4.4 %,
stays over the plan's 2 % to 2.5 %, and the loss to capacitance, 15.8 % to
17.6 %, over its 6.5 %, so the bandwidth at ss_hot keeps only 1.6 % over
its row where the plan wanted 5 % (`plan:goal:bandwidth_margin`).

On run U's folder (2026-12-23) the project's own checks give:

| Check | Figure |
| --- | --- |
| `make signal-nets`, resistance | `in` 7.6 Ω to M1's gates and 12.8 Ω to Rf, `n1` 7.2 Ω and 10.8 Ω, g2 9.5 Ω, `n2` 12.4 Ω and 7.2 Ω, `out` 2.1 Ω |
| `make signal-nets`, wiring capacitance | g2 23.0 fF, `out` 24.9 fF, `n2` 10.5 fF, `in` 15.2 fF, `s3` 41.9 fF, `n1` 19.9 fF |
| `make source-wiring ir-drop` | M3's loops 2.465 Ω through Rs and 1.290 Ω through Cs, gm·R at most 0.0194, every source within 2.5 mV |
| `make current-density` | no item of 65,935 over its limit |
| `make interconnect` | 6.69 GHz at ss_hot and 7.06 GHz at ss_cold at the high variant at 85 °C, 46.87 dBΩ at ff_hot at the low one |
| `make rings`, `make capacitance` | both rings closed, every net's estimate within a factor of 1.25 |

The crossing runs (`signoff sim signoff/tia_crossings.toml ac dc --samples
0`, 2026-12-23, same commit) give 7.15 GHz and 48.34 dBΩ at ss_cold with
1.14 V, 8.20 GHz and 46.67 dBΩ at ff_hot with 1.14 V, 7.93 GHz and
46.72 dBΩ for ss MOS with bcs passives, and 8.21 GHz and 49.34 dBΩ for ff
MOS with wcs passives, so every crossing holds both rows.

### The boost's own one-shot and runs V and W

Under mismatch the wake-up missed its row at tt, because the boost ended
with the window and the boost copies' mismatch moved pb at the switch's
opening (the document Sizing of the front-end, section Wake-up). The boost
now ends on its own one-shot at about half the window, Ct has 12 µm squares
so that g2 settles for three time constants after the boost, and the
channel router keeps the bias nets a track row away from every other
signal. Run V is `signoff run signoff/tia.toml` on 2026-12-24 on the layout
of commit 4d56a35, and run W the same run at commit 0781d50, with the same
layout and its figures. The rows with R and C in run W:

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| transimpedance (dBΩ) | 48.02 | 48.81 | 48.05 | 47.81 | 47.07 | 48.04 | 48.11 |
| bandwidth (GHz) | 8.042 | 7.509 | 7.107 | 8.978 | 8.534 | 7.987 | 8.150 |
| noise (µA) | 1.426 | 1.259 | 1.485 | 1.445 | 1.704 | 1.422 | 1.426 |
| power (mW) | 4.481 | 3.639 | 3.784 | 5.401 | 5.549 | 4.382 | 4.568 |
| wakeup (ns) | 11.72 | 14.69 | 14.31 | 9.54 | 9.73 | 12.41 | 11.25 |
| pd_current (µA) | 0.037 | 0.0012 | 0.093 | 0.058 | 1.928 | 0.029 | 0.070 |

Over the 30 samples at tt, run W gives 47.89 dBΩ to 48.46 dBΩ, 7.84 GHz to
8.13 GHz and a wake-up of 11.50 ns to 12.17 ns from a settled power-down
(row `wakeup_mc`), a sigma of 6.09 mV on the output level and 0.16 dB on
the transimpedance. The release bench at the seven corners (`signoff sim
signoff/tia.toml wake_release --samples 0`) gives 9.5 ns (ff_cold) to
15.0 ns (sf), and 14.4 ns to 15.3 ns over 30 samples at
ss_cold (`signoff sim signoff/tia.toml wake_release --samples 30 --corner
ss_cold`). The wake bench at the crossings (`signoff sim
signoff/tia_crossings.toml wake --samples 0`) gives 16.07 ns at ss_cold with
1.14 V, 10.14 ns at ff_hot with 1.14 V, 11.87 ns for ss MOS with bcs
passives and 11.66 ns for ff MOS with wcs passives. All of these ran on
2026-12-24. The signal path is unchanged, and the bandwidth at ss_hot moved
from 7.113 GHz in run U to 7.107 GHz in run W with the rerouted channels.

On run V's folder the project's own checks give M3's loops 2.478 Ω through
Rs and 1.301 Ω through Cs (gm·R at most 0.0195), every source within
2.5 mV, no item of 74,121 over its current limit, both rings closed, every
net's capacitance estimate within a factor of 1.25, and at the interconnect
variants 6.68 GHz at ss_hot and 7.05 GHz at ss_cold (high, 85 °C) and
46.87 dBΩ at ff_hot (low). The signal nets' figures moved by at most
0.4 fF from run U's.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, which
it then builds with `make layouts` and judges on the netlist it extracts
with R and C, or by the command named. The figures are from the fault
stage of run W. `tests/test_fault_layouts.py` checks that every fault's
copy still draws, so that a fault is judged by its check and not lost in a
failed build.

| Fault | Must fail | Result in run W |
| --- | --- | --- |
| Rf halved (two units in parallel) | transimpedance | fails, 39.53 dBΩ at ff_hot |
| M2 at half width (four fingers of 3.375 µm) | bandwidth | fails, 6.25 GHz at ss_hot |
| reference enable switch at two 300 nm fingers | wake-up, the row the specification names | not caught, 17.71 ns at ss_cold (fault stage of run V); stands in `signoff/pending` |
| the same patch, a second entry | bandwidth | fails, 6.63 GHz at ss_hot |
| wake switch at two 300 nm fingers | wake-up | fails, 181.66 ns at ss_cold |
| the boost's selectors on wk and wkb, so the boost ends with the window | wake-up under mismatch | fails, 32.67 ns in sample 20 at tt, 9 of 30 samples over 20 ns |
| every contact cut at Rf's `n1` end removed | LVS of `tia` | fails, 23 nets in the layout against 22 |
| the substrate ring around the input pair left out | ring continuity check | fails, `substrate missing` |
| the input stage's rails joined to the mesh by one cut at each level | current-density check | fails, 2.25 mA on one cut (564 %) |

The narrow enable switch adds to Rref and starves every bias, but the
boost's own one-shot settles the biases within the wake-up row even so. The
design is not weakened to catch it.

## Rings around the input pair

An extraction cannot see a missing guard ring, so `make rings`
(`horizon_rx/checks/rings.py`) reads the built GDS, finds the gates of M1
and M2 inside the input inverter's placed outline, and finds the substrate
ring around both and the n-well ring around M2. A ring counts only where
its diffusion and its Metal1 each close into one loop around the devices,
with contacts along every side. On the layout of commit ce8c405 it prints
(`make rings`, 2026-12-23):

```
substrate closed, box 30.160 40.690 40.830 55.710 um
nwell     closed, box 31.300 48.660 39.690 54.570 um
```

Both boxes equal the rings' inner boxes that the generator placed, which a
test checks. The planted fault `guard_ring_removed` leaves the substrate
ring out, and the check then reports `substrate missing` and fails.

## CI time with the wiring's resistance

With `parasitics = "rc"` the extracted netlist holds about 4,500 resistors,
and ngspice's default solver (Sparse 1.3) spent two thirds of every
transient step factoring its matrix. We cut the wake and eye benches to what
their rows read, and both now set `.option klu` in their decks, which gives
the same figures about four times as fast. The noise bench stays on Sparse
1.3 because ngspice has no noise analysis with KLU.

The wake bench keeps its run from a settled power-down, which holds pd high
for 50 ns and ends at 300 ns, where its output must agree with the deck's
operating point within 1 mV. The four pulse runs start powered up, raise pd
at 2 ns instead of 50 ns (the output is flat until then), end 60 ns after pd
falls, and settle at the operating point `vout_op`. A pulse run still outside
the band at its end reads the time from pd's fall to its end, about 60 ns,
which fails the row. Under the planted `wake_switch_minimum` fault the 5, 10
and 20 ns pulse runs read exactly that, 59.95 ns at ss_cold. The supply-ramp
run, which no row reads, is now the bench `wake_ramp` of
`signoff/tia_extra.toml` (18.20 ns at ss_cold), outside CI like the long form
`wake_long`, whose five runs all end at 300 ns as before.

The eye bench now ends both runs at 26.2 ns, where the fold's delay search
from the last bit of the second period ends. The noiseless run has no noise step, and so
none of trnoise's breakpoints every 5 ps, and a 5 ps step. The noisy run
keeps its 2 ps step, which took fewer points than any other limit tried from
1 ps to 10 ps.

The runs named below were all made on 2026-12-23 on the RC netlist of the
current layout.

| Run | Command |
| --- | --- |
| A | `signoff sim signoff/tia.toml wake --corner ss_cold` and `... eye --corner tt`, benches of commit 7d6a757 |
| B | `signoff sim signoff/tia.toml ac noise dc -j 2`, seven corners and 30 samples |
| C | as A, with the cut benches before KLU |
| D | `taskset -c 0,1 signoff run signoff/tia.toml`, the committed benches, alone on two cores |

Each figure is one ngspice run on one core, from its `run.log` in the run
folder. Runs A to C shared the 8-core machine with up to four other
simulations.

| Bench | Minutes a run, before | Cut, on Sparse 1.3 | As committed (D) |
| --- | --- | --- | --- |
| ac, a corner | 0.16 to 0.22 (B) | unchanged | 0.16 to 0.19 |
| ac, a mismatch sample | 0.17 (B) | unchanged | 0.14 |
| noise, a corner | 0.84 to 1.08 (B) | unchanged | 0.72 to 0.87 |
| dc, a corner | 0.03 to 0.07 (B) | unchanged | 0.02 to 0.06 |
| dc, a mismatch sample | 0.04 (B) | unchanged | 0.03 |
| wake, a corner | 5.7 at ss_cold (A) | 2.5 at ss_cold (C) | 0.58 to 0.71 |
| eye, a corner | 9.6 at tt (A) | 6.9 at tt (C) | 1.6 to 2.1 |

A fault with `fails = "spec:ROW"` runs `signoff run --only =spec` on that
row alone in a patched copy, at every corner of the row and for no other
row, so `rf_halved` runs no mismatch sample of `transimpedance_mc`. Report D confirms it, with seven runs in each
fault's `faults/NAME/run/spec/`. The faults get one core each and run two at
a time in the order of `signoff/tia.toml`, so both wake faults run side by
side. The predictions below add up the minutes a run of the table over the
two cores, with 10 s for each fault's `make layouts`.

| Part of `signoff run signoff/tia.toml` | Before, predicted | Committed, predicted | Committed, measured (D) |
| --- | --- | --- | --- |
| spec stage | 61 min | 14.6 min | 15.6 min |
| rf_halved, ac at 7 corners | 1.5 min | 1.4 min | 1.1 min |
| m2_half_width, ac at 7 corners | 1.5 min | 1.4 min | 1.5 min |
| enable_switch_minimum, wake at 7 corners | 40 min | 4.7 min | 4.0 min |
| wake_switch_minimum, wake at 7 corners | 40 min | 4.7 min | 4.1 min |
| rf_contact_open and guard_ring_removed | 0.4 min | 0.4 min | 0.4 min |
| faults stage | 42 min | 6.3 min | 5.6 min |
| whole run | 103 min | 21 min | 21.2 min |

The rest of `.ci/run` took 5.5 min on cores 0 and 1 on 2026-12-23 with the
environment already installed (`make layouts` 27 s, pytest 34 s,
`signoff run signoff/primitives.toml` 83 s, KLayout-PEX's install and
extraction 76 s, `make kpex-rerun-tt` 112 s). CI should therefore take about
30 minutes of its 60, which leaves room for a larger netlist. The eye bench
is now the largest part (13 minutes of one core in the spec stage). If more
is needed, the ac and dc decks can also take `.option klu`. A run of
`signoff sim signoff/tia.toml ac noise dc --corner tt` with `options =
"klu"` under `[spice]` gave the ac and dc figures to seven digits in 3.7 s
and 1.0 s a run, against 10.3 s and 2.5 s in run D, and no noise figure. The KLayout-PEX comparison and its re-run at tt are read by no row
and could leave CI, which saves about 3 minutes.

The short wake bench against the long one at ss_cold, the slowest corner,
both on KLU (`signoff sim signoff/tia.toml wake --corner ss_cold` and
`signoff sim signoff/tia_extra.toml wake_long --corner ss_cold --at
cpd=100f --at cload=50f`):

| Run | Short bench (ns) | Long bench (ns) |
| --- | --- | --- |
| from power-down | 18.3797 | 18.3797 |
| pd high 2 ns | 17.8628 | 17.8619 |
| pd high 5 ns | 18.3014 | 18.3005 |
| pd high 10 ns | 18.3583 | 18.3573 |
| pd high 20 ns | 18.3703 | 18.3691 |
| wake_ns | 18.3797 | 18.3797 |

The figure is the same in both, set by the run from power-down, and no pulse
run moves by more than 1.2 ps. The long bench's pulse runs end within 4.4 µV
of `vout_op`, so settling the short ones at the operating point moves
nothing. On Sparse 1.3 the short bench gave the same five figures, and the
bench of commit 7d6a757 gave 18.3805 ns (run A).

The eye at tt on the old bench gave 86.55 % with a noiseless opening of
89.86 % of a 22.858 mV swing (run A). The cut bench gave 83.69 % on Sparse
1.3 (run C), 86.46 % on KLU, and 85.00 % in run D, with a noiseless opening
of 89.77 % of the same swing each time. The noiseless figures are
deterministic and moved by 0.09 % of the swing. The noisy figure is drawn
afresh each run, and ten noisy runs of the cut bench at tt on KLU against
one noiseless run gave 84.6 % to 88.3 %, mean 86.9 %, sigma 1.1 %. The
noisy run is the old one cut after the last instant that the fold reads, so
its figure has the same spread as before.

### Two-core CI time on the layout with the mesh

The supply mesh and the wide paths raised the extracted netlist from about
4,500 to 5,209 resistors and from 474 fF to 777 fF of wiring. A clean clone
of commit 00d505e, run with `CI=true taskset -c 0,1 bash .ci/run` and an
empty HOME on 2026-12-23 (run C2), was green in 42 min 0 s, against the
60-minute limit. The minutes per bench are the sum over its runs of one
core each, from the run folders' file times. Each fault's minutes are its
wall time, with two faults running at a time.

| Part of run C2 | Minutes |
| --- | --- |
| ac, 7 corners and 30 samples | 9.9 of one core (0.23 to 0.42 a run) |
| noise, 7 corners | 10.5 of one core (1.36 to 1.69 a run) |
| dc, 7 corners and 30 samples | 2.4 of one core |
| wake, 7 corners | 5.7 of one core (0.73 to 0.88 a run) |
| eye, 7 corners | 16.0 of one core (1.99 to 2.44 a run) |
| spec stage of `signoff run signoff/tia.toml` | 23.4 |
| rf_halved | 2.8 |
| m2_half_width | 2.6 |
| enable_switch_minimum | 6.6 |
| wake_switch_minimum | 6.4 |
| rf_contact_open, guard_ring_removed, input_supply_single_cut | 0.3, 0.3 and 0.6 |
| faults stage | 10.2 |
| pytest before signoff | 1.9 |
| `signoff run signoff/primitives.toml`, 48 cells | about 2.5 |
| `make interconnect` | 3.6 |
| whole run | 42.0 |

The eye and noise benches now take most of the spec stage. If the margin
is needed, `.option klu` in the ac and dc decks gave the same figures in
about a third of the time (run D above), and the noise bench cannot use
it.

### Two-core CI time on the final layout

A clean clone of commit 31c6855 (the layout and sizing of run U), run with
`CI=true taskset -c 0,1 bash .ci/run` and an empty HOME on 2026-12-23 (run
C3), was green in 25 min 52 s, against the 60-minute limit, and both
configurations ended in `SIGNOFF PASS`. The redrawn layout's netlist holds
about 3,100 resistors against 5,209, which is most of the gain over run C2.
The stage times below are those that signoff and the checks print.

| Part of run C3 | Minutes |
| --- | --- |
| pytest before signoff | 2.6 |
| `signoff run signoff/primitives.toml`, 59 cells | about 2.6 |
| spec stage of `signoff run signoff/tia.toml` | 12.2 |
| faults stage | 6.0 |
| `make interconnect` | 2.4 |
| whole run | 25.9 |

With the boost's own one-shot, the release bench's 30 samples and the eighth
fault, a clean clone of commit 62449ab (the layout of runs V and W), run the
same way on 2026-12-24 (run C4) while a six-core run of the same commit
shared the machine's other cores, was green in 29 min 25 s, and both
configurations ended in `SIGNOFF PASS`.

| Part of run C4 | Minutes |
| --- | --- |
| pytest before signoff | 2.8 |
| spec stage of `signoff run signoff/tia.toml` | 14.4 |
| faults stage | 6.6 |
| `make interconnect` | 2.9 |
| whole run | 29.4 |
