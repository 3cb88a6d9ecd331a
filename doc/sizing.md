# Sizing study of the receiver front-end

The front-end is a shunt-feedback inverter (M1, M2 and Rf) followed by a
common-source post-amplifier with RC source degeneration (M3, RL, Rs and Cs)
and an NMOS source follower (M4) with a mirror sink. M2's gate is AC-coupled
to the input through Cc and biased through Rb from a diode-connected PMOS, so
the stage current is set by an on-chip reference instead of the inverter's
own trip point. A power-down pin opens the reference branch, and a one-shot
closes a wake switch across Rb and boosts the bias branch for a window after
`pd` falls, so Cc charges through the switch instead of through Rb.

The sizing lives in `horizon_rx/sizing/tia.py`, with the reason for each
number beside it. The equations of `horizon_rx/sizing/predict.py` (the
shunt-feedback loop gain, the second-order input stage with its output pole,
the post-amplifier and follower gains, the noise terms and the wake-up
budget) gave the starting point. The finger counts and resistor lengths of
the signal path were then settled by a seeded random search on the
schematic, which scored the worst bandwidth at ss_cold, ss_hot and ss_cold
with 1.14 V against the transimpedance at every case, the power at ff_hot,
the sink's headroom at ss_cold with 1.14 V and the peaking. That search ran
from exploration scripts that are not part of the project, so it cannot be
repeated from the repository. Every figure below comes from the committed
sizing through the command named above its table, run on 2026-12-22.

## Schematic figures against the specification

`signoff run signoff/tia.toml`, run on 2026-12-22 on the schematic before
the layout was drawn, gave these worst cases over the seven corners and the
30 mismatch samples at tt. They belong to the sizing before the trade that
the layout forced (see the last section).

| Row | Limit | Worst on the schematic | Where |
| --- | --- | --- | --- |
| transimpedance | at least 46 dBΩ | 48.73 dBΩ | ff_hot |
| bandwidth | at least 7 GHz | 7.89 GHz | ss_hot |
| noise | at most 2.5 µA | 1.69 µA | ff_hot |
| power | at most 6 mW | 5.50 mW | ff_hot |
| wake-up | at most 20 ns | 14.53 ns | ss_cold |
| power-down current | at most 5 µA | 1.86 µA | ff_hot |
| transimpedance under mismatch | at least 46 dBΩ | 49.46 dBΩ | tt, sample 29 |
| bandwidth under mismatch | at least 7 GHz | 8.73 GHz | tt, sample 16 |
| output DC spread (stretch) | at most 15 mV | 5.87 mV sigma | tt |
| transimpedance spread (stretch) | at most 0.5 dB | 0.18 dB sigma | tt |
| group-delay ripple (stretch) | at most 10 ps | 35.5 ps, missed | ff_hot |

At tt the group delay is 63 ps at 100 MHz, 29 ps at 500 MHz and 54 ps at
5 GHz. The low end comes mostly from the output's coupling into the bias
node `nb` through the sink's gate-drain capacitance, a doublet near 200 MHz:
in trial runs at tt (exploration scripts, not kept) 20 pF on `nb` took the
delay at 100 MHz to 40 ps, while ten times Rb took it only to 57 ps. The
rise above 1 GHz comes from the degeneration's zero and the peaking that it
buys. Even with `nb` decoupled the ripple stays near 22 ps, so the ripple
row is missed at every corner.

## Budgets

| Budget | Figure on the schematic | State |
| --- | --- | --- |
| supply current 4.6 mA at ff_hot | 4.58 mA | met, 0.02 mA left |
| bandwidth 7.8 GHz at ss_cold, ss_hot and ss_cold with 1.14 V | 8.38, 7.89 and 7.96 GHz | met |
| transimpedance 48 dBΩ at ff_hot and with ss MOS and bcs passives | 48.73 and 48.32 dBΩ | met |
| noise 2.0 µA at ff_hot to its own bandwidth | 1.69 µA | met |
| sink saturated with 50 mV after 3 sigma | 55.8 mV at ss_hot, 64.5 mV at ss_cold with 1.14 V | met with the measured sigma, missed at the row's 15 mV |
| wake-up within 20 ns | 14.53 ns, 15.31 ns at ss_cold with 1.14 V | met |
| power-down current 5 µA at ff_hot | 1.86 µA | met |

