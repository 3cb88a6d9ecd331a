# Sizing study of the receiver front-end

The front-end is a shunt-feedback inverter (M1, M2 and Rf) followed by a
common-source post-amplifier with RC source degeneration (M3, RL, Rs and Cs)
and an NMOS source follower (M4) with a mirror sink. M2's gate is AC-coupled
to the input through Cc and biased through Rb from a diode-connected PMOS, so
the stage current is set by an on-chip reference instead of the inverter's
own trip point. A power-down pin opens the reference branch, and a one-shot
closes a wake switch across Rb for a window after `pd` falls, so Cc charges
through the switch instead of through Rb. A second one-shot boosts the bias
branch over about the first half of that window.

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
repeated from the repository. Every table of the study below was run again
on 2026-12-23 through the command named above it, with the sizing of
commit 6316890, which carries every trade made on the extracted netlist (see
the last three sections), except the wake-up, switched diode and prediction
tables, which were run again on 2026-12-24 with the boost's own one-shot of
commit 4d56a35. Each took under 30 s on two cores. Only the first table and
the power-down budget belong to the schematic before those trades.

## Schematic figures against the specification

`signoff run signoff/tia.toml`, run on 2026-12-22 on the schematic before
the layout was drawn, gave these worst cases over the seven corners and the
30 mismatch samples at tt. They belong to the sizing before the trade that
the layout forced (see the last two sections).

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
| supply current 4.6 mA at ff_hot | 4.603 mA | missed by 0.003 mA, and power holds at 5.55 mW with R and C (run U) |
| bandwidth 7.8 GHz at ss_cold, ss_hot and ss_cold with 1.14 V | 9.40, 8.94 and 8.94 GHz | met |
| transimpedance 48 dBΩ at ff_hot and with ss MOS and bcs passives | 46.73 and 46.38 dBΩ | missed, spent on bandwidth after layout |
| noise 2.0 µA at ff_hot to its own bandwidth | 1.95 µA | met |
| sink saturated with 50 mV after 3 sigma | 93.0 mV at ss_hot, 94.2 mV at ss_cold with 1.14 V | met with the measured sigma and at the row's 15 mV |
| wake-up within 20 ns | 17.88 ns, 18.79 ns at ss_cold with 1.14 V (the window, which the opening's kick sets on the schematic) | met |
| power-down current 5 µA at ff_hot | 1.86 µA | met |

The schematic now misses its transimpedance budget. That budget kept 1 dB
for the wiring, but on the extracted netlist the wiring raises the
transimpedance instead, so the trades after layout spent that 1 dB on
bandwidth. The rows bind on the extracted netlist, where run U gives
47.07 dBΩ at ff_hot and 46.72 dBΩ with ss MOS and bcs passives (last
section). On the schematic, ss MOS with bcs passives is 0.38 dB above the
46 dBΩ row.

## Two input stages

The self-biased inverter and the AC-coupled stage share the back end and the
follower's bias. The self-biased stage was scaled until its supply current at
ff_hot matched the AC-coupled stage's, and its current then falls by a
factor of 2.9 towards ss_cold, where its bandwidth drops to 5.4 GHz. The
AC-coupled stage's current moves only with the reference, by 1.5 times
between those corners, so it keeps its bandwidth. It is the stage built.

`python -m horizon_rx.sizing.study input_stages`: the self-biased inverter has M1 22 and M2 22 fingers of 4 um and 3.375 um against 8 and 8 in the AC-coupled stage, the closest of 16 scalings to its 4.603 mA at ff_hot

| corner | AC-coupled Zt (dBΩ) | AC-coupled bandwidth (GHz) | AC-coupled supply (mA) | self-biased Zt (dBΩ) | self-biased bandwidth (GHz) | self-biased supply (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 47.71 | 10.05 | 3.713 | 45.99 | 6.58 | 2.718 |
| ss_cold | 48.52 | 9.40 | 3.014 | 44.76 | 5.47 | 1.598 |
| ss_hot | 47.76 | 8.94 | 3.146 | 45.68 | 5.92 | 2.095 |
| ff_cold | 47.48 | 11.16 | 4.461 | 46.41 | 7.34 | 3.806 |
| ff_hot | 46.73 | 10.67 | 4.603 | 46.40 | 7.49 | 4.638 |
| sf | 47.73 | 10.00 | 3.628 | 46.14 | 6.64 | 2.720 |
| fs | 47.79 | 10.17 | 3.787 | 45.93 | 6.55 | 2.699 |

## Where the bandwidth is held

With all the gain moved into the input stage, the post-amplifier and the
follower alone reach 14.2 GHz or more at every case, so the input stage at
`n1` holds the bandwidth on the schematic. Before layout the back end's
excess bandwidth let it carry a little gain, which kept Rf at about 380 Ω.
The trades against the extracted wiring took that gain back, so the back end
now loses 0.2 dB to 0.9 dB and peaks by about 2 dB, and Rf is about 350 Ω.

`python -m horizon_rx.sizing.study backend`: the back end driven at n1 by an ideal source at the block's n1 level, 50 fF at out, beside n1 and out of the whole block

| case | n1 DC (V) | out DC alone less in the block (mV) | back-end gain (dB) | back-end bandwidth (GHz) | back-end peaking (dB) | Zt at n1 (dBΩ) | bandwidth at n1 (GHz) | Zt at out (dBΩ) | bandwidth at out (GHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.694 | 0.00 | -1.05 | 16.92 | 2.09 | 48.77 | 9.00 | 47.71 | 10.05 |
| ss_cold | 0.729 | 0.00 | -0.93 | 15.64 | 2.32 | 49.46 | 8.39 | 48.52 | 9.40 |
| ss_hot | 0.704 | 0.00 | -1.44 | 14.87 | 2.17 | 49.21 | 8.06 | 47.76 | 8.94 |
| ff_cold | 0.676 | 0.00 | -0.73 | 19.00 | 1.95 | 48.21 | 9.97 | 47.48 | 11.16 |
| ff_hot | 0.651 | 0.00 | -1.21 | 18.12 | 1.83 | 47.95 | 9.64 | 46.73 | 10.67 |
| sf | 0.719 | 0.00 | -1.02 | 16.67 | 2.07 | 48.76 | 9.00 | 47.73 | 10.00 |
| fs | 0.668 | 0.00 | -1.00 | 17.28 | 2.15 | 48.80 | 9.04 | 47.79 | 10.17 |
| ss_cold_1v14 | 0.714 | 0.00 | -1.24 | 14.81 | 2.09 | 49.31 | 8.10 | 48.06 | 8.94 |

## Degeneration at the acceptance cases

A degeneration point was accepted only where the schematic reaches 7.8 GHz
at ss_cold, ss_hot and ss_cold with 1.14 V, and 48 dBΩ at ff_hot and with ss
MOS and bcs passives. The point chosen before layout met all five. Since
the trades after layout it meets the bandwidth by almost 1 GHz and misses
the transimpedance at both fast cases (see Budgets). Its gm3·Rs is only 0.78
to 0.86, so the post-amplifier's gain stays about 8 dB under RL/Rs. The plan
asked for gm3·Rs large enough that the gain tends to RL/Rs. That would need
a larger Rs and more DC drop, which the sink's headroom at ss_hot did not
allow before layout, and the gain moves only 0.40 dB over the five cases as
it is.

`python -m horizon_rx.sizing.study degeneration`: Rs and RL from M3's drain current and their DC drops, the gain |v(n2)/v(n1)| at 100 MHz, which moves 0.40 dB over these cases

| case | figure | at least | verdict | gm3 (mS) | Rs (Ω) | RL (Ω) | gm3 Rs | RL/Rs (dB) | post-amplifier gain (dB) | gain less RL/Rs (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | bandwidth 9.40 GHz | 7.8 GHz | met | 7.10 | 121.6 | 311.9 | 0.86 | 8.18 | 0.59 | -7.60 |
| ss_hot | bandwidth 8.94 GHz | 7.8 GHz | met | 6.66 | 122.9 | 313.4 | 0.82 | 8.13 | 0.19 | -7.94 |
| ss_cold_1v14 | bandwidth 8.94 GHz | 7.8 GHz | met | 6.69 | 121.6 | 311.9 | 0.81 | 8.18 | 0.32 | -7.87 |
| ff_hot | Zt 46.73 dBΩ | 48 dBΩ | missed | 8.52 | 101.6 | 262.4 | 0.87 | 8.25 | 0.45 | -7.79 |
| ss_bcs | Zt 46.38 dBΩ | 48 dBΩ | missed | 7.79 | 100.8 | 261.8 | 0.79 | 8.29 | 0.25 | -8.04 |

## DC stack at the output

The sink must stay saturated with 50 mV to spare after three sigma of the
output's DC spread. With the 5.76 mV sigma of run S (30 samples at tt with
R and C), the least margin is 80.7 mV at ss_hot. The shorter RL and the
longer Rs raised `n2` and `out` by about 25 mV, so even at the stretch row's
limit of 15 mV every case keeps 53 mV or more.

`python -m horizon_rx.sizing.study dc_stack --sigma-mv 5.76`: vdsat is PSP's vdss of the sink's output device, and sigma is the output's DC spread over the mismatch samples

| case | v(n1) (V) | v(n2) (V) | v(out) (V) | sink vds (V) | sink vdsat (V) | vds - vdsat (mV) | less 3 x 5.76 mV (mV) | at least 50 mV | less 3 x 15 mV, the row's limit (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0.729 | 0.991 | 0.318 | 0.318 | 0.180 | 137.3 | 120.0 | met | 92.3 |
| ss_cold_1v14 | 0.714 | 0.950 | 0.287 | 0.287 | 0.176 | 111.5 | 94.2 | met | 66.5 |
| tt | 0.694 | 0.963 | 0.336 | 0.336 | 0.204 | 131.8 | 114.5 | met | 86.8 |
| ss_hot | 0.704 | 0.974 | 0.336 | 0.336 | 0.226 | 110.3 | 93.0 | met | 65.3 |
| ff_cold | 0.676 | 0.946 | 0.342 | 0.342 | 0.200 | 142.7 | 125.4 | met | 97.7 |
| ff_hot | 0.651 | 0.928 | 0.362 | 0.362 | 0.248 | 114.2 | 96.9 | met | 69.2 |
| sf | 0.719 | 0.967 | 0.319 | 0.319 | 0.202 | 117.2 | 99.9 | met | 72.2 |
| fs | 0.668 | 0.961 | 0.354 | 0.354 | 0.206 | 148.7 | 131.4 | met | 103.7 |
| worst (ss_hot) | 0.704 | 0.974 | 0.336 | 0.336 | 0.226 | 110.3 | 93.0 | met | 65.3 |

## Reference current and supply current

The reference is an rppd from `vdd` through the enable switch into two diode
units. It moves from 0.86 times its tt value at ss_cold to 1.17 times at
ff_hot, and from 0.79 to 1.25 times over the 1.14 V and 1.26 V crossings.
Each branch's current below is its drain current in the operating point of
the whole block, at its own drain voltage. The 1.26 V crossing at ff_hot
draws 4.99 mA, or 6.29 mW, over the power row's 6 mW. That crossing is
outside the specification's corners, which hold the supply at 1.2 V.

`python -m horizon_rx.sizing.study reference`: drain currents from the operating point of the whole block, each at its own drain voltage, with the real reference

| case | Iref (uA) | Iref / tt | reference (mA) | pb branch (mA) | input stage M2 (mA) | post-amplifier M3 (mA) | follower sink (mA) | rest (uA) | total (mA) | against 4.6 mA at ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 79.85 | 1.000 | 0.080 | 0.186 | 1.799 | 0.825 | 0.823 | 0.00 | 3.713 |  |
| ss_cold | 68.57 | 0.859 | 0.069 | 0.153 | 1.439 | 0.669 | 0.685 | 0.00 | 3.014 |  |
| ss_hot | 69.18 | 0.866 | 0.069 | 0.157 | 1.491 | 0.721 | 0.707 | 0.00 | 3.146 |  |
| ff_cold | 93.11 | 1.166 | 0.093 | 0.223 | 2.199 | 0.971 | 0.975 | 0.00 | 4.461 |  |
| ff_hot | 93.20 | 1.167 | 0.093 | 0.226 | 2.255 | 1.037 | 0.992 | 0.05 | 4.603 | missed, -0.003 mA left |
| sf | 77.70 | 0.973 | 0.078 | 0.183 | 1.769 | 0.812 | 0.787 | 0.00 | 3.628 |  |
| fs | 81.99 | 1.027 | 0.082 | 0.188 | 1.822 | 0.834 | 0.860 | 0.00 | 3.787 |  |
| ss_cold_1v14 | 62.97 | 0.789 | 0.063 | 0.137 | 1.265 | 0.610 | 0.618 | 0.00 | 2.693 |  |
| ff_hot_1v14 | 86.69 | 1.086 | 0.087 | 0.207 | 2.036 | 0.964 | 0.913 | 0.05 | 4.206 |  |
| ss_cold_1v26 | 74.20 | 0.929 | 0.074 | 0.169 | 1.618 | 0.727 | 0.752 | 0.00 | 3.341 |  |
| ff_hot_1v26 | 99.75 | 1.249 | 0.100 | 0.245 | 2.478 | 1.110 | 1.071 | 0.05 | 5.004 |  |

The sizing's own prediction of the supply current at ff_hot, from each
branch simulated apart at its own drain voltage, is 4.581 mA against 4.593 mA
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
| tt | 10.05 | 1.645 | met | 0.837 | 0.858 | 0.209 | 0.345 | 0.593 | 0.553 | 0.442 | 0.379 | 0.328 | 0.025 |
| ss_cold | 9.40 | 1.449 | met | 0.748 | 0.769 | 0.175 | 0.287 | 0.520 | 0.479 | 0.376 | 0.327 | 0.295 | 0.022 |
| ss_hot | 8.94 | 1.719 | met | 0.856 | 0.900 | 0.205 | 0.342 | 0.633 | 0.585 | 0.490 | 0.399 | 0.334 | 0.024 |
| ff_cold | 11.16 | 1.645 | met | 0.853 | 0.850 | 0.230 | 0.368 | 0.581 | 0.553 | 0.422 | 0.373 | 0.327 | 0.026 |
| ff_hot | 10.67 | 1.945 | met | 0.974 | 0.990 | 0.276 | 0.438 | 0.703 | 0.673 | 0.547 | 0.452 | 0.367 | 0.030 |
| sf | 10.00 | 1.649 | met | 0.838 | 0.861 | 0.213 | 0.344 | 0.594 | 0.554 | 0.446 | 0.380 | 0.328 | 0.025 |
| fs | 10.17 | 1.627 | met | 0.835 | 0.851 | 0.206 | 0.344 | 0.586 | 0.545 | 0.428 | 0.369 | 0.322 | 0.025 |
| worst (ff_hot) | 10.67 | 1.945 | met | 0.974 | 0.990 | 0.276 | 0.438 | 0.703 | 0.673 | 0.547 | 0.452 | 0.367 | 0.030 |

## Wake-up

When `pd` falls the reference starts (start-up), the boosted bias branch
pulls the M2 gate down across Cc (slew), and the gate then settles through
the closed wake switch. The boost has its own one-shot, Ct_boost discharged
from `vdd` by one mirror unit like the window's Ct, and ends at about half
of the window at every corner. From then on the diode alone holds pb, with a
time constant of 1.3 ns to 1.8 ns on the gate (tau below), and the gate
follows pb through the switch to the diode's own voltage. What the switch
leaves on the gate when it opens is therefore the settled bias, whatever the
match of the boost copies to pb_sink and the diode. When the boost ended
with the window, the boost copies' mismatch moved pb by up to 17 mV at the
switch's opening, and Rb and Cc held that error on the gate for some 40 ns.

On the schematic the switch's opening kicks the output out of the 1 % band
for 0.1 ns to 0.2 ns at every corner, so the wake-up there is the window.
On the extracted netlist the kick stays inside the band at every corner of
run V's wake bench (at sf by 0.02 mV, 3.09 mV against 3.11 mV), and the
wake-up is the gate's settling. The release bench (`signoff sim
signoff/tia.toml wake_release --samples 0`, 2026-12-24, on run V's layout)
gives 9.5 ns to 15.0 ns at the seven corners, against windows of 11.6 ns to
19.3 ns read from wk in the same decks run again with wk probed, and its 30
samples at tt (run W) and at ss_cold (`--samples 30 --corner ss_cold`, the
same day) all end before their windows. Were the kick to leave the band,
the wake-up would be the window, 19.3 ns at ss_cold.

`python -m horizon_rx.sizing.study wake`: pd high 50 ns then a 100 ps fall, 100 fF at in, 50 fF at out. Slew runs from the end of start-up to the M2 gate's 90 % point and is negative where the gate gets there first. Settle is start-up + slew + tau ln(1.49 |E at slew end| / band), the window rule is settle < window <= 20 ns - recovery, and the predicted wake is the larger of window and settle where the kick leaves the band

| case | start-up (ns) | g2 at 90 % (ns) | slew (ns) | g2 swing (mV) | tau (ns) | E at slew end (mV) | window (ns) | E0 1 ns before opening (mV) | kick (mV) | band (mV) | kick against band | recovery (ns) | settle (ns) | window rule | wake predicted (ns) | wake measured (ns) | predicted / measured | at most 20 ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.92 | 5.37 | 2.45 | 880 | 1.48 | 88.0 | 13.76 | 1.14 | 5.04 | 3.36 | outside | 0.12 | 10.80 | met | 13.76 | 13.87 | 0.99 | met |
| ss_cold | 3.13 | 7.13 | 3.99 | 913 | 1.69 | 91.3 | 17.73 | 0.81 | 4.48 | 3.18 | outside | 0.15 | 13.46 | met | 17.73 | 17.88 | 0.99 | met |
| ss_hot | 3.47 | 6.67 | 3.20 | 908 | 1.76 | 90.8 | 17.51 | 0.89 | 4.03 | 3.36 | outside | 0.14 | 13.17 | met | 17.51 | 17.65 | 0.99 | met |
| ff_cold | 2.60 | 4.12 | 1.53 | 847 | 1.27 | 84.7 | 10.69 | 1.43 | 6.14 | 3.42 | outside | 0.15 | 8.70 | met | 10.69 | 10.84 | 0.99 | met |
| ff_hot | 3.38 | 3.94 | 0.56 | 834 | 1.46 | 83.4 | 10.74 | 1.66 | 5.62 | 3.62 | outside | 0.09 | 9.12 | met | 10.74 | 10.84 | 0.99 | met |
| sf | 2.97 | 5.81 | 2.84 | 837 | 1.60 | 83.7 | 13.55 | 1.54 | 5.57 | 3.19 | outside | 0.11 | 11.69 | met | 13.55 | 13.66 | 0.99 | met |
| fs | 2.87 | 4.86 | 1.99 | 921 | 1.46 | 92.1 | 13.99 | 0.93 | 4.89 | 3.54 | outside | 0.12 | 10.19 | met | 13.99 | 14.11 | 0.99 | met |
| ss_cold_1v14 | 3.25 | 7.93 | 4.68 | 891 | 1.79 | 89.1 | 18.62 | 0.81 | 3.44 | 2.87 | outside | 0.17 | 14.79 | met | 18.62 | 18.79 | 0.99 | met |
| ff_hot_1v14 | 3.43 | 4.21 | 0.78 | 812 | 1.44 | 81.2 | 11.03 | 1.61 | 4.75 | 3.32 | outside | 0.10 | 9.38 | met | 11.03 | 11.12 | 0.99 | met |
| ss_cold_1v26 | 3.02 | 6.53 | 3.51 | 935 | 1.62 | 93.5 | 16.99 | 0.83 | 5.76 | 3.49 | outside | 0.21 | 12.51 | met | 16.99 | 17.21 | 0.99 | met |
| ff_hot_1v26 | 5.26 | 3.71 | -1.55 | 856 | 1.51 | 85.6 | 10.50 | 1.74 | 6.13 | 3.92 | outside | 0.09 | 8.96 | met | 10.50 | 10.59 | 0.99 | met |
| worst (ss_cold_1v14) | 3.25 | 7.93 | 4.68 | 891 | 1.79 | 89.1 | 18.62 | 0.81 | 3.44 | 2.87 | outside | 0.17 | 14.79 | met | 18.62 | 18.79 | 0.99 | met |

Both one-shots' capacitors have their other plate on `vdd`, so their nodes
rise with the supply and both fire at power-up as well. A run of the wake
bench ramped the supply up in 10 ns with `pd` low and printed the time from
the middle of the ramp to the settled output as `wake_ramp_ns`. No row
reads it, so it runs outside CI as the bench `wake_ramp` of
`signoff/tia_extra.toml`, which gave 9.4 ns at ff_cold to 14.2 ns at
ss_cold on the extracted netlist of run W's layout (`signoff sim
signoff/tia_extra.toml wake_ramp --samples 0`, 2026-12-24). On a ramp of 100 ns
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

`python -m horizon_rx.sizing.study diode`: boosted means wk and bk at vdd and wkb and bkb at 0 from sources with pd low, so the boost sink, the boost diode and the wake switch are on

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
corner. At tt it agrees with ngspice on the generated netlist within 4 % for
the transimpedance, 1 % for the bandwidth, 4 % for the noise and 0.3 % for
the power, and `tests/test_sizing_predict.py` holds each within 20 %. The
power-down current from the equations is 1.83 µA at ff_hot against 1.86 µA
from the dc bench. The predicted wake-up is the boost's window and three
time constants after it, 11.1 ns at tt, against 11.7 ns from the release
bench on the extracted netlist of run V and 13.9 ns from the schematic's
transient, where the switch's opening kicks the output out of the band. The
predicted windows run about 20 % short of the simulated ones (11.5 ns
against 13.8 ns at tt on the schematic).

```
                                    tt   ss_cold    ss_hot   ff_cold    ff_hot        sf        fs
reference current (uA)           78.71     67.71     68.21     91.88     91.81     76.62     80.84
bias branch (uA)                 186.3     154.3     158.6     221.9     224.2     182.4       190
input stage (mA)                 1.789     1.438     1.501     2.182      2.24     1.768     1.812
post-amplifier (mA)              0.825    0.6722    0.7268     0.968     1.033    0.8141    0.8346
follower (mA)                   0.8233    0.6867     0.708    0.9722    0.9852      0.79    0.8569
supply, from the equations (mA)     3.703     3.019     3.162     4.436     4.574     3.631     3.775
supply, branches (mA)            3.703     3.006      3.14     4.449      4.59     3.619     3.778
n1 (V)                          0.6908    0.7256    0.7014     0.672    0.6471    0.7157    0.6648
n2 (V)                          0.9632    0.9903    0.9723    0.9467    0.9288    0.9664    0.9605
out (V)                          0.335    0.3167    0.3333    0.3423    0.3611    0.3182    0.3531
loop gain A                      13.16     14.76      12.8     13.26     11.47     13.67     12.91
input resistance (ohm)            24.9     24.19     27.58     22.79     25.92     24.04     25.34
transimpedance (dBohm)           47.98     48.81     48.09     47.69     46.94     48.05     48.01
bandwidth (GHz)                  10.03     9.395     8.892     11.12     10.53     9.994     10.12
noise (uA)                       1.575      1.39      1.63     1.597     1.878     1.564     1.579
power (mW)                       4.443     3.607     3.768     5.339     5.509     4.343     4.533
power-down current (uA)        0.03541  0.001064   0.09379   0.05235      1.83   0.02696   0.07069
start-up (ns)                    2.283       2.7     2.586     1.974     1.916     2.377     2.193
reference time constant (ns)     0.581    0.5869    0.6943    0.5166    0.6188     0.583    0.5792
slew (ns)                        1.383     1.897     1.826     1.001    0.9644     1.321     1.398
wake time constant (ns)         0.6776    0.7835    0.8588    0.5459    0.6039    0.7624    0.6266
boost window (ns)                4.463     5.813     5.796     3.396     3.432     4.354     4.571
time constant after the boost (ns)     1.455     1.713     1.894     1.133     1.249     1.523     1.414
one-shot window (ns)             11.53     15.02     14.98     8.776     8.868     11.25     11.81
wake-up (ns)                     11.11     13.65     14.06     8.769     9.096      11.3        11
```

## After layout

The extracted layout lost 13.5 % of the bandwidth to wiring at the slow
corners, more than the 10 % that the front above left for it, and missed
the bandwidth row at ss_hot. Three values were moved against the extracted
netlist. RL went from 2.3 µm to 2.1 µm and Cs from 17 µm to 20 µm squares,
and Rf from 1.2 µm to 1.1 µm (about 380 Ω to 350 Ω at tt). Together they
trade 1.3 dB of transimpedance at ff_hot for 0.6 GHz at ss_hot. The layout
document (Layout of the receiver front-end, Attempts to meet the bandwidth
after extraction) gives each step with its run and the rows on both
netlists.

## Trade on the extracted netlist

Run S (`signoff run signoff/tia.toml` on 2026-12-23 at commit 605a82b) met
every binding row but the bandwidth, which its wiring held to 6.10 GHz at
ss_hot. The signal tier has since been drawn again, and the new `in` path
leaves out most of the wiring that added 0.9 dB of transimpedance in run S.
The floorplan alone does not reach 7 GHz, so we traded the sizing once more,
and predicted the trade on run S's extracted netlist before building it.

`python -m horizon_rx.sizing.trade` copies that netlist, edits device
parameters in the copy (a resistor unit's drawn length, a capacitor unit's
side, fingers left out) and runs run S's own ac and dc decks on it. The
wiring stays that of run S's layout, so every row is a prediction. The
columns with `in` shorted set each wiring resistor inside `in` to 1 mΩ,
which stands for the redrawn input path. A candidate must hold these limits
in every column.

| Limit | Value | Reason |
| --- | --- | --- |
| transimpedance at ff_hot and with ss MOS and bcs passives (27 °C), with and without `in` shorted | at least 47 dBΩ | keeps 1 dB for mismatch over the 46 dBΩ row |
| power at ff_hot | at most 5.5 mW | the supply budget |
| sink headroom at ss_cold with 1.14 V | at least 67.3 mV | 50 mV plus three times the 5.76 mV output sigma of run S |

`python -m horizon_rx.sizing.trade`: signoff's ac and dc decks on copies of its extracted netlist with edited device parameters; ss_bcs is ss MOS with bcs passives at 27 C, the ripple is the worst of ss_hot, ss_cold and ff_hot, and the headroom is the sink's vds less vdsat

| candidate | bandwidth ss_hot (GHz) | bandwidth ss_cold (GHz) | bandwidth ss_cold, 1.14 V (GHz) | Zt ff_hot (dBΩ) | Zt ff_hot, in shorted (dBΩ) | Zt ss_bcs (dBΩ) | Zt ss_bcs, in shorted (dBΩ) | power ff_hot (mW) | worst ripple (ps) | sink headroom ss_cold, 1.14 V (mV) | limits missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| as extracted | 6.096 | 6.436 | 6.131 | 48.67 | 47.64 | 48.33 | 47.29 | 5.519 | 48.2 | 90.0 | power 5.519 mW |
| Rf 1.0 um | 6.218 | 6.567 | 6.252 | 47.99 | 46.89 | 47.64 | 46.52 | 5.519 | 47.7 | 90.0 | zt_ff_hot_shorted 46.886 dBΩ; zt_ss_bcs_shorted 46.520 dBΩ; power 5.519 mW |
| RL 1.9 um | 6.256 | 6.608 | 6.292 | 48.02 | 47.00 | 47.66 | 46.63 | 5.536 | 48.6 | 104.2 | zt_ff_hot_shorted 46.996 dBΩ; zt_ss_bcs_shorted 46.626 dBΩ; power 5.536 mW |
| Rs 5.0 um | 6.205 | 6.549 | 6.240 | 48.32 | 47.29 | 47.99 | 46.95 | 5.484 | 51.9 | 95.5 | zt_ss_bcs_shorted 46.953 dBΩ |
| Cs 16 um | 6.194 | 6.533 | 6.228 | 48.67 | 47.65 | 48.33 | 47.30 | 5.519 | 58.1 | 90.0 | power 5.519 mW |
| M3 6 fingers | 6.189 | 6.547 | 6.228 | 47.90 | 46.88 | 47.44 | 46.41 | 5.367 | 42.9 | 114.9 | zt_ff_hot_shorted 46.882 dBΩ; zt_ss_bcs_shorted 46.410 dBΩ |
| sink 20 units | 6.046 | 6.388 | 6.082 | 48.70 | 47.68 | 48.37 | 47.33 | 5.419 | 47.2 | 97.6 | none |
| Rs 4.9 um, Cs 13.77 um | 6.150 | 6.493 | 6.184 | 48.41 | 47.39 | 48.08 | 47.05 | 5.494 | 48.7 | 94.0 | none |
| Rs 5.0 um, Cs 13.64 um | 6.171 | 6.515 | 6.206 | 48.31 | 47.29 | 47.99 | 46.95 | 5.484 | 49.0 | 95.5 | zt_ss_bcs_shorted 46.952 dBΩ |
| Rs 5.1 um, Cs 13.5 um | 6.191 | 6.537 | 6.226 | 48.22 | 47.20 | 47.89 | 46.86 | 5.474 | 49.2 | 97.0 | zt_ss_bcs_shorted 46.857 dBΩ |
| Rs 5.2 um, Cs 13.4 um | 6.214 | 6.560 | 6.248 | 48.12 | 47.10 | 47.80 | 46.76 | 5.464 | 49.5 | 98.4 | zt_ss_bcs_shorted 46.763 dBΩ |
| RL 1.9 um, Rs 4.9 um, Cs 13.8 um | 6.313 | 6.668 | 6.348 | 47.76 | 46.74 | 47.41 | 46.38 | 5.510 | 49.3 | 107.8 | zt_ff_hot_shorted 46.738 dBΩ; zt_ss_bcs_shorted 46.377 dBΩ; power 5.510 mW |

Transimpedance with ss MOS and bcs passives is the limit that binds. With
`in` shorted it is 47.29 dBΩ as extracted, 0.35 dB under ff_hot, so only
about 0.3 dB is left to trade, against the 1.4 dB that the plan counted at
ff_hot. Rf, RL and Rs each buy 0.18 GHz to 0.31 GHz per dB, so no step
reaches the plan's 0.4 GHz, and a shorter RL also draws more power. A larger
Cs buys 0.1 GHz without any loss of transimpedance, but it moves the
degeneration's zero down and adds 10 ps of group-delay ripple. M3 with six
fingers saves 0.15 mW and costs 0.77 dB, and a smaller sink saves 0.1 mW and
costs 0.05 GHz. Run S itself draws 5.519 mW at ff_hot, over the budget.

We chose Rs units of 4.9 µm and Cs squares of 13.77 µm. Rs times Cs stays
where it was, so the zero and the ripple hardly move, and the longer Rs
degenerates M3 further. The step gives 0.054 GHz at ss_hot and
0.057 GHz at ss_cold for about 0.25 dB, and M3's lower current takes 25 µW
off the power at ff_hot, which brings it under the budget. Of the steps
tried, it is the longest Rs that keeps ss MOS with bcs passives at 47 dBΩ
with `in` shorted. Rs units of 5.2 µm with 13.4 µm squares would give
0.12 GHz, but take that case to 46.76 dBΩ.

The change was then built on run S's layout. `make layouts` and `signoff run
signoff/tia.toml --only drc,lvs -j 2` passed DRC and LVS at 12,978 µm², and
`signoff sim signoff/tia.toml ac dc --corner ss_hot,ss_cold,ff_hot --samples
0 -j 2 --out build/sim_x` ran on its extracted netlist. The trade tool on
that folder (`--only "as extracted"`) gave the other columns. All of these
ran on 2026-12-23.

| Figure | Predicted on run S | Built |
| --- | --- | --- |
| bandwidth at ss_hot | 6.150 GHz | 6.152 GHz |
| bandwidth at ss_cold | 6.493 GHz | 6.495 GHz |
| bandwidth at ss_cold, 1.14 V | 6.184 GHz | 6.186 GHz |
| transimpedance at ff_hot | 48.41 dBΩ | 48.41 dBΩ |
| transimpedance at ff_hot, `in` shorted | 47.39 dBΩ | 47.39 dBΩ |
| transimpedance with ss MOS and bcs passives | 48.08 dBΩ | 48.08 dBΩ |
| transimpedance with ss MOS and bcs passives, `in` shorted | 47.05 dBΩ | 47.05 dBΩ |
| power at ff_hot | 5.494 mW | 5.494 mW |
| worst group-delay ripple | 48.7 ps | 48.7 ps |
| sink headroom at ss_cold, 1.14 V | 94.0 mV | 94.0 mV |

The prediction holds to 2 MHz, because the layout moved only around Cs and
Rs. The wake bench at ss_cold (`signoff sim signoff/tia.toml wake --corner
ss_cold --samples 0 -j 2`, the same day) gave 17.94 ns against 17.95 ns in
run S. No finger changed, so every finger stays at 10 µm or less.

On the redrawn signal tier (commit 0be74d6, `signoff sim signoff/tia.toml ac
--corner ss_hot,ff_hot --samples 0 -j 2` on 2026-12-23) the transimpedance
at ff_hot was 47.82 dBΩ, 0.18 dB over run S with `in` shorted, so this
change should leave about 47.6 dBΩ there. ss MOS with bcs passives was not
run on that layout. The same tier drew 5.57 mW at ff_hot (`signoff sim
signoff/tia.toml noise dc --corner ff_hot --samples 0 -j 2`), over the
budget before this change, and the 25 µW that the change saves does not
bring it under. A sink of 20 units would save 0.1 mW more for 0.05 GHz.

## The second trade, on the redrawn layout

On the redrawn signal tier with the step above (run T, `signoff run
signoff/tia.toml` on 2026-12-23 at the merge of the sizing) every row held
but the bandwidth at ss_hot, 6.967 GHz. We edited copies of run T's
extracted netlist and ran its ac decks again at tt, ss_cold, ss_hot and
ff_hot (the same method as above, done with a script outside the project):

| Candidate | Bandwidth at ss_hot | Bandwidth at ss_cold | Transimpedance at ff_hot |
| --- | --- | --- | --- |
| as extracted | 6.967 GHz | 7.359 GHz | 47.55 dBΩ |
| Rf 1.05 µm | 7.046 GHz | 7.443 GHz | 47.19 dBΩ |
| RL 1.95 µm | 7.113 GHz | 7.515 GHz | 47.07 dBΩ |
| RL 1.9 µm | 7.163 GHz | 7.568 GHz | 46.90 dBΩ |

RL buys about 0.3 GHz a dB where Rf buys 0.21 GHz, so we chose RL 1.95 µm,
the shortest that keeps 47 dBΩ at ff_hot. Run U (`signoff run
signoff/tia.toml` at commit 6316890) gave exactly the predicted 7.113 GHz
and 47.07 dBΩ and met every binding row. With ss MOS and bcs passives the
crossing run (`signoff sim signoff/tia_crossings.toml ac dc --samples 0`,
same day) gives 46.72 dBΩ, so that case now keeps 0.72 dB over the row
instead of the 1 dB that the trade's limits above asked for. We accept it
because the measured mismatch is smaller than that budget assumed: the
transimpedance's sigma over run U's 30 samples is 0.18 dB, so three sigma
take 0.53 dB. The shorter RL also raises `n2` and `out` by 12 mV to 15 mV,
which gives the sink 12 mV more headroom at ss_hot.
