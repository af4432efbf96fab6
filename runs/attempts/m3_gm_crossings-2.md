# m3_gm_crossings, attempt 2: M3 in 5 um fingers

## Change

M3 keeps 580 um but goes from 58 fingers of 10 um to 116 fingers of 5 um
(spice/lna_sense.spice). The starting point is the branch with
bandwidth_stretch attempt 2 kept. In layout/lna_core.py the longer M3 row
moves to x = 42 um with its gate pad on the left, M4 drops to y = 13.5 um
above it with its pad on the right, the tie column beside M4 goes, and M7,
M6, their ties, the rail end and Cf move 13.5 um to the right. DRC and LVS
pass and `make rules` counts no violation.

## Reason

M3's replica in the bias (M3R) has 10 um fingers and sets VBS. A
single-device sweep at ff, 85 C and Vds = 0.36 V, at the VBS that gives
M3 its 4.3 mA at ff, bcs, 85 C, 1.32 V, shows the kit's narrow-width
effect: with the same 580 um in narrower fingers the threshold rises and
the current falls at the same VBS, so the density falls and gm/Id rises.

| Fingers | Finger width (um) | Id (mA) | gm/Id (1/V) |
|---|---|---|---|
| 58 | 10 | 4.30 | 13.47 |
| 72 | 8.06 | 4.02 | 13.66 |
| 116 | 5 | 3.48 | 14.06 |
| 232 | 2.5 | 2.90 | 14.52 |

5 um is the widest finger that reaches 14 1/V. A longer channel does not
help: at L = 0.15 um and 0.18 um the threshold is 28 and 63 mV lower than
at 0.13 um (reverse short-channel effect), so the density rises.

## Runs

Before: the same commands with `kept_` in place of `gm2_`.

```
make extracted
signoff run signoff/lna_core.toml --only drc,lvs -j 1 --out build/runs/gm2_drc
make rules
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/gm2_sp
signoff sim signoff/lna.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/gm2_noise
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/gm2_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/gm2_xop
```

## Figures

gm/Id, the currents and the cancellation ratio are from the schematic, and
S21, S11, bandwidth and NF from the extracted core.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gm3/Id (1/V) | before | 15.82 | 16.58 | 18.71 | 14.90 |
| | attempt | 16.53 | 17.38 | 20.10 | 15.59 |
| I3 (mA) | before | 3.27 | 2.24 | 2.73 | 5.15 |
| | attempt | 2.60 | 1.75 | 2.04 | 4.16 |
| cancellation ratio | before | 0.85 | 0.63 | 0.83 | 1.20 |
| | attempt | 0.72 | 0.53 | 0.68 | 1.03 |
| S21 at 1 GHz (dB) | before | 13.68 | 13.59 | 12.64 | 12.71 |
| | attempt | 12.75 | 12.41 | 11.26 | 11.97 |
| S21 0.3 to 2.2 GHz (dB) | before | 12.52 | 11.41 | 11.72 | 12.15 |
| | attempt | 11.43 | 10.04 | 10.12 | 11.32 |
| S11 worst (dB) | before | -14.60 | -11.17 | -15.44 | -9.67 |
| | attempt | -15.90 | -11.27 | -17.97 | -10.50 |
| -3 dB bandwidth (GHz) | before | 3.134 | 2.532 | 3.260 | 3.914 |
| | attempt | 3.013 | 2.443 | 3.102 | 3.770 |
| NF (dB) | before | 2.45 | 2.90 | 2.15 | 2.13 |
| | attempt | 2.66 | 3.21 | 2.41 | 2.26 |

At the crossings (schematic) gm/Id is 14.04 1/V at ff, bcs, 85 C, 1.32 V
and 14.57 at ff, bcs, 85 C, 1.08 V, and 14.04 is the least of all 16.

## Verdict

Met on the schematic, by 0.04 1/V, but not kept. M3's current falls by a
fifth with its density, so S21 loses 0.7 to 1.4 dB, the band's least S21
falls to 10.04 dB at ss_hot, NF rises by up to 0.31 dB, and the bandwidth
falls back to 2.443 GHz at ss_hot, which fails the bandwidth_stretch row
that attempt 2 of that item had met. Reverted to M3 in 58 fingers with
main's placement.
