# Layout of the receiver front-end

The front-end `tia` is drawn entirely from the library's primitives by
`horizon_rx/blocks/tia.py`, from the same parameter set that writes its
netlist. The block places the primitives in five tiers with a routing
channel below and above each tier (`horizon_rx/blocks/floor.py`). The
nets that set the bandwidth (`in`, `n1` and `n2`) are drawn on fixed paths inside
the signal tier. Every other pin leaves its instance straight up or down on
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
2 µm Metal4 strap joins them. M3's and M4's drains leave on 0.4 µm Metal2
wires and Via2 arrays onto a 1.11 µm Metal3 bar, RL's ends are grown to
1.11 µm for via arrays, and n2's piece from M3 to RL is 0.6 µm wide.

## Floorplan

| Tier | Instances, left to right | Why there |
| --- | --- | --- |
| 4 (top) | selector and pull switches of the boost, precharge, the two logic inverter pairs | the one-shot and the boost's gates, far from `in` |
| 3 | bias sink, bias diode, its pull-up, boost sink and diode, timer | the bias branch and its boost, beside the reference |
| 2 | pull-down of nb, Rref, enable switch, output sink | the reference, with the sink over the follower so that `out` stays short |
| 1 (signal) | Cc, input inverter, Rf, M3, RL, M4 | the signal path from `in` at the left to `out` |
| 0 (bottom) | Rb, wake switch (NMOS and PMOS), Cs, Rs, Ct | Rb and the wake switch beside Cc's bottom plate, Cs and Rs under M3 |

The input inverter is one primitive (`Inverter`): the NMOS row in the
substrate ring, the PMOS row in an n-well ring within it, the drains joined
by a comb on Metal2 only and both gates brought out on Metal2 pads at the
left end. Cc's top plate is `in`. A TopMetal1 stub from that plate drops on
a via stack beside the bank to a Metal2 wire into M1's gate pad, and from
the pad under the inverter to the end of Rf. `n1` is one straight Metal2
wire from the inverter's drain bar over Rf's other end into M3's gate pad,
which the post-amplifier brings out at its left end (`gate_pin="left"`) so
that the wire crosses no drain wiring. `n2` runs on Metal3 from M3's drain
bar over RL's end into M4's gate pad. No riser may cross the part of the
tier that holds `in` and `n1`, and no other routed shape crosses their
Metal2 wires (tests/test_tia_layout.py). The tiers' substrate rings are
joined by Metal1 bridges wherever their sides face with nothing between.

The block's bounding box is 87.8 µm by 123.0 µm, or 10,802 µm², over the
10,000 µm² of the stretch row (`tia.area_um2`). The channels take about 40 %
of the height, because every net gets its own track in each channel it
reaches.

A whole `.ci/run` on a clean clone, limited to two cores with `taskset -c
0,1` and an empty HOME, took 11 min 55 s on 2026-12-22 at the commit that
named the runs of this document, against the 60-minute limit. It builds
every cell, runs the tests and both signoff configurations with all their
faults.

## Rows on the schematic and after extraction

