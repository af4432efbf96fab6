# m1c_margin_crossings, attempt 3: M1 at 130 um in 2.5 um fingers

## Change

As attempt 2 (M1 at 130 um, M1C at 370 um and y = 11.75 um), with M1 in
52 fingers of 2.5 um in place of 40 fingers of 3.25 um, in
spice/lna_match.spice and the MOS table of layout/lna_core.py. The longer
M1 row still ends before the tie column at x = 35 um. The starting point is
the branch with bandwidth_stretch attempt 2 kept. DRC and LVS pass and
`make rules` counts no violation.

## Reason

The kit's narrow-width effect raises the threshold of narrower fingers,
which raises Vgs1 at the same current with almost no change of Vdsat1. In
single-device runs at ff, 85 C, 200 um in 2.5 um fingers needs 15 mV more
Vgs than in 5 um fingers for 2 mV more Vdsat, which is a better ratio than
a narrower M1 gives. It adds to the sum of the two limiting margins without
a further loss of gm1.

## Runs

Before: the same commands with `kept_` in place of `m1c3_`. NF is from the
noise bench with `--width 130e-6` in build/probe/noise130.toml (not
committed).

```
make extracted
signoff run signoff/lna_core.toml --only drc,lvs -j 1 --out build/runs/m1c3_drc
make rules
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/m1c3_sp
signoff sim build/probe/noise130.toml noise_m1 --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/m1c3_noise
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/m1c3_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/m1c3_xop
signoff sim signoff/lna.toml p1db --corner ss_hot --samples 0 --out build/runs/m1c3_p1db
signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/runs/m1c3_model
signoff sim signoff/lna.toml sp -j 2 --out build/runs/m1c3_mm
```

## Figures

The margins, gm1 and A1 are from the schematic, and the rest from the
extracted core.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| M1C margin (V) | before | 0.150 | 0.178 | 0.324 | 0.133 |
| | attempt | 0.196 | 0.220 | 0.367 | 0.187 |
| M1 margin (V) | before | 0.084 | 0.065 | 0.037 | 0.094 |
| | attempt | 0.083 | 0.068 | 0.035 | 0.086 |
| gm1 (mS) | before | 48.3 | 35.5 | 45.5 | 68.6 |
| | attempt | 39.7 | 29.2 | 36.9 | 55.8 |
| A1 | before | 7.95 | 6.89 | 6.92 | 8.68 |
| | attempt | 6.97 | 5.98 | 5.96 | 7.61 |
| S21 at 1 GHz (dB) | before | 13.68 | 13.59 | 12.64 | 12.71 |
| | attempt | 13.60 | 13.40 | 12.54 | 12.74 |
| S11 worst (dB) | before | -14.60 | -11.17 | -15.44 | -9.67 |
| | attempt | -14.17 | -9.74 | -15.46 | -10.86 |
| -3 dB bandwidth (GHz) | before | 3.134 | 2.532 | 3.260 | 3.914 |
| | attempt | 3.147 | 2.544 | 3.260 | 3.928 |
| NF (dB) | before | 2.45 | 2.90 | 2.15 | 2.13 |
| | attempt | 2.48 | 2.96 | 2.18 | 2.13 |

At the crossings (schematic) M1C's least margin is 13.1 mV (ff, wcs, 85 C,
1.32 V), and 31.0 mV at ff, bcs, 85 C, 1.32 V. M1's least margin is
16.0 mV (ss, bcs, -40 C, 1.08 V). K stays at 26.0 or more. P1dB at ss_hot
is -17.82 dBm (-17.92 before). With 10 mismatch samples S11 is -9.14 dB or
less (ss_hot) and S21 11.53 dB or more (ss_cold, 12.17 before).
model_s21 holds 12.58 dB and model_agreement 0.006 dB. startup, function
and power were not run, since the bias is untouched and I1 is set by M2.

## Verdict

Met on the schematic with the best balance of the three attempts: M1C
keeps 13.1 mV and M1 16.0 mV at every crossing, and every row that was run
holds at the four corners. The costs are S11 at ss_hot (-9.74 dB, from
-11.17) and 0.6 dB of S21 in the worst mismatch sample at ss_cold. Not
kept: the noise bench in signoff/lna.toml passes M1's width as 200 um, and
that file may not be edited on this branch, so the nf row would fail as
configured. With `--width 130e-6` in that bench the change could be taken
as it is. Reverted to the kept circuit.

## Decision

Not taken. The margin is a plan figure at two fast, hot, high-supply
crossings where S21 stays above 14.38 dB, while the change spends 1.4 dB of
S11 margin at ss_hot and 0.6 dB of S21 in the worst mismatch sample, both
on rows of the specification. The item stays on the pending list with this
record.
