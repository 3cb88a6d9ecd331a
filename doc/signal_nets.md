# Signal nets of the front-end

The signal runs from the `in` pin through the inverter M1 and M2 to `n1`, through the post-amplifier M3 to `n2` and through the follower M4 to `out`. M2's gate `g2` takes the input through the MIM bank Cc, and M3's source `s3` returns its current through Rs and Cs. Each of these nets is held to a resistance allowance and a capacitance allowance, so that the wiring of the signal path stays inside the bandwidth budget of the plan (Receiver front-end and layout primitives on SG13G2, section Interconnect, rows signal nets and budget).

`make signal-nets` (`horizon_rx.measure.signal_nets`) reads the netlist that signoff extracts with R and C and prints every figure against its allowance as met or missed. M3's loops on `s3` are held by `make source-wiring`, so only the capacitance of `s3` is held here.

## Kept paths

A net's resistance is taken between the terminals that the signal must reach, not between every pair of its nodes. Devices are found by their model, gate net and end nets, as the source-wiring measurement finds them, and all fingers of a device are joined into one node. The path's effective resistance is then solved over every wiring resistor of the net.

| Path | Net | From | To | Why it is kept |
| --- | --- | --- | --- | --- |
| `in-pin-m1` | `in` | the pin | M1's gates | the photodiode's current enters at the pin and the inverter takes the input voltage at its gates |
| `in-m1-rf` | `in` | M1's gates | Rf's `in` end | this wire adds to Rf, which sets the transimpedance |
| `in-m1-cc` | `in` | M1's gates | Cc's `in` plate | M2's share of the input passes here, in series with Cc |
| `n1-inv-m3` | `n1` | the inverter's drains (M1 and M2) | M3's gates | the inverter drives the post-amplifier |
| `n1-inv-rf` | `n1` | the inverter's drains | Rf's `n1` end | the other end of the feedback |
| `g2-cc-m2` | `g2` | Cc's lower plate | M2's gates | the coupled input reaches M2, and the bias resistor's end carries no signal |
| `n2-m3-m4` | `n2` | M3's drains | M4's gates | the post-amplifier drives the follower |
| `n2-m3-rl` | `n2` | M3's drains | RL's `n2` end | the load that sets M3's gain |
| `out-m4-pin` | `out` | M4's sources | the pin | the output drives its 50 fF load |

The sink's drains are no kept end of `out`. They carry only the follower's bias current, and wiring in front of them isolates their drain capacitance from the output, so it helps the bandwidth. A net's resistance figure is its worst path. Its capacitance figure is the sum of every extracted capacitor with one end on the net and the other on another net, and the part of it to `vss` is printed beside it. A capacitor with both ends on one net holds no charge and counts nowhere.

## Allowances

| Net | Resistance | Capacitance |
| --- | --- | --- |
| `in` | 4 Ω | 4.5 fF |
| `n1` | 2 Ω | 7.1 fF |
| `g2` | 10 Ω | 12.9 fF |
| `n2` | 4 Ω | 4.3 fF |
| `out` | 4 Ω | 12.4 fF |
| `s3` | held by `make source-wiring` | 14.1 fF |

The resistance allowances are the plan's. The capacitance allowances come from the sensitivity study below, which `make net-sensitivity` (`horizon_rx.measure.net_sensitivity`) runs outside CI. It copies signoff's ac deck at ss_hot and runs it again with one net's wiring scaled at a time. Every figure in this section is from that study on run S's folder (run S is `signoff run signoff/tia.toml` of 2026-12-23 at commit 605a82b), made on 2026-12-23.

### Capacitance

The plan asks for about 7.9 GHz at ss_hot with capacitance alone. The schematic gives 8.67 GHz and the devices as drawn cost 0.22 GHz, which leaves 8.45 GHz, so all wiring capacitance may cost 8.45 − 7.9 = 0.55 GHz, or 6.5 %.

Each net's capacitors were scaled to 0.8 and 1.2 times, and the difference in bandwidth over 0.4 times the net's capacitance gives its sensitivity in GHz per fF. We took the sensitivity with every wiring resistor shorted (scaled to 0.001 times), because the budget is set on the capacitance-only bandwidth. That netlist gives 6.829 GHz, and 8.566 GHz without any wiring capacitor, close to the 8.45 GHz above. The slopes on the netlist with R and C are given beside them, and they agree with run S's removal study (for example `g2`'s 0.41 GHz for 40.0 fF is 0.0103 GHz per fF).

| Net | Wiring C today | GHz per fF, R shorted | GHz per fF, R and C | Cost today | Share of 0.55 GHz | Allowance |
| --- | --- | --- | --- | --- | --- | --- |
| `g2` | 40.0 fF | 0.0093 | 0.0094 | 0.372 GHz | 0.121 GHz | 12.9 fF |
| `out` | 38.5 fF | 0.0114 | 0.0094 | 0.439 GHz | 0.142 GHz | 12.4 fF |
| `n2` | 13.4 fF | 0.0278 | 0.0228 | 0.373 GHz | 0.121 GHz | 4.3 fF |
| `in` | 14.0 fF | 0.0097 | 0.0098 | 0.136 GHz | 0.044 GHz | 4.5 fF |
| `s3` | 43.8 fF | 0.0043 | 0.0033 | 0.188 GHz | 0.060 GHz | 14.1 fF |
| `n1` | 21.9 fF | 0.0088 | 0.0076 | 0.193 GHz | 0.062 GHz | 7.1 fF |

