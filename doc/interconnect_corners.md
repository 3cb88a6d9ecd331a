# Interconnect corners of the front-end

Signoff extracts the front-end's wiring with Magic at the kit's typical
interconnect values at every corner. The kit's Magic rules also hold high and
low variants, and the metal's resistance rises with temperature, which no
extraction applies. No single netlist is right at every corner, so the project
runs its own check beside signoff. It extracts the layout with its own flow at
the typical variant and at the variant of each case, runs signoff's decks of
that corner on both netlists, and reports signoff's figure plus the difference
between the two runs.

The figures below come from the layout of commit 7d6a757, before the supply
mesh, on 2026-12-23. Signoff's figures and run folders come from
`signoff sim signoff/tia.toml ac noise dc --corner tt,ss_hot,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/tia`,
and the corner figures from `make interconnect`, both on that day.

## The own extraction

The flow runs Magic twice on `build/gds/tia.gds` in the extraction style of the
variant, with the commands that signoff uses. A run with capacitance and no
resistance gives the capacitors. A run with resistance (`port makeall`,
`extresist` with threshold 0, tolerance 1e-6 and simplify off) gives the
resistor network, whose own capacitors are not used, because that run books
every coupling capacitor to ground a second time. Each net's capacitors are
spread over the four nodes of its network with the most capacitance to
substrate, in proportion to that capacitance, on both sides of a coupling
capacitor. Capacitance to `vss` stays on the `vss` pin node.

The network is then reduced by star-mesh elimination. A node goes while its
elimination adds no resistor to the network, and the nodes left (489 on this
layout) carry no capacitance, so keeping them changes no value. Eliminating every
node but the device terminals, the pins and the capacitor nodes gives 38,366
resistors in place of 2,818 and the same figures to the fourth digit (5.461 GHz
at ss_hot, 3.674 mW at tt), while one ac run at ss_hot takes 184 s in place
of 7 s. These figures come from one-off runs of signoff's ac and dc decks on
both netlists, with the project's ngspice runner, on 2026-12-23.

The device lines take the form of signoff's netlist. Transistors get
`pre_layout=0`, `rppd` gets `postsim=1` because the extracted wiring holds its
contacts, and `cap_cmim` stays as Magic writes it. Inner nodes keep Magic's net
names with the piece after two underscores, such as `a_5356_8476__t14`, where
signoff writes the schematic's net name in front. The decks probe only the pins,
so no figure depends on it. A group of nodes with no DC path to a pin gets
1e15 Ω to `vss`, as in signoff's netlist.

| Netlist | Resistors | Capacitors | Devices |
| --- | --- | --- | --- |
| signoff's, typical | 4,485 | 745 | 226 |
| own, every variant | 2,818 | 2,163 | 226 |

## Wiring at the variants and at temperature

The sheet and cut resistances below are the kit's Magic rules, and the process
specification gives the same values as minimum, target and maximum. Its table of
resistances and temperature coefficients (SG13G2 Process Specification,
Resistances, Line Width Deltas, Temperature Coefficients) gives a linear
coefficient for each metal. Its table of contact and via resistances gives none,
and neither do the kit's ITF file and Magic rules.

| Layer | Low | Typical | High | Coefficient |
| --- | --- | --- | --- | --- |
| Metal1 | 85 mΩ/sq | 110 mΩ/sq | 135 mΩ/sq | 3400 ppm/K |
| Metal2 to Metal5 | 73 mΩ/sq | 88 mΩ/sq | 103 mΩ/sq | 3500 ppm/K |
| TopMetal1 | 15 mΩ/sq | 18 mΩ/sq | 21 mΩ/sq | 3700 ppm/K |
| contact to diffusion | 8 Ω | 17 Ω | 22 Ω | 3400 ppm/K, taken from Metal1 |
| contact to poly | 8 Ω | 15 Ω | 20 Ω | 3400 ppm/K, taken from Metal1 |
| Via1 to Via4 | 5 Ω | 9 Ω | 20 Ω | 3500 ppm/K, taken from the metal above |
| TopVia1 | 1 Ω | 2.2 Ω | 4 Ω | 3700 ppm/K, taken from TopMetal1 |