## Two input stages

The self-biased inverter and the AC-coupled stage share the back end and the
follower's bias. The self-biased stage was scaled until its supply current at
ff_hot matched the AC-coupled stage's, and its current then falls by a
factor of 2.9 towards ss_cold, where its bandwidth drops to 4.8 GHz. The
AC-coupled stage's current moves only with the reference, by 1.5 times
between those corners, so it keeps its bandwidth. It is the stage built.

`python -m horizon_rx.sizing.study input_stages`: the self-biased inverter has M1 22 and M2 16 fingers of 4 um and 4.5 um against 8 and 6 in the AC-coupled stage, the closest of 16 scalings to its 4.581 mA at ff_hot

| corner | AC-coupled Zt (dBΩ) | AC-coupled bandwidth (GHz) | AC-coupled supply (mA) | self-biased Zt (dBΩ) | self-biased bandwidth (GHz) | self-biased supply (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 49.81 | 8.91 | 3.702 | 48.01 | 5.67 | 2.687 |
| ss_cold | 50.76 | 8.38 | 3.011 | 46.89 | 4.82 | 1.586 |
| ss_hot | 50.11 | 7.89 | 3.147 | 47.91 | 5.14 | 2.076 |
| ff_cold | 49.33 | 9.92 | 4.432 | 48.22 | 6.26 | 3.750 |
| ff_hot | 48.73 | 9.38 | 4.581 | 48.35 | 6.28 | 4.567 |
| sf | 49.83 | 8.87 | 3.618 | 48.17 | 5.73 | 2.688 |
| fs | 49.90 | 9.02 | 3.776 | 47.96 | 5.65 | 2.669 |

## Where the bandwidth is held

With all the gain moved into the input stage, the post-amplifier and the
follower alone reach 12.8 GHz or more at every case, so the input stage at
`n1` holds the bandwidth here. The back end's excess bandwidth is what lets
it carry a little gain, which keeps Rf at about 380 Ω.

`python -m horizon_rx.sizing.study backend`: the back end driven at n1 by an ideal source at the block's n1 level, 50 fF at out, beside n1 and out of the whole block

| case | n1 DC (V) | out DC alone less in the block (mV) | back-end gain (dB) | back-end bandwidth (GHz) | back-end peaking (dB) | Zt at n1 (dBΩ) | bandwidth at n1 (GHz) | Zt at out (dBΩ) | bandwidth at out (GHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.694 | 0.00 | 0.35 | 14.65 | 0.98 | 49.47 | 8.58 | 49.81 | 8.91 |
| ss_cold | 0.728 | 0.00 | 0.59 | 13.57 | 1.19 | 50.18 | 8.00 | 50.76 | 8.38 |
| ss_hot | 0.703 | 0.00 | 0.18 | 12.77 | 0.98 | 49.95 | 7.68 | 50.11 | 7.89 |
| ff_cold | 0.675 | 0.00 | 0.45 | 16.55 | 0.91 | 48.89 | 9.51 | 49.33 | 9.92 |
| ff_hot | 0.650 | 0.00 | 0.09 | 15.58 | 0.71 | 48.65 | 9.18 | 48.73 | 9.38 |
| sf | 0.718 | 0.00 | 0.37 | 14.44 | 0.96 | 49.46 | 8.58 | 49.83 | 8.87 |
| fs | 0.668 | 0.00 | 0.41 | 14.96 | 1.04 | 49.50 | 8.62 | 49.90 | 9.02 |
| ss_cold_1v14 | 0.713 | 0.00 | 0.27 | 12.84 | 1.00 | 50.03 | 7.72 | 50.29 | 7.96 |

## Degeneration at the acceptance cases

A degeneration point was accepted only where the schematic reaches 7.8 GHz
at ss_cold, ss_hot and ss_cold with 1.14 V, and 48 dBΩ at ff_hot and with ss
MOS and bcs passives. This point meets all five. Its gm3·Rs is only 0.76 to
0.84, so the post-amplifier's gain stays about 8 dB under RL/Rs. The plan
asked for gm3·Rs large enough that the gain tends to RL/Rs. That would need
a larger Rs and more DC drop, which the sink's headroom at ss_hot does not
allow, and the gain moves only 0.63 dB over the five cases as it is.

`python -m horizon_rx.sizing.study degeneration`: Rs and RL from M3's drain current and their DC drops, the gain |v(n2)/v(n1)| at 100 MHz, which moves 0.63 dB over these cases

| case | figure | at least | verdict | gm3 (mS) | Rs (Ω) | RL (Ω) | gm3 Rs | RL/Rs (dB) | post-amplifier gain (dB) | gain less RL/Rs (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | bandwidth 8.38 GHz | 7.8 GHz | met | 7.21 | 113.7 | 361.4 | 0.82 | 10.04 | 2.13 | -7.91 |
| ss_hot | bandwidth 7.89 GHz | 7.8 GHz | met | 6.81 | 112.1 | 363.7 | 0.76 | 10.22 | 1.84 | -8.38 |
| ss_cold_1v14 | bandwidth 7.96 GHz | 7.8 GHz | met | 6.79 | 113.7 | 361.4 | 0.77 | 10.04 | 1.85 | -8.19 |
| ff_hot | Zt 48.73 dBΩ | 48 dBΩ | met | 8.57 | 97.8 | 303.6 | 0.84 | 9.84 | 1.80 | -8.05 |
| ss_bcs | Zt 48.32 dBΩ | 48 dBΩ | met | 7.79 | 99.0 | 302.5 | 0.77 | 9.70 | 1.50 | -8.20 |

## DC stack at the output

The sink must stay saturated with 50 mV to spare after three sigma of the
output's DC spread. With the 5.87 mV sigma measured over 30 samples at tt by
`signoff run signoff/tia.toml`, the least margin is 55.8 mV at ss_hot. At the
stretch row's limit of 15 mV the margin would be missed at four of the
cases, so a wider spread after layout would need more headroom.

`python -m horizon_rx.sizing.study dc_stack --sigma-mv 5.87`: vdsat is PSP's vdss of the sink's output device, and sigma is the output's DC spread over the mismatch samples

| case | v(n1) (V) | v(n2) (V) | v(out) (V) | sink vds (V) | sink vdsat (V) | vds - vdsat (mV) | less 3 x 5.87 mV (mV) | at least 50 mV | less 3 x 15 mV, the row's limit (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0.728 | 0.953 | 0.285 | 0.285 | 0.180 | 104.8 | 87.2 | met | 59.8 |
| ss_cold_1v14 | 0.713 | 0.915 | 0.258 | 0.258 | 0.176 | 82.1 | 64.5 | met | 37.1 |
| tt | 0.694 | 0.922 | 0.302 | 0.302 | 0.204 | 97.7 | 80.1 | met | 52.7 |
| ss_hot | 0.703 | 0.930 | 0.299 | 0.299 | 0.226 | 73.4 | 55.8 | met | 28.4 |
| ff_cold | 0.675 | 0.908 | 0.311 | 0.311 | 0.200 | 111.1 | 93.5 | met | 66.1 |
| ff_hot | 0.650 | 0.883 | 0.325 | 0.325 | 0.248 | 77.2 | 59.6 | met | 32.2 |
| sf | 0.718 | 0.927 | 0.285 | 0.285 | 0.202 | 83.5 | 65.9 | met | 38.5 |
| fs | 0.668 | 0.919 | 0.320 | 0.320 | 0.206 | 114.2 | 96.6 | met | 69.2 |
| worst (ss_hot) | 0.703 | 0.930 | 0.299 | 0.299 | 0.226 | 73.4 | 55.8 | met | 28.4 |

## Reference current and supply current

The reference is an rppd from `vdd` through the enable switch into two diode
units. It moves from 0.86 times its tt value at ss_cold to 1.17 times at
ff_hot, and from 0.79 to 1.25 times over the 1.14 V and 1.26 V crossings.
Each branch's current below is its drain current in the operating point of
the whole block, at its own drain voltage. The 1.26 V crossing at ff_hot
draws 4.98 mA, or 6.28 mW, over the power row's 6 mW. That crossing is
outside the specification's corners, which hold the supply at 1.2 V.

`python -m horizon_rx.sizing.study reference`: drain currents from the operating point of the whole block, each at its own drain voltage, with the real reference

| case | Iref (uA) | Iref / tt | reference (mA) | pb branch (mA) | input stage M2 (mA) | post-amplifier M3 (mA) | follower sink (mA) | rest (uA) | total (mA) | against 4.6 mA at ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 79.85 | 1.000 | 0.080 | 0.186 | 1.792 | 0.836 | 0.809 | 0.00 | 3.702 |  |
| ss_cold | 68.57 | 0.859 | 0.069 | 0.153 | 1.434 | 0.684 | 0.672 | 0.00 | 3.011 |  |
| ss_hot | 69.18 | 0.866 | 0.069 | 0.157 | 1.483 | 0.743 | 0.694 | 0.00 | 3.147 |  |
| ff_cold | 93.11 | 1.166 | 0.093 | 0.223 | 2.190 | 0.966 | 0.960 | 0.00 | 4.432 |  |
| ff_hot | 93.20 | 1.167 | 0.093 | 0.226 | 2.243 | 1.044 | 0.975 | 0.05 | 4.581 | met, 0.019 mA left |
| sf | 77.70 | 0.973 | 0.078 | 0.183 | 1.762 | 0.823 | 0.773 | 0.00 | 3.618 |  |
| fs | 81.99 | 1.027 | 0.082 | 0.188 | 1.815 | 0.845 | 0.846 | 0.00 | 3.776 |  |
| ss_cold_1v14 | 62.97 | 0.789 | 0.063 | 0.137 | 1.260 | 0.623 | 0.607 | 0.00 | 2.691 |  |
| ff_hot_1v14 | 86.69 | 1.086 | 0.087 | 0.207 | 2.026 | 0.970 | 0.897 | 0.05 | 4.186 |  |
| ss_cold_1v26 | 74.20 | 0.929 | 0.074 | 0.169 | 1.612 | 0.744 | 0.739 | 0.00 | 3.338 |  |
| ff_hot_1v26 | 99.75 | 1.249 | 0.100 | 0.245 | 2.466 | 1.117 | 1.054 | 0.05 | 4.981 |  |

The sizing's own prediction of the supply current at ff_hot, from each
branch simulated apart at its own drain voltage, is 4.571 mA against 4.581 mA
from the operating point of the whole netlist. `tests/test_sizing_predict.py`
fails beyond 5 % either way.

## Noise

Noise is the input-referred current from ngspice's `.noise`, integrated from
1 MHz to each corner's own bandwidth, and split by device. Rf and the input
pair are the two largest shares, and the back end (Rs, M3, RL, M4 and the
sink) adds about as much again in quadrature. The total stays under the
2.0 µA budget at every corner.

`python -m horizon_rx.sizing.study noise`: ngspice's input-referred noise integrated from 1 MHz to each corner's bandwidth, each group's share in rms, the groups adding in quadrature

| corner | bandwidth (GHz) | total (uA rms) | at most 2 uA | Rf (uA) | M1 and M2 (uA) | Rb and bias diode (uA) | Rs (uA) | M3 (uA) | RL (uA) | follower M4 (uA) | sink (uA) | reference and other mirrors (uA) | switches and logic (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 8.91 | 1.420 | met | 0.749 | 0.722 | 0.191 | 0.353 | 0.505 | 0.475 | 0.358 | 0.307 | 0.262 | 0.022 |
| ss_cold | 8.38 | 1.245 | met | 0.668 | 0.647 | 0.160 | 0.294 | 0.442 | 0.407 | 0.301 | 0.261 | 0.233 | 0.019 |
| ss_hot | 7.89 | 1.442 | met | 0.753 | 0.734 | 0.186 | 0.346 | 0.524 | 0.485 | 0.381 | 0.310 | 0.258 | 0.021 |
| ff_cold | 9.92 | 1.437 | met | 0.766 | 0.717 | 0.211 | 0.377 | 0.501 | 0.486 | 0.351 | 0.309 | 0.268 | 0.023 |
| ff_hot | 9.38 | 1.687 | met | 0.873 | 0.834 | 0.252 | 0.445 | 0.601 | 0.582 | 0.449 | 0.371 | 0.294 | 0.026 |
| sf | 8.87 | 1.398 | met | 0.740 | 0.703 | 0.194 | 0.350 | 0.497 | 0.470 | 0.354 | 0.302 | 0.261 | 0.021 |
| fs | 9.02 | 1.406 | met | 0.748 | 0.716 | 0.188 | 0.352 | 0.499 | 0.469 | 0.348 | 0.299 | 0.257 | 0.022 |
| worst (ff_hot) | 9.38 | 1.687 | met | 0.873 | 0.834 | 0.252 | 0.445 | 0.601 | 0.582 | 0.449 | 0.371 | 0.294 | 0.026 |

## Wake-up

When `pd` falls the reference starts (start-up), the boosted bias branch
pulls the M2 gate down across Cc (slew) and the gate then settles through the
closed wake switch with a time constant near 1 ns. The one-shot's window,
set by Ct discharged from `vdd` by one mirror unit, must outlast that
settling and end early enough for the switch's opening kick to recover
within 20 ns. The kick leaves the 1 % band at every corner but recovers in
0.13 ns to 0.23 ns, and the gate error left on Cc (E0) times the gain of
about 1.5 to the output stays inside the band. The wake-up is therefore set
by the window, and the prediction matches the bench within 2 %.

`python -m horizon_rx.sizing.study wake`: pd high 50 ns then a 100 ps fall, 100 fF at in, 50 fF at out. Slew runs from the end of start-up to the M2 gate's 90 % point and is negative where the gate gets there first. Settle is start-up + slew + tau ln(1.49 |E at slew end| / band), the window rule is settle < window <= 20 ns - recovery, and the predicted wake is the larger of window and settle where the kick leaves the band

| case | start-up (ns) | g2 at 90 % (ns) | slew (ns) | g2 swing (mV) | tau (ns) | E at slew end (mV) | window (ns) | E0 1 ns before opening (mV) | kick (mV) | band (mV) | kick against band | recovery (ns) | settle (ns) | window rule | wake predicted (ns) | wake measured (ns) | predicted / measured | at most 20 ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.85 | 5.35 | 2.50 | 880 | 0.87 | 88.0 | 11.15 | 0.56 | 9.93 | 3.02 | outside | 0.16 | 8.62 | met | 11.15 | 11.31 | 0.99 | met |
| ss_cold | 3.06 | 7.10 | 4.03 | 913 | 1.07 | 91.3 | 14.33 | 0.47 | 9.39 | 2.85 | outside | 0.20 | 11.22 | met | 14.33 | 14.53 | 0.99 | met |
| ss_hot | 3.39 | 6.64 | 3.25 | 908 | 1.08 | 90.8 | 14.14 | 0.43 | 8.97 | 2.99 | outside | 0.20 | 10.76 | met | 14.14 | 14.34 | 0.99 | met |
| ff_cold | 2.52 | 4.10 | 1.59 | 847 | 0.72 | 84.7 | 8.70 | 0.80 | 10.38 | 3.11 | outside | 0.13 | 6.78 | met | 8.70 | 8.83 | 0.99 | met |
| ff_hot | 3.37 | 3.92 | 0.55 | 834 | 0.83 | 83.4 | 8.73 | 1.15 | 10.21 | 3.25 | outside | 0.13 | 6.96 | met | 8.73 | 8.86 | 0.99 | met |
| sf | 2.90 | 5.79 | 2.89 | 837 | 0.97 | 83.7 | 11.00 | 1.26 | 9.86 | 2.85 | outside | 0.15 | 9.47 | met | 11.00 | 11.15 | 0.99 | met |
| fs | 2.80 | 4.84 | 2.04 | 921 | 0.81 | 92.1 | 11.32 | 0.34 | 10.53 | 3.20 | outside | 0.17 | 7.88 | met | 11.32 | 11.49 | 0.99 | met |
| ss_cold_1v14 | 3.18 | 7.90 | 4.72 | 891 | 1.34 | 89.1 | 15.08 | 1.15 | 8.61 | 2.58 | outside | 0.23 | 13.19 | met | 15.08 | 15.31 | 0.99 | met |
| ff_hot_1v14 | 3.43 | 4.19 | 0.76 | 812 | 0.87 | 81.2 | 8.97 | 1.29 | 9.48 | 2.98 | outside | 0.14 | 7.40 | met | 8.97 | 9.12 | 0.98 | met |
| ss_cold_1v26 | 2.95 | 6.50 | 3.55 | 935 | 0.96 | 93.5 | 13.72 | 0.33 | 10.29 | 3.13 | outside | 0.18 | 10.13 | met | 13.72 | 13.89 | 0.99 | met |
| ff_hot_1v26 | 3.30 | 3.69 | 0.38 | 856 | 0.80 | 85.6 | 8.52 | 1.05 | 11.02 | 3.52 | outside | 0.12 | 6.58 | met | 8.52 | 8.64 | 0.99 | met |
| worst (ss_cold_1v14) | 3.18 | 7.90 | 4.72 | 891 | 1.34 | 89.1 | 15.08 | 1.15 | 8.61 | 2.58 | outside | 0.23 | 13.19 | met | 15.08 | 15.31 | 0.99 | met |

The one-shot's capacitor has its other plate on `vdd`, so its node rises with
the supply and the one-shot fires at power-up as well. A run of the wake
bench ramped the supply up in 10 ns with `pd` low and printed the time from
the middle of the ramp to the settled output as `wake_ramp_ns`, 9.5 ns at
ff_hot to 15.6 ns at ss_cold in `signoff run signoff/tia.toml`. No row reads
it, so it now runs outside CI as the bench `wake_ramp` of
`signoff/tia_extra.toml`. On a ramp of 100 ns
or longer the window expires during the ramp and the bias settles through
Rb, 9 ns to 50 ns after the ramp ends (exploration runs at tt, ss_cold and
ff_hot with 100 ns and 1 µs ramps, not kept). A system that needs the 20 ns
wake-up after a slow supply ramp holds `pd` high until the supply is up.

## Switched diode width

During the boost the bias branch carries three times its current, and two
more copies of the diode are switched in at their gates, so the diode voltage
is the same as when settled. The boosted voltage stays within 0.2 mV of the
settled one at every corner. Boosting the sink alone would pull the diode
down by about 200 mV, and that error would leave Cc through Rb.

`python -m horizon_rx.sizing.study diode`: boosted means wk at vdd and wkb at 0 from sources with pd low, so the boost sink, the boost diode and the wake switch are on

| corner | v(pb) settled (mV) | v(pb) boosted (mV) | difference (mV) | within 0.5 mV | sink boosted alone (mV) | its difference (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 319.84 | 319.84 | 0.005 | met | 98.52 | -221.3 |
| ss_cold | 286.59 | 286.60 | 0.000 | met | 86.74 | -199.9 |
| ss_hot | 291.78 | 291.79 | 0.015 | met | 93.14 | -198.6 |
| ff_cold | 352.59 | 352.60 | 0.005 | met | 111.39 | -241.2 |
| ff_hot | 365.04 | 365.24 | 0.198 | met | 121.43 | -243.6 |
| sf | 362.54 | 362.54 | 0.001 | met | 120.74 | -241.8 |
| fs | 278.38 | 278.39 | 0.010 | met | 82.96 | -195.4 |
| worst (ff_hot) | 365.04 | 365.24 | 0.198 | met | 121.43 | -243.6 |

## Sizing prediction against ngspice

`python -m horizon_rx.sizing.predict` prints the sizing's prediction at each
corner. At tt it agrees with ngspice on the generated netlist within 3 % for
the transimpedance, 1 % for the bandwidth, 4 % for the noise and 0.3 % for
the power, and `tests/test_sizing_predict.py` holds each within 20 %. The
power-down current from the equations is 1.83 µA at ff_hot against 1.86 µA
from the dc bench, and the predicted wake-up is 11.2 ns at tt against 11.3 ns
from the wake transient.

```
                                    tt   ss_cold    ss_hot   ff_cold    ff_hot        sf        fs
reference current (uA)           78.71     67.71     68.21     91.88     91.81     76.62     80.84
bias branch (uA)                 186.3     154.3     158.6     221.9     224.2     182.4       190
input stage (mA)                 1.789     1.438     1.501     2.182      2.24     1.768     1.812
post-amplifier (mA)             0.8363    0.6875    0.7506    0.9642     1.042    0.8254     0.846
follower (mA)                   0.8141    0.6781     0.699    0.9616    0.9744    0.7804    0.8472
supply, from the equations (mA)     3.705     3.026     3.177     4.421     4.572     3.633     3.777
supply, branches (mA)            3.694     3.004     3.142     4.422     4.571      3.61     3.768
n1 (V)                          0.6908    0.7256    0.7014     0.672    0.6471    0.7157    0.6648
n2 (V)                          0.9222    0.9515     0.927    0.9086    0.8838    0.9258    0.9189
out (V)                         0.3011    0.2844     0.296    0.3109    0.3242    0.2847    0.3188
loop gain A                      13.16     14.76      12.8     13.26     11.47     13.67     12.91
input resistance (ohm)           26.71     25.98     29.65     24.41      27.8     25.79     27.19
transimpedance (dBohm)           50.12     51.07     50.49     49.57        49     50.19     50.15
bandwidth (GHz)                  9.007     8.469     7.946        10     9.378     8.979      9.08
noise (uA)                       1.362     1.202     1.392     1.401     1.618     1.356     1.366
power (mW)                       4.432     3.605     3.771     5.306     5.485     4.332     4.522
power-down current (uA)        0.03541  0.001064   0.09379   0.05235      1.83   0.02696   0.07069
start-up (ns)                    2.283       2.7     2.586     1.974     1.916     2.377     2.193
reference time constant (ns)     0.581    0.5869    0.6943    0.5166    0.6188     0.583    0.5792
slew (ns)                        1.383     1.897     1.826     1.001    0.9644     1.321     1.398
wake time constant (ns)         0.6776    0.7835    0.8588    0.5459    0.6039    0.7624    0.6266
one-shot window (ns)             8.925     11.63     11.59     6.792     6.864     8.709     9.142
wake-up (ns)                     11.21     14.33     14.18     8.767      8.78     11.09     11.33
```

## After layout

The extracted layout lost 13.5 % of the bandwidth to wiring at the slow
corners, more than the 10 % that the front above left for it, and missed
the bandwidth row at ss_hot. Three values were moved against the extracted
netlist. RL went from 2.3 µm to 2.1 µm and Cs from 17 µm to 20 µm squares,
and Rf from 1.2 µm to 1.1 µm (about 380 Ω to 350 Ω at tt). Together they
trade 1.3 dB of transimpedance at ff_hot for 0.6 GHz at ss_hot. The study's
tables above were made before this trade and are not repeated for it.
`doc/tia_layout.md` gives each step with its run and the rows on both
netlists.