A net's cost today is its sensitivity times its wiring capacitance, 1.70 GHz for the six nets. Every net keeps the same fraction of its cost, 0.55 / 1.70 = 0.32, so its allowance is 0.32 times its capacitance today (for `n2`, 0.32 × 13.42 fF = 4.34 fF), rounded down. This holds the nets to the removal study's ranking. A split in proportion to the sensitivities alone would give every net the same 7.7 fF, which `g2` and `s3` cannot reach, because Cc's lower plate and Cs's upper plates and Rs's ends are part of them (see the floors below).

The split is linear, so we ran every net at its allowance at once to see the sum in one simulation. With the resistors shorted, the bandwidth is 7.933 GHz against 8.566 GHz without wiring capacitance. That is 0.63 GHz, or 7.4 %, rather than the 0.55 GHz that the slopes predict, because each fF costs more once the others are gone. It lands on the budget's 7.9 GHz only because the study's reference is 8.566 GHz rather than 8.45 GHz.

### Resistance

Each net's resistors were shorted and doubled, and the change in bandwidth over the change in the net's worst path gives GHz per ohm. The table gives the greater of the two slopes. Run S gives 6.096 GHz. Shorting `in` gives 6.501 GHz and shorting `n1` 6.227 GHz, as run S's own study found.

| Net | Worst path today | Shorted | Doubled | GHz per ohm | Allowance | Loss at the allowance |
| --- | --- | --- | --- | --- | --- | --- |
| `in` | 42.9 Ω | 6.501 GHz | 5.721 GHz | 0.0094 | 4 Ω | 0.038 GHz |
| `n1` | 17.9 Ω | 6.227 GHz | 5.966 GHz | 0.0073 | 2 Ω | 0.015 GHz |
| `g2` | 99.0 Ω | 6.081 GHz | 6.084 GHz | under 0.0002 | 10 Ω | under 0.002 GHz |
| `n2` | 26.3 Ω | 6.121 GHz | 6.069 GHz | 0.0010 | 4 Ω | 0.004 GHz |
| `out` | 12.1 Ω | 6.130 GHz | 6.060 GHz | 0.0029 | 4 Ω | 0.012 GHz |

By these slopes the plan's figures cost 0.069 GHz. On the netlist with every net's capacitance at its allowance, where the slopes are steeper, one run with the signal nets' resistors shorted gives 7.790 GHz and one with each net's worst path scaled to its allowance gives 7.701 GHz, so the signal nets at their allowances cost 0.089 GHz. The rest of today's wiring resistance (supplies, M3's loops, the bias nets and the inside of the primitives) costs 7.933 − 7.790 = 0.143 GHz. Together that is 0.232 GHz, or 2.9 % of 7.933 GHz, so the plan's ohm figures do not quite add up to its 0.2 GHz. The signal nets use less than half of the budget, and the rest of the wiring must come down by about 0.03 GHz, or `in`'s allowance must be tightened.

The plan's figures are not in proportion to the slopes. `in` holds more than half of the nets' loss, while `g2`'s 99 Ω in series with Cc costs nothing measurable and `n2`'s 4 Ω costs 0.004 GHz.

## Figures of run S

`make signal-nets` on run S's netlist misses every allowance.

| Net | Path or figure | Run S | Allowance |
| --- | --- | --- | --- |
| `in` | `in-pin-m1` | 42.93 Ω | 4 Ω |
| `in` | `in-m1-rf` | 37.38 Ω | 4 Ω |
| `in` | `in-m1-cc` | 42.91 Ω | 4 Ω |
| `n1` | `n1-inv-m3` | 17.92 Ω | 2 Ω |
| `n1` | `n1-inv-rf` | 17.69 Ω | 2 Ω |
| `g2` | `g2-cc-m2` | 99.05 Ω | 10 Ω |
| `n2` | `n2-m3-m4` | 26.29 Ω | 4 Ω |
| `n2` | `n2-m3-rl` | 6.43 Ω | 4 Ω |
| `out` | `out-m4-pin` | 12.12 Ω | 4 Ω |
| `g2` | wiring capacitance (to `vss`) | 39.97 fF (22.89 fF) | 12.9 fF |
| `out` | wiring capacitance (to `vss`) | 38.52 fF (19.71 fF) | 12.4 fF |
| `n2` | wiring capacitance (to `vss`) | 13.42 fF (3.33 fF) | 4.3 fF |
| `in` | wiring capacitance (to `vss`) | 13.97 fF (6.08 fF) | 4.5 fF |
| `s3` | wiring capacitance (to `vss`) | 43.77 fF (32.10 fF) | 14.1 fF |
| `n1` | wiring capacitance (to `vss`) | 21.92 fF (11.25 fF) | 7.1 fF |

Some of these allowances have a floor in the parts themselves. Cc's lower plate is a Metal5 sheet of about 430 µm², which the kit's coefficients put at about 5.4 fF to the substrate before any wire, and `s3` carries the upper plates of Cs and the ends of Rs. When the redrawn floorplan shows such a floor, the split is made again over the nets that can still move.

## Open items and failures

Every missed allowance must have its own row in the list of open items, keyed `plan:check:signal_net_allowances:NET:resistance` or `:NET:capacitance`, whose reason gives a figure in ohm or fF. The command exits with 1 when a miss has no row, when a row gives no figure, and when a row stands under which nothing misses, so the list follows the layout in both directions. It exits with 2 when it cannot measure: a missing or unreadable netlist or list, a line it does not parse, a value that is no number, a device, pin or terminal it cannot find, two ends that no resistor connects, or a net without any wiring capacitor.

The tests hold every path of a small netlist to a hand calculation (two fingers in parallel, a bridge of five resistors), every net's capacitance to a hand sum, and each kind of allowance to a case just under and just over it. They also swap which of two paths is the worst, and fail a garbled value, a missing terminal, device and pin, and a list of open items that is missing a row or holds one too many.
