# Monte Carlo of the front-end

Sixty mismatch samples at tt ran on the netlist extracted from the committed
layout on 2026-12-22, with `signoff sim signoff/tia.toml ac --corner tt
--samples 60` and the same for the dc bench. Signoff gives sample k the
fixed seed k, so the seeds are 1 to 60. The table is printed by `python -m
horizon_rx.views.montecarlo` from the sample folders of the two runs, which
also draws the histogram.

| Figure (60 samples) | Mean | Sigma | Worst sample |
| --- | --- | --- | --- |
| output DC level | 319.3 mV | 6.24 mV | 303 mV (sample 11) |
| transimpedance | 48.52 dBΩ | 0.245 dBΩ | 47.93 dBΩ (sample 21) |
| bandwidth | 8.237 GHz | 0.0748 GHz | 8.05 GHz (sample 1) |
| supply current | 3.699 mA | 0.0776 mA | 3.878 mA (sample 39) |

The worst sample of the output level is the one farthest from the mean; of
the transimpedance and bandwidth the least, of the supply current the
greatest.

![Output DC level over 60 samples](monte_carlo/vout_histogram.png)

## Output DC level against a hand estimate

The gate of M3 sits at the DC level of `n1`, which is the gate-source
voltage that M1 needs for the current that M2 sets. A threshold offset of M1
or of M3, or a change of M2's current, therefore moves M3's current and the
output. The gain from M3's gate to `out` at DC is -0.97, from a DC sweep of a
source in series with M3's gate on the schematic at tt. The kit's Pelgrom
coefficients for threshold mismatch are 3.9 mV·µm for `sg13_lv_nmos` and
2.2 mV·µm for `sg13_lv_pmos` (`delvto_mm` in the kit's mismatch library).

| Source | Area | Sigma of threshold | Weight to the output | Sigma at the output |
| --- | --- | --- | --- | --- |
| M1 | 32 µm × 0.13 µm | 1.91 mV | 0.97 | 1.85 mV |
| M3 | 32 µm × 0.13 µm | 1.91 mV | 0.97 | 1.85 mV |
| M2, through M1's gm (gm2/gm1 = 0.54 at tt) | 27 µm × 0.13 µm | 1.17 mV | 0.52 | 0.61 mV |
| bias diode, copied into M2 | 2.4 µm × 0.13 µm | 3.94 mV | 0.52 | 2.06 mV |
| M4, the follower | 32 µm × 0.13 µm | 1.91 mV | 0.9 | 1.72 mV |
| sink, through M4's gm | 66 µm × 0.5 µm | 0.68 mV | about 0.65 | 0.44 mV |

The pair M1 and M3 alone give 2.6 mV, and all six sources together give
3.8 mV, against 6.24 mV from the samples. The estimate of all six is 1.63
times under, just outside the factor of 1.5 that the comparison allows, and
the pair alone is 2.4 times under. The estimate leaves out the mismatch of
RL and Rs, which sets the output level through M3's current times RL, and
of the reference's mirrors. Those terms were not estimated, so the gap is
left as a miss in signoff/pending and not closed by fitting.