We give each cut the coefficient of the metal above it, the larger of the two it
joins. A cut held at its 27 °C value would make a hot corner look better than its
wires allow, and the cuts are metal as well. The effect of this choice is measured
below. The factor is 1 + TC × (T − 27 °C), since only the linear term is given,
so the wiring at 85 °C is 1.197 to 1.215 times its 27 °C value.

The flow writes the scaled values into a copy of the kit's Magic setup, a
hundred times larger, and divides the extracted resistances back. Magic keeps
resistances in whole milliohms and rounds parts of its network to them, so the
larger values keep the scaled ones exact. Compared resistor by resistor on
2026-12-23, the copy at 27 °C and the typical variant gave the kit's network with
no resistor more than 0.11 Ω apart and the sum of all 0.004 % apart, which is
Magic's rounding.

| Case | Corner | Variant | Wiring |
| --- | --- | --- | --- |
| high | `ss_hot` | hrhc | 85 °C |
| high | `ss_cold` | hrhc | 85 °C |
| low | `ff_hot` | lrlc | 85 °C |

At `ss_cold` the die is at 0 °C, where the metal is about 9 % under its 27 °C
value, so the 85 °C wiring there is a bound. The low variant's values hold at
27 °C, the temperature of the specification's measurements, while `ff_hot`'s die
is at 85 °C. We scale it to 85 °C, because wiring at 27 °C would pair the fast
devices with wires colder than the die. The unscaled run is given below.

## Against a hand calculation

A test draws a 10 µm long, 0.2 µm wide Metal3 wire and one more via cut and pad
onto the drain pin of the `nmos_w300_nf2_l130` primitive, extracts both drawings
with the flow, and compares the added resistance between the drain and the pin
with 50 squares of Metal3 and one Via3 cut from the table above. The test holds
them within 0.5 %. They agreed to the third decimal on 2026-12-23.

| Variant and wiring | Hand calculation | Flow |
| --- | --- | --- |
| typical, 27 °C | 50 × 0.088 Ω + 9 Ω = 13.40 Ω | 13.40 Ω |
| hrhc, 85 °C | (50 × 0.103 Ω + 20 Ω) × 1.203 = 30.26 Ω | 30.26 Ω |
| hrhc, 85 °C, cuts fixed | 50 × 0.103 Ω × 1.203 + 20 Ω = 26.20 Ω | 26.20 Ω |
| lrlc, 27 °C | 50 × 0.073 Ω + 5 Ω = 8.65 Ω | 8.65 Ω |
| lrlc, 85 °C | (50 × 0.073 Ω + 5 Ω) × 1.203 = 10.41 Ω | 10.41 Ω |

## The typical variant against signoff's netlist

The tables of this section and the next are from the first layout, before
the supply mesh. The layout document, section Interconnect corners, gives
the figures of the layout with the mesh.

The own flow at the typical variant reproduces signoff's figures. A test holds
the bandwidth at `ss_hot` and the power at `tt` within 2 %. The power at `tt`
comes from the one-off run above, the others from `make interconnect`.

| Row | Corner | Signoff | Own flow | Difference |
| --- | --- | --- | --- | --- |
| transimpedance | `ss_hot` | 47.150 dBΩ | 47.150 dBΩ | under 0.01 dB |
| bandwidth | `ss_hot` | 5.443 GHz | 5.461 GHz | +0.34 % |
| bandwidth | `ss_cold` | 5.705 GHz | 5.722 GHz | +0.30 % |
| bandwidth | `ff_hot` | 6.362 GHz | 6.389 GHz | +0.43 % |
| noise | `ss_hot` | 1.463 µA | 1.467 µA | +0.31 % |
| noise | `ff_hot` | 1.722 µA | 1.727 µA | +0.33 % |
| power | `tt` | 3.675 mW | 3.674 mW | −0.04 % |
| power | `ff_hot` | 4.450 mW | 4.449 mW | −0.04 % |

## Figures at the interconnect corners

Each estimate is signoff's figure plus the own flow's change from the typical
variant at 27 °C to the case's variant.

