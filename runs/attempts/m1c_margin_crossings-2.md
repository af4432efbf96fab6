# m1c_margin_crossings, attempt 2: M1 at 130 um, M1C at 370 um

## Change

M1 goes from 200 um to 130 um (40 fingers of 3.25 um) and M1C from 300 um
to 370 um (40 fingers of 9.25 um), in spice/lna_match.spice and the MOS
table of layout/lna_core.py, where M1C moves down from y = 13.5 um to
11.75 um into the height that the shorter M1 row leaves. The starting
point is the branch with bandwidth_stretch attempt 2 kept. DRC and LVS
pass and `make rules` counts no violation.

## Reason

Attempt 1 showed that the sum of the two limiting margins (M1C at ff, wcs,
85 C, 1.32 V and M1 at ss, bcs, -40 C, 1.08 V) grows with Vgs1 less Vdsat1,
and that 150 um left both near 4 mV. A narrower M1 raises the sum further,
and a wider M1C then moves Y1 up, which hands part of it to M1 and also
lowers M1C's own Vdsat. Single-device runs at the currents of the two
crossings predicted about 12 mV for each margin with M1 at 130 um and M1C
between 360 and 400 um. 370 um is the widest M1C that keeps main's
clearance to M2's gate strap.

## Runs

Before: the same commands with `kept_` in place of `m1c2_`. NF is from a
copy of the noise bench with `--width 130e-6` (build/probe/noise130.toml,
not committed), because the one in signoff/lna.toml expects 200 um.

```
make extracted
signoff run signoff/lna_core.toml --only drc,lvs -j 1 --out build/runs/m1c2_drc
make rules
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/m1c2_sp
signoff sim build/probe/noise130.toml noise_m1 --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/m1c2_noise
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/m1c2_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/m1c2_xop
```

## Figures

The margins, gm1 and A1 are from the schematic, and S21, S11, bandwidth
and NF from the extracted core.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| M1C margin (V) | before | 0.150 | 0.178 | 0.324 | 0.133 |
| | attempt | 0.190 | 0.214 | 0.361 | 0.181 |
| M1 margin (V) | before | 0.084 | 0.065 | 0.037 | 0.094 |
| | attempt | 0.083 | 0.068 | 0.036 | 0.087 |
| gm1 (mS) | before | 48.3 | 35.5 | 45.5 | 68.6 |
| | attempt | 40.0 | 29.4 | 37.3 | 56.3 |
| A1 | before | 7.95 | 6.89 | 6.92 | 8.68 |
| | attempt | 7.02 | 6.02 | 6.02 | 7.67 |
| S21 at 1 GHz (dB) | before | 13.68 | 13.59 | 12.64 | 12.71 |
| | attempt | 13.60 | 13.41 | 12.54 | 12.74 |
| S11 worst (dB) | before | -14.60 | -11.17 | -15.44 | -9.67 |
| | attempt | -14.11 | -9.76 | -15.35 | -10.79 |
| -3 dB bandwidth (GHz) | before | 3.134 | 2.532 | 3.260 | 3.914 |
| | attempt | 3.152 | 2.546 | 3.267 | 3.936 |
| NF (dB) | before | 2.45 | 2.90 | 2.15 | 2.13 |
| | attempt | 2.48 | 2.96 | 2.18 | 2.13 |

At the crossings (schematic) M1C's least margin is 8.1 mV (ff, wcs, 85 C,
1.32 V), and 25.7 mV at ff, bcs, 85 C, 1.32 V. M1's least margin is
16.7 mV (ss, bcs, -40 C, 1.08 V), against 19.1 mV before. K stays at 26.0
or more.

## Verdict

Met on the schematic: M1C keeps 8.1 mV and M1 16.7 mV at every crossing,
and every sp and noise row holds at the four corners. The cost is S11 at
ss_hot, from -11.17 dB to -9.76 dB, since the lower gm1 raises the input
resistance where it is already highest. Not kept, for the reason of
attempt 1: the noise bench in signoff/lna.toml names M1 as 200 um and may
not be edited on this branch. Reverted to the kept circuit.
