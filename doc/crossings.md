# Crossings of supply, temperature and passives

The specification closes its corners only once the crossings of the supply
range (1.14 V to 1.26 V), the temperature range (0 °C to 85 °C) and the
passive corners against the MOS corners have been run. Each crossing below
ran once on 2026-12-22 on the extracted netlists of the committed layout,
through `signoff sim signoff/tia_crossings.toml BENCH --corner NAME
--samples 0` for the front-end and `signoff sim
signoff/primitives_crossings.toml BENCH --corner NAME --samples 0` for the
primitives' benches. Both configurations include the signed-off ones and
add only these corners.

| Crossing | MOS | Resistors, capacitors | Temperature | Supply |
| --- | --- | --- | --- | --- |
| `ss_cold_1v14` | ss | wcs | 0 °C | 1.14 V |
| `ff_hot_1v14` | ff | bcs | 85 °C | 1.14 V |
| `ss_bcs` | ss | bcs | 27 °C | 1.2 V |
| `ff_wcs` | ff | wcs | 27 °C | 1.2 V |

## Front-end

Every bench of the block ran at every crossing, not only the shortest one.

| Row | Limit | `ss_cold_1v14` | `ff_hot_1v14` | `ss_bcs` | `ff_wcs` |
| --- | --- | --- | --- | --- | --- |
| transimpedance | at least 46 dBΩ | 48.87 | 46.97 | 46.93 | 49.93 |
| bandwidth | at least 7 GHz | 7.28 | 8.47 | 8.23 | 8.36 |
| noise | at most 2.5 µA | 1.28 | 1.75 | 1.63 | 1.29 |
| power | at most 6 mW | 3.08 | 4.79 | 4.19 | 4.71 |
| wake-up | at most 20 ns | 19.00 | 11.82 | 13.97 | 14.71 |
| power-down current | at most 5 µA | 0.0010 | 1.79 | 0.0052 | 0.19 |
| group-delay ripple (stretch) | at most 10 ps | 41.4 | 35.6 | 35.7 | 43.5 |

Every binding row holds at every crossing. Three are close to their limits.
The wake-up at ss_cold with 1.14 V leaves 1.0 ns, because the reference
current and with it the boost follow the supply. The transimpedance at
ff_hot with 1.14 V and with ss MOS and bcs passives leaves about 0.9 dB,
because the low sheet resistance of bcs shortens Rf and RL together. The
bandwidth at ss_cold with 1.14 V leaves 0.28 GHz. At ss_cold with 1.14 V
signoff printed the power-down current of 1.0 nA as not measured, because a
figure that small looked to it like a missing unit prefix. The bench prints
microamperes, so the figure is 0.0010 µA, and the row holds.

## Primitives

| Row | Limit | `ss_cold_1v14` | `ff_hot_1v14` | `ss_bcs` | `ff_wcs` |
| --- | --- | --- | --- | --- | --- |
| trip point of inverter A | 500 mV to 700 mV | 543.3 | 532.4 | 566.9 | 562.7 |
| NMOS mirror ratio error | within 5 % | -1.37 | 3.17 | -1.13 | 2.88 |
| PMOS mirror ratio error | within 5 % | -3.03 | -1.69 | -2.02 | -1.00 |
| Rf array against the kit's rppd | 99 % to 101 % | 100.24 | 100.39 | 100.32 | 100.27 |
| load array against the kit's rppd | 105 % to 115 % | 110.40 | 111.74 | 112.35 | 110.17 |
| Cc bank capacitance | 400 fF to 600 fF | 555.9 | 456.7 | 456.6 | 556.0 |
| Cc bank against its drawn area | 85 % to 120 % | 111.88 | 91.91 | 91.89 | 111.89 |
| Cc bottom plate to substrate | 0.3 % to 3 % | 1.06 | 1.29 | 1.29 | 1.06 |

Every primitive row holds at every crossing.