| Row | Limit | `ss_hot`, hrhc | `ss_cold`, hrhc | `ff_hot`, lrlc |
| --- | --- | --- | --- | --- |
| transimpedance | at least 46 dBΩ | 46.54 (−0.61) | 47.12 (−0.63) | 45.74 (+0.15), missed |
| bandwidth | at least 7 GHz | 4.08 (−1.36), missed | 4.23 (−1.47), missed | 6.97 (+0.60), missed |
| noise | at most 2.5 µA | 1.42 (−0.04) | 1.22 (−0.03) | 1.76 (+0.04) |
| power | at most 6 mW | 2.77 (−0.42) | 2.64 (−0.40) | 4.62 (+0.17) |

On this layout the high variant costs a quarter of the bandwidth at both slow
corners, on top of the miss that signoff already shows, and it lowers the power
by about 13 % through the supply wiring. The transimpedance at `ff_hot` and the
bandwidth everywhere miss already at the typical variant. The noise falls at the
high variant because the deck integrates it to each run's own bandwidth.

Three more runs of `python -m horizon_rx.measure.interconnect` on 2026-12-23
show how the choices above move the figures.

| Run | Case | Transimpedance | Bandwidth | Noise | Power |
| --- | --- | --- | --- | --- | --- |
| cuts held at 27 °C (`--cuts fixed`) | `ss_hot`, hrhc 85 °C | 46.58 dBΩ | 4.35 GHz | 1.44 µA | 2.85 mW |
| cuts held at 27 °C (`--cuts fixed`) | `ss_cold`, hrhc 85 °C | 47.16 dBΩ | 4.52 GHz | 1.23 µA | 2.72 mW |
| low variant unscaled (`--case ff_hot:lrlc:27`) | `ff_hot`, lrlc 27 °C | 45.92 dBΩ | 7.23 GHz | 1.76 µA | 4.74 mW |
| mixed variant (`--case ss_hot:hrlc:85`) | `ss_hot`, hrlc 85 °C | 46.55 dBΩ | 4.20 GHz | 1.44 µA | 2.77 mW |
| mixed variant (`--case ff_hot:lrhc:85`) | `ff_hot`, lrhc 85 °C | 45.72 dBΩ | 6.78 GHz | 1.74 µA | 4.62 mW |

Scaling the cuts costs a further 0.27 GHz at `ss_hot`. The unscaled low variant
draws 0.13 mW more at `ff_hot`, still far under the limit. The mixed variants are
not worse than hrhc for the bandwidth or lrlc for the noise, and lrhc at
`ff_hot` gives 0.02 dB less transimpedance than lrlc.

## Running it

`make interconnect` reads signoff's run in `SIGNOFF_RUN` (by default
`build/signoff/tia`) and the built layout, and writes its extractions and runs
under `build/interconnect`. It prints every row as met or missed, the worst of
each row and the list of misses, and exits non-zero only when it cannot measure:
a missing layout, deck or figure of signoff's, a failed Magic or ngspice run, or
a figure that a deck did not print. `make test` runs it after signoff, with the
reproduction test.

| Step | Time on 2026-12-23 |
| --- | --- |
| one extraction, both Magic runs | 1.6 s to 2.3 s |
| its reduction | 1.2 s to 1.5 s |
| 18 ngspice runs (ac, noise and dc, both netlists, three cases) | 4.2 to 4.3 core-minutes |
| `make interconnect` on two workers, twice | 141 s and 147 s |
| the reproduction test, one extraction and two runs | about 15 s |
| the hand-calculation test, ten extractions of one transistor | about 7 s |

`make test` grows by about two and a half minutes on two cores. The two-core
time of a whole CI run with this check was not measured.

## Not covered

The check runs the ac, noise and dc decks only. The wake-up, eye and mismatch
benches were not run at any variant, nor were `tt`, `sf`, `fs` and `ff_cold`.
The wiring at 0 °C, which would belong to `ss_cold` and `ff_cold`, was not run.
No whole `signoff run` of the layout was made for these figures, and they will
change with the supply mesh.