The schematic figures come from `signoff sim signoff/tia.toml BENCH
--schematic` for the benches ac, noise, dc and wake, and the extracted ones
from `signoff run signoff/tia.toml` in `.ci/run` on a clean clone, both run
on 2026-12-22 on the layout and sizing committed with this document. The
same run ended in `SIGNOFF PASS` for `tia`. The table is written by
`python -m horizon_rx.views.rows signoff/tia.limits.toml` from the runs'
`spec/values.csv`.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 46 dBohm | schematic | 48.47 | 49.39 | 48.73 | 48.03 | 47.42 | 48.49 | 48.56 |
| transimpedance | at least 46 dBohm | extracted | 48.43 | 49.35 | 48.68 | 47.99 | 47.38 | 48.45 | 48.52 |
| bandwidth | at least 7 GHz | schematic | 9.718 | 9.054 | 8.557 | 10.89 | 10.34 | 9.666 | 9.831 |
| bandwidth | at least 7 GHz | extracted | 8.265 | 7.651 | 7.192 | 9.369 | 8.835 | 8.207 | 8.377 |
| noise | at most 2.5 uA | schematic | 1.573 | 1.38 | 1.619 | 1.608 | 1.884 | 1.568 | 1.571 |
| noise | at most 2.5 uA | extracted | 1.445 | 1.266 | 1.483 | 1.487 | 1.738 | 1.441 | 1.445 |
| power | at most 6 mW | schematic | 4.456 | 3.624 | 3.788 | 5.334 | 5.514 | 4.354 | 4.545 |
| power | at most 6 mW | extracted | 4.456 | 3.624 | 3.788 | 5.334 | 5.514 | 4.354 | 4.545 |
| wakeup | at most 20 ns | schematic | 11.33 | 14.55 | 14.36 | 8.897 | 8.916 | 11.2 | 11.55 |
| wakeup | at most 20 ns | extracted | 14.35 | 18.08 | 17.97 | 11.37 | 11.44 | 14.23 | 14.42 |
| pd_current | at most 5 uA | schematic | 0.03583 | 0.001126 | 0.09007 | 0.05554 | 1.862 | 0.02811 | 0.06797 |
| pd_current | at most 5 uA | extracted | 0.03567 | 0.001093 | 0.09 | 0.05508 | 1.861 | 0.02793 | 0.06777 |
| transimpedance_mc | at least 46 dBohm | schematic | 48.11 (worst of 30) |  |  |  |  |  |  |
| transimpedance_mc | at least 46 dBohm | extracted | 47.93 (worst of 30) |  |  |  |  |  |  |
| bandwidth_mc | at least 7 GHz | schematic | 9.514 (worst of 30) |  |  |  |  |  |  |
| bandwidth_mc | at least 7 GHz | extracted | 8.05 (worst of 30) |  |  |  |  |  |  |
| vout_dc_spread | at most 15 mV | schematic | 5.554 |  |  |  |  |  |  |
| vout_dc_spread | at most 15 mV | extracted | 6.068 |  |  |  |  |  |  |
| transimpedance_spread | at most 0.5 dBohm | schematic | 0.1845 |  |  |  |  |  |  |
| transimpedance_spread | at most 0.5 dBohm | extracted | 0.2624 |  |  |  |  |  |  |
| group_delay_ripple | at most 10 ps | schematic | 35.28 | 41.24 | 39.52 | 32.29 | 34.52 | 35.27 | 35.61 |
| group_delay_ripple | at most 10 ps | extracted | 36.35 | 42.78 | 40.64 | 33.54 | 34.22 | 36.34 | 36.74 |

Every binding row holds after extraction. The bandwidth at ss_hot has 2.7 %
to spare and the wake-up at ss_cold 1.9 ns. The wake-up is 3.5 ns slower
after extraction, because the bias nodes pb and nb and the M2 gate each
carry 30 fF to 100 fF of wiring that the boost must charge. The noise reads
lower after extraction only because it is integrated to each corner's own,
lower bandwidth.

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

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, which
it then builds with `make layouts` and judges on the netlist it extracts.
The figures are from the faults of the same run as the table above.

| Fault | Must fail | Result after extraction |
| --- | --- | --- |
| Rf halved (two units in parallel) | transimpedance | fails, 39.68 dBΩ at ff_hot |
| M2 in 2.25 µm fingers | bandwidth | fails, 6.33 GHz at ss_hot |
| reference enable switch at two 300 nm fingers | wake-up | fails, 22.90 ns at ss_hot |
| wake switch at two 300 nm fingers | wake-up | fails, 249.95 ns at ss_cold |
| every contact cut at Rf's `n1` end removed | LVS of `tia` | fails, 20 nets in the layout against 19 |
| the substrate ring around the input pair left out | ring continuity check | see below |

On the schematic, M2 at half width (7.24 GHz) and the narrow enable switch
(18.44 ns) passed their rows and stood as listed misses. After extraction
the margins they hid are gone and both fail.

## Rings around the input pair

An extraction cannot see a missing guard ring, so `make rings`
(`horizon_rx/checks/rings.py`) reads the built GDS, finds the gates of M1
and M2 inside the input inverter's placed outline, and finds the substrate
ring around both and the n-well ring around M2. A ring counts only where
its diffusion and its Metal1 each close into one loop around the devices,
with contacts along every side. On the built layout it prints:

```
substrate closed, box 23.600 41.480 32.840 55.560 um
nwell     closed, box 24.740 48.220 31.700 54.420 um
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
