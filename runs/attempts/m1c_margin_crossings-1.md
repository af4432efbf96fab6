# m1c_margin_crossings, attempt 1: M1 at 150 um

## Change

The matching device M1 goes from 200 um to 150 um, still in 40 fingers
(3.75 um each), in spice/lna_match.spice and the MOS table of
layout/lna_core.py. The starting point is the branch with
bandwidth_stretch attempt 2 kept.

## Reason

Rf carries no DC current, so G and Y sit at M1's Vgs. M1C's source Y1 sits
at VCAS less M1C's Vgs, which the bias sets. M1C's margin is therefore
Vgs1 - Y1 - Vdsat1C and M1's is Y1 - Vdsat1. Moving Y1 (M1C's width or
channel) only trades one margin for the other, and the two limits sit at
opposite ends of the range: M1C at ff, wcs, 85 C, 1.32 V (A, -30.5 mV)
and M1 at ss, bcs, -40 C, 1.08 V (B, 19.1 mV). Only a larger Vgs1 raises
the sum. A longer M1 would lower it, since the kit's NMOS has a reverse
short-channel effect (the threshold at ff, 85 C is 28 mV lower at 0.15 um
than at 0.13 um). A narrower M1 at the same current raises Vgs1 more than
its Vdsat. Single-device runs at the two crossings' currents give, for
200 um to 150 um, Vgs1 +39 mV at A and Vdsat1 +20 mV at B, so both margins
should end just above zero.

## Runs

Before: the same commands with `kept_` in place of `m1c1_`. The noise
script checks that the devices it finds add up to 200 um, so NF was taken
from a copy of the noise bench with `--width 150e-6` in a scratch
configuration (build/probe/noise150.toml, not committed).

```
make extracted
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/m1c1_sp
signoff sim build/probe/noise150.toml noise_m1 --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/m1c1_noise
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/m1c1_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/m1c1_xop
```

## Figures

The margins, gm1 and A1 are from the schematic, and S21, S11, bandwidth
and NF from the extracted core.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| M1C margin (V) | before | 0.150 | 0.178 | 0.324 | 0.133 |
| | attempt | 0.185 | 0.212 | 0.356 | 0.173 |
| M1 margin (V) | before | 0.084 | 0.065 | 0.037 | 0.094 |
| | attempt | 0.070 | 0.055 | 0.024 | 0.075 |
| gm1 (mS) | before | 48.3 | 35.5 | 45.5 | 68.6 |
| | attempt | 42.6 | 31.3 | 39.6 | 60.0 |
| A1 | before | 7.95 | 6.89 | 6.92 | 8.68 |
| | attempt | 7.36 | 6.36 | 6.30 | 8.00 |
| S21 at 1 GHz (dB) | before | 13.68 | 13.59 | 12.64 | 12.71 |
| | attempt | 13.63 | 13.48 | 12.57 | 12.72 |
| S11 worst (dB) | before | -14.60 | -11.17 | -15.44 | -9.67 |
| | attempt | -14.59 | -10.44 | -15.78 | -10.42 |
| -3 dB bandwidth (GHz) | before | 3.134 | 2.532 | 3.260 | 3.914 |
| | attempt | 3.159 | 2.553 | 3.273 | 3.936 |
| NF (dB) | before | 2.45 | 2.90 | 2.15 | 2.13 |
| | attempt | 2.47 | 2.94 | 2.17 | 2.13 |

At the crossings (schematic) M1C's least margin rises from -30.5 mV to
+3.9 mV (ff, wcs, 85 C, 1.32 V), and 19.7 mV at ff, bcs, 85 C, 1.32 V.
M1's least margin falls from 19.1 mV to 3.6 mV (ss, bcs, -40 C, 1.08 V).
K stays at 25.8 or more.

## Verdict

Met on the schematic, by 3.9 mV, with M1 left 3.6 mV above saturation at
the other end of the range, and every sp and noise row holds at the four
corners. Not kept: the noise bench in signoff/lna.toml names M1's width
(`--width 200e-6`), which this branch may not edit, so its nf row would
fail as configured. The margins are also too thin to trust over mismatch.
Reverted to M1 at 200 um.
