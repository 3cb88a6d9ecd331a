# Extraction of the front-end by Magic and by KLayout-PEX

The front-end `tia` is signed off on the netlist that Magic extracts from
its layout, with capacitance only. This note compares it with a second
extraction by KLayout-PEX, which adds the resistance of the wiring, and
with signoff's benches run again on that second netlist.

## The two runs

The Magic netlist is the one of signoff's CI run of 2026-12-22
(`signoff run signoff/tia.toml`). The KLayout netlist is from KLayout-PEX
0.6.12 on Python 3.13, run on 2026-12-22 with its 2.5D engine in RC mode
(`make kpex`). Both were extracted from the same built layout.

KLayout-PEX brings its own technology description of SG13G2, with its own
copy of the kit's LVS deck, and the kit ships none. Two settings matter:

- The MIM capacitors stay kit devices (`--blackbox true`), as in the Magic
  netlist, so their corner models apply. Left as geometry, the engine
  replaces them by its own plate capacitance.
- KLayout-PEX names a net only from a label on it, and the built layout
  labels only its pins. `horizon_rx.measure.kpex_label` therefore labels a
  copy of the layout with every net of the routing record, so the netlist
  carries `n1`, `g2`, `n2` and the other schematic names.

The extraction takes 70 to 90 s on one core of the development machine.
`horizon_rx.measure.kpex netlist` then puts the ports in signoff's order
(`in out pd vdd vss`), renames the nodes that ngspice would misread and
marks the transistors as laid out, as Magic does.

## Capacitance of the nets that set the bandwidth

Totals hold every capacitor on the net, to ground and to other nets. Ground
is `vss`, which carries the substrate in both netlists. The estimate is
`make capacitance`'s hand estimate, each traced wire priced alone over the
substrate with the kit's Magic area and perimeter values.

| Net | Magic, fF | KLayout, fF | Change | Estimate, fF |
| --- | ---: | ---: | ---: | ---: |
| in, total | 11.63 | 11.10 | −4.6 % | 8.91 |
| n1, total | 11.23 | 8.53 | −24.0 % | 6.86 |
| g2, total | 31.56 | 27.35 | −13.4 % | 18.09 |
| n2, total | 7.86 | 6.16 | −21.7 % | 5.27 |
| out, total | 20.11 | 15.36 | −23.6 % | 14.00 |
| in to vss | 6.63 | 5.91 | −10.9 % | |
| n1 to vss | 5.90 | 4.13 | −30.0 % | |
| g2 to vss | 18.74 | 16.94 | −9.6 % | |
| n2 to vss | 2.93 | 2.51 | −14.6 % | |
| out to vss | 11.20 | 8.37 | −25.3 % | |
| in to n1 | 0.683 | 0.734 | +7.5 % | |
| in to g2 | 3.866 | 4.027 | +4.2 % | |
| n1 to g2 | 0.450 | 0.522 | +15.8 % | |
| n1 to n2 | 0.446 | 0.530 | +18.7 % | |
| n2 to out | 0.370 | 0.456 | +23.1 % | |

The other pairs among these five nets are below 0.01 fF in both. Magic's
netlist has no wiring resistors. In the KLayout netlist the wiring of Rf
adds 36.1 Ω on the side of `in` and 16.2 Ω on the side of `n1`, 52.3 Ω in
series with the resistor body, counted from each end of Rf to the other
device terminals of its net.

## Which capacitance is right

On `n1`, `n2` and `out` the two disagree by more than 15 %, KLayout lower.
The hand estimate cannot settle this. It prices each wire as if alone over
the substrate, so it should lie between a net's capacitance to ground, which
neighbours shield, and its total, which adds the coupling to them. Both
extractions bracket it on all three nets. For `n1`, for example, 6.86 fF
lies between 5.90 and 11.23 fF for Magic and between 4.13 and 8.53 fF for
KLayout. The wiring of `n1` is 5.6 µm² of Metal1 with 70 µm of edge and
7.9 µm² of Metal2 with 79 µm of edge, plus 1.4 µm² of gate poly off the
active area. At the kit's 35.0 aF/µm² and 39.6 aF/µm for Metal1 and
18.2 aF/µm² and 34.8 aF/µm for Metal2 this gives 3.0 and 2.9 fF.

The difference in capacitance matters little to the bandwidth. With the
KLayout netlist extracted with capacitance only (mode CC), the ac bench at
tt gives 48.44 dBΩ and 8.45 GHz against signoff's 48.43 dBΩ and 8.26 GHz.
The lower capacitance is worth 2.3 % of bandwidth.

## The rows on both netlists

Signoff's figure comes from the Magic netlist. The KLayout figure is from
the same deck with the KLayout netlist as its cells (`make kpex-rerun`).

