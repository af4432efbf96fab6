# m3_gm_crossings, attempt 1: M4 at 116 um

## Change

The sensing cascode M4 goes from 203 um to 116 um, still in 58 fingers
(2 um each), in spice/lna_sense.spice and the MOS table of
layout/lna_core.py. The starting point is the branch with
bandwidth_stretch attempt 2 kept (M4 at 203 um, M6 at 340 um).

## Reason

M3's gate sits at VBS, which a replica at M3's density sets, so M3's width
cannot change its current density. Its drain can: SC is VCAS less M4's
Vgs, and a narrower M4 needs more Vgs, so M3 runs at a lower Vds than its
replica. At L = 0.13 um M3's gds over Id is about 1.4 1/V, so less Vds
means less current at the same VBS and a higher gm/Id. Narrowing M4 from
273 um to 203 um (bandwidth_stretch attempt 1) moved gm/Id at ff, bcs,
85 C, 1.32 V from 13.46 to 13.58 1/V, and this attempt takes the same step
further.

## Runs

Before: the same commands with `kept_` in place of `gm1_`.

```
make extracted
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/gm1_sp
signoff sim signoff/lna.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/gm1_noise
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/gm1_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/gm1_xop
```

## Figures

gm/Id, the currents and the margins are from the schematic, and S21, S11,
bandwidth and NF from the extracted core.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gm3/Id (1/V) | before | 15.82 | 16.58 | 18.71 | 14.90 |
| | attempt | 16.14 | 16.89 | 18.98 | 15.17 |
| I3 (mA) | before | 3.27 | 2.24 | 2.73 | 5.15 |
| | attempt | 3.05 | 2.08 | 2.55 | 4.87 |
| M3 margin (V) | before | 0.134 | 0.100 | 0.082 | 0.165 |
| | attempt | 0.084 | 0.054 | 0.035 | 0.109 |
| S21 at 1 GHz (dB) | before | 13.68 | 13.59 | 12.64 | 12.71 |
| | attempt | 13.45 | 13.32 | 12.30 | 12.51 |
| S11 worst (dB) | before | -14.60 | -11.17 | -15.44 | -9.67 |
| | attempt | -15.38 | -11.49 | -16.57 | -9.90 |
| -3 dB bandwidth (GHz) | before | 3.134 | 2.532 | 3.260 | 3.914 |
| | attempt | 3.136 | 2.549 | 3.235 | 3.888 |
| NF (dB) | before | 2.45 | 2.90 | 2.15 | 2.13 |
| | attempt | 2.51 | 3.00 | 2.23 | 2.16 |

At the crossings (schematic) gm/Id rises from 13.58 to 13.84 1/V at ff,
bcs, 85 C, 1.32 V and from 14.07 to 14.33 at ff, bcs, 85 C, 1.08 V. M3's
least margin falls from 0.071 V to 0.020 V (ss, bcs, -40 C, 1.08 V).

## Verdict

Not met: 13.84 1/V at ff, bcs, 85 C, 1.32 V against 14. The Vds lever is
spent, since M3 is left 20 mV above saturation at the slow, cold crossing.
Reverted to M4 at 203 um.
