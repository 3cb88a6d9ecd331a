# Crossings of supply, temperature and passives

The specification closes its corners only once the crossings of the supply
range (1.14 V to 1.26 V), the temperature range (0 °C to 85 °C) and the
passive corners against the MOS corners have been run. Each crossing of the
front-end below ran on 2026-12-24 on the extracted netlist with R and C of
the layout of run W (commit 0781d50), and each of the primitives on
2026-12-22, on the extracted netlists of the committed layout,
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
| transimpedance | at least 46 dBΩ | 48.35 | 46.68 | 46.72 | 49.34 |
| bandwidth | at least 7 GHz | 7.15 | 8.19 | 7.93 | 8.20 |
| noise | at most 2.5 µA | 1.27 | 1.72 | 1.59 | 1.29 |
| power | at most 6 mW | 3.09 | 4.81 | 4.21 | 4.74 |
| wake-up | at most 20 ns | 16.07 | 10.14 | 11.87 | 11.66 |
| power-down current | at most 5 µA | 0.0011 | 1.85 | 0.0054 | 0.20 |
| group-delay ripple (stretch) | at most 10 ps | 45.3 | 36.5 | 36.8 | 47.8 |

Every binding row holds at every crossing. Three are close to their limits.
The bandwidth at ss_cold with 1.14 V leaves 0.15 GHz. The transimpedance at
ff_hot with 1.14 V and with ss MOS and bcs passives leaves about 0.7 dB,
because the low sheet resistance of bcs shortens Rf and RL together. The
wake-up at ss_cold with 1.14 V leaves 3.9 ns, because the reference current
and with it both one-shots and the boost follow the supply.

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
