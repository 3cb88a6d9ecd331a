# Supply and source wiring of the front-end

The interconnect rules of the plan bound the wiring between the supply pins
and the device sources in two ways: at most 5 mV of IR drop from the pins to
any source at tt, and gm·R at most 0.02 for the wiring from M1's and M2's
sources to their pins, for each of M3's two AC loops, and from the sink's
sources to `vss`. M3's signal current leaves its sources on `s3` and returns
to the `vss` pin through Rs or through Cs, so each loop is the path on `s3`
to the resistor's or capacitor's upper end plus the path on `vss` from its
lower end to the pin. Two measurements read them from signoff's extraction
with resistance.

## Path resistance

`make source-wiring` (`horizon_rx.measure.source_wiring`) reads the netlist
that signoff extracts and reports the effective resistance of each path
below. Devices are found by their model, gate net and the nets at their two
ends, so a layout may number and orient its fingers as it likes. All
fingers of a device are joined into one node, and the path is solved over
every wiring resistor of its net, the mega-ohm paths through the substrate
and the wells included. With `--branches PATH` it lists the resistors of
the reduced network that carry most of the path's current, each with its
share of the path's resistance, so that a hand estimate from sheet
resistance, squares and cuts can be set beside it.

| Path | Net | From | To |
| --- | --- | --- | --- |
| `vss-m1` | `vss` | the pin | M1's sources |
| `vdd-m2` | `vdd` | the pin | M2's sources |
| `vss-sink` | `vss` | the pin | the sink's sources |
| `m3-rs` | `s3` | M3's sources | Rs's `s3` end |
| `m3-cs` | `s3` | M3's sources | Cs's top plate |
| `vdd-rl` | `vdd` | the pin | RL's `vdd` end |
| `vss-rs` | `vss` | the pin | Rs's `vss` end |
| `vss-cs` | `vss` | the pin | Cs's lower plate |
| `vdd-m4` | `vdd` | the pin | M4's drain |

The two nets of a loop meet only through Rs or Cs, so a loop's resistance is
the sum of its two paths, and the command prints both sums.

| Loop | Paths |
| --- | --- |
| `m3-rs-vss` | `m3-rs` and `vss-rs` |
| `m3-cs-vss` | `m3-cs` and `vss-cs` |

It fails on a netlist it cannot read, a line it does not parse, a value
that is no number, a device or pin it cannot find, and two ends that no
resistor connects. A test holds it to hand calculations on a small netlist
of known resistors, among them two joined fingers, a bridge of five
resistors and a substrate path beside a wire.

## IR drop and gm·R

`make ir-drop` (`horizon_rx.measure.ir_drop`) copies the tt folder of
signoff's dc bench, replaces the deck's analyses by one operating point and
prints the voltage of every supply terminal inside the extracted
subcircuit, with the gm and drain current of every finger of M1, M2, M3
and the sink. The drop is v(vdd) minus the terminal on `vdd`, and the
terminal minus v(vss) on `vss`. Every MOS source on a supply net is held
to 5 mV, as the plan binds the drop at the sources. RL's and Rs's supply
ends and M4's drain are printed beside them and bound nothing. gm is
summed over a device's fingers and multiplied by the path resistance of its
source wiring from the same netlist, or for M3 by each loop's sum.
`make source-wiring` runs `make ir-drop` first, so it holds the loops too. The command exits non-zero when a limit
is missed or a figure cannot be read.

Two tests compare it with the circuit. On a small front-end whose wiring is
known, each drop equals the resistance times the currents that flow through
it within 0.01 %, including the sink's source, which also carries M3's
current back from Rs. A step of 1 mV either side of the gates of M1 and M2
moves their drain currents by gm/(1 + gm·R) within 1 %.

## Figures of the first layout

The figures on the layout with the supply mesh, where every path and drop
meets its limit, are in the layout document, section Supply and source
paths. Those below are kept to show what the mesh changed.

The netlist is from `signoff run signoff/tia.toml --only pex` and the
operating point from the tt folder of `signoff sim signoff/tia.toml dc
--corner tt`, both run on 2026-12-23 on the committed layout, before the
supply mesh.

| Path | Resistance | gm at tt | gm·R |
| --- | ---: | ---: | ---: |
| `vss-m1` | 4.595 Ω | 11.34 mS | 0.052 |
| `vdd-m2` | 35.154 Ω | 6.29 mS | 0.221 |
| `vss-sink` | 4.561 Ω | 7.08 mS | 0.032 |
| `m3-rs` | 56.874 Ω | 6.11 mS | 0.348 |
| `m3-cs` | 65.850 Ω | 6.11 mS | 0.403 |
| `vdd-rl` | 28.907 Ω | | |
| `vss-rs` | 26.298 Ω | | |
| `vdd-m4` | 32.149 Ω | | |

| Terminals | Count | Worst drop |
| --- | ---: | ---: |
| M1's sources | 8 | 11.11 mV |
| M2's sources | 6 | 55.22 mV |
| the sink's sources | 44 | 11.18 mV |
| M4's drain | 8 | 30.77 mV |
| RL's `vdd` end | 1 | 23.42 mV |
| Rs's `vss` end | 1 | 17.84 mV |
| other MOS on `vdd` | 49 | 54.46 mV |
| other MOS on `vss` | 75 | 10.73 mV |

Every drop and every gm·R misses its limit, so `make ir-drop` fails on this
layout. The gm figures come from the operating point of the extracted
netlist, where the inverter carries 1.451 mA against 1.79 mA on the
schematic.

The inverter's drain current times its path resistance gives 6.67 mV at
M1's sources and 51.02 mV at M2's, against current-weighted drops of
10.84 mV and 54.89 mV. The weighted drop is at least R·I when a device's
current flows alone, as joining the fingers can only lower the resistance.
It is higher on `vss` because the sink's 0.8 mA and M3's current through
Rs return through the same rail as M1's. On `vdd`, RL and M4 mostly draw
through other branches of the network.

Almost all of `m3-rs` sits in two resistors of the reduced network
(36.2 Ω and 20.0 Ω). The routed `s3` wire runs on 0.2 µm Metal2 and Metal3
with single Via1 and Via2 cuts, which at 88 mΩ/sq and 9 Ω a cut gives
about 18 Ω of metal and 36 Ω of cuts, 54 Ω in all.