| Row | Corner | Magic | KLayout | Change |
| --- | --- | ---: | ---: | ---: |
| transimpedance, dBΩ | tt | 48.43 | 46.78 | −1.65 dB |
| | ss_cold | 49.35 | 47.83 | −1.51 dB |
| | ff_hot | 47.38 | 45.61 | −1.77 dB |
| bandwidth, GHz | tt | 8.26 | 6.06 | −26.6 % |
| | ss_cold | 7.65 | 5.75 | −24.9 % |
| | ff_hot | 8.83 | 6.38 | −27.8 % |
| group delay ripple, ps | tt | 36.4 | 46.7 | +28.5 % |
| | ss_cold | 42.8 | 52.0 | +21.6 % |
| | ff_hot | 34.2 | 41.9 | +22.5 % |
| noise, µA | tt | 1.445 | 1.456 | +0.8 % |
| | ss_cold | 1.266 | 1.267 | +0.1 % |
| | ff_hot | 1.738 | 1.756 | +1.1 % |
| power, mW | tt | 4.456 | 3.711 | −16.7 % |
| | ss_cold | 3.624 | 3.075 | −15.1 % |
| | ff_hot | 5.514 | 4.474 | −18.9 % |
| current powered down, µA | tt | 0.0357 | 0.0357 | 0.0 % |
| | ss_cold | 0.00109 | 0.00109 | 0.0 % |
| | ff_hot | 1.861 | 1.861 | 0.0 % |
| wake-up, ns | tt | 14.35 | 13.10 | −8.7 % |
| | ss_cold | 18.08 | 16.62 | −8.1 % |
| | ff_hot | 11.44 | 10.42 | −8.9 % |

The wake-up figures come from `python -m horizon_rx.measure.kpex rerun
... --benches wake --corners tt ss_cold ff_hot`, run once on 2026-12-22. On
the KLayout netlist, with about 4400 resistors, each corner of the wake
bench took about 12 minutes, so CI runs only ac, noise and dc at tt on it
(`make kpex-rerun-tt`, about 2 minutes).

With resistance, the front-end misses the bandwidth row (7 GHz) at every
corner and the transimpedance row (46 dBΩ) at ff_hot. The supply power falls
by about 17 % at once, so the resistors change the bias, and not only the
signal path. The next section shows that signoff's own extraction agrees
once it extracts resistance, and finds most of the loss in the supply exits
and in the wires of `in` and `out`. Whether the engine also counts the
resistance of the polysilicon resistors' heads twice (the kit's resistor
model holds a contact term) was not checked.

## Magic with resistance, and where the resistance costs

Signoff's own extraction gives the same picture once it extracts resistance,
as runs on 2026-12-22 show. With `parasitics = "rc"` in a copy of `signoff/tia.toml`, `signoff sim
... dc --corner tt --samples 0` gives 3.68 mW at tt (KLayout 3.71 mW,
capacitance only 4.46 mW), and the ac bench at ss_hot gives 5.44 GHz and
47.15 dBΩ. Two extractors agreeing makes the loss a property of the layout,
not of one tool.

An operating point of the KLayout netlist at tt, run on 2026-12-22, shows where the current goes.
The supply reaches the PMOS sources at 1.144 V, 56 mV under the pin, and
ground rises by up to 18 mV at the NMOS sources. Every supply pin of an
instance leaves on one 200 nm Metal2 wire with a single cut, so the input
pair's and the follower's currents cross a few tens of ohms.

Shorting the wiring resistance of one net at a time in the KLayout netlist
(resistors whose two ends lie on that net) gives each net's share at ss_hot,
where the bandwidth is 5.49 GHz with all resistance and 7.36 GHz with none.
These runs used the ac deck of signoff's CI run at ss_hot, on 2026-12-22.

| Net shorted | Bandwidth at ss_hot | Gain |
| --- | --- | --- |
| `vdd` | 5.84 GHz | 0.36 GHz |
| `in` | 5.77 GHz | 0.29 GHz |
| `out` | 5.72 GHz | 0.24 GHz |
| `vss` | 5.64 GHz | 0.16 GHz |
| `n1` | 5.64 GHz | 0.15 GHz |
| `n2` | 5.59 GHz | 0.10 GHz |
| `s3` | 5.56 GHz | 0.07 GHz |
| M2 gate (g2), `pb`, `nb` | 5.47 GHz to 5.51 GHz | under 0.03 GHz |

One attempt was made. Four exits for every supply pin instead of one, in
parallel, raised the power at tt under Magic's RC extraction from 3.68 mW to
3.93 mW and the bandwidth at ss_hot from 5.44 GHz to 5.65 GHz, while the
capacitance-only bandwidth at ss_hot fell from 7.19 GHz to 7.14 GHz. It
closed too little of the loss to be kept in this release. The supply needs
wider rails into the rings and multi-cut exits, and `in`, `n1` and `out`
need wider wires with more cuts, each weighed against the capacitance it
adds. Until then the front-end meets its rows on signoff's extraction,
which has capacitance only, and misses the bandwidth with resistance.

## Running it

| Target | What it does | Time |
| --- | --- | --- |
| `make kpex` | creates `.venv-pex`, labels the layout and extracts `build/kpex/tia.spice` | about 90 s, plus the first install |
| `make kpex-compare` | the capacitance table and Rf's wiring | about 1 s |
| `make kpex-rerun-tt` | ac, noise and dc at tt, run by `make` and `make test` after signoff | about 2 minutes, mostly noise |
| `make kpex-rerun` | the four benches at tt, ss_cold and ff_hot | as above, three corners at a time |

`SIGNOFF_RUN` names signoff's run folder of the front-end, by default
`build/signoff/tia`.
