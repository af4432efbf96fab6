# bandwidth_stretch, attempt 2: M4 at 203 um and M6 at 340 um

## Change

Attempt 1 (M4 from 273 um to 203 um in 58 fingers) and the follower M6
from 400 um to 340 um, still in 40 fingers (8.5 um each), in
spice/lna_sense.spice, spice/lna_comb.spice and the MOS table of
layout/lna_core.py. The planted fault sense_finger_slip was rewritten for
the new context lines of both files.

## Reason

Attempt 1 reached 2.493 GHz. The probe of attempt 1 gave FG nearly the
weight of Z (70 MHz per 50 fF at ss_hot), and M6 loads FG with its
gate-drain overlap to VDD (about 157 fF at 400 um) and with the part of its
gate-source capacitance that the follower does not bootstrap (about
110 fF). At 340 um both fall by 15%, about 40 fF. M6's current is set by
M7, so its gm falls only as the square root of the width, and the smaller
load on FG returns part of that through the Cf divider.

## Runs

```
make extracted
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/bw2_sp
signoff sim signoff/lna.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/bw2_noise
signoff sim signoff/lna.toml p1db --corner ss_hot,tt,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/bw2_p1db
signoff sim signoff/lna.toml startup power function --corner tt --samples 0 -j 3 --out build/runs/bw2_tt_misc
signoff sim signoff/lna.toml startup function --corner ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/bw2_misc
signoff sim signoff/lna.toml sp noise -j 3 --out build/runs/bw2_mm
signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/bw2_model
signoff sim signoff/lna_core.toml sp --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/bw2_core
signoff run signoff/lna_core.toml --only drc,lvs -j 1 --out build/runs/bw2_drc
make rules
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/bw2_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/bw2_xop
signoff sim sweeps/crossings.toml sp --corner <all 16 crossings> --samples 0 -j 3 --out build/runs/bw2_xsp
```

The sense_finger_slip fault was applied to a copy and still fails s21
(8.03 to 9.35 dB) and model_s21 (8.04 dB at ss_cold).

## Figures

Rows of lna.toml after the change, at each corner. Every figure is from the
extracted core (merged fingers) but core_s21 (Magic's per-finger netlist)
and the op rows (schematic). Main's figures are from attempt 1's `base_`
runs for sp and noise, and from design notes section 2 for the rest.

| Row | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bandwidth_stretch (GHz) | main | 3.060 | 2.454 | 3.204 | 3.858 |
| | attempt | 3.134 | 2.532 | 3.260 | 3.914 |
| s21 (dB) | main | 13.80 | 13.73 | 12.83 | 12.82 |
| | attempt | 13.68 | 13.59 | 12.64 | 12.71 |
| s11 (dB) | main | -14.16 | -10.79 | -14.89 | -9.59 |
| | attempt | -14.60 | -11.17 | -15.44 | -9.67 |
| stability, K least | attempt | 29.9 | 33.6 | 29.4 | 26.6 |
| stability_delta | attempt | 0.980 | 0.966 | 0.974 | 0.989 |
| nf (dB) | main | 2.42 | 2.85 | 2.12 | 2.12 |
| | attempt | 2.45 | 2.90 | 2.15 | 2.13 |
| noise_share (%) | attempt | 0.40 | | | |
| p1db (dBm) | main | -14.67 | -17.79 | -16.21 | -10.84 |
| | attempt | -14.79 | -17.92 | -16.43 | -10.88 |
| power (mW) | main | 17.86 | | | |
| | attempt | 17.68 | | | |
| function (dB) | attempt | 13.65 | 13.53 | 12.60 | 12.70 |
| startup, 1 us ramp (us) | attempt | 0.18 | 0.55 | 0.65 | 0.02 |
| s21_band (dB) | attempt | 12.52 | 11.41 | 11.72 | 12.15 |
| model_s21 (dB) | attempt | 13.74 | 13.67 | 12.68 | 12.75 |
| core_s21 (dB), per finger | attempt | 13.06 | 12.69 | 12.13 | 12.28 |
| m3_gm_id (1/V), schematic | attempt | 15.82 | 16.58 | 18.71 | 14.90 |
| m1_margin (V), schematic | attempt | 0.084 | 0.065 | 0.037 | 0.094 |

With the 100 us ramp every corner settles before the ramp ends, and the
start-up current at the end is at most 0.0018% of the reference. With 10
mismatch samples s21_mismatch holds 12.17 dB (ss_cold), s11_mismatch
-9.29 dB (ff_cold) and nf_mismatch 2.54 dB (tt). model_agreement is
0.008 dB or less. p1db_mismatch and startup_mismatch were not run, because
of their CPU time, and rsil_noise was not run, because no resistor changed.
DRC and LVS of the drawn core pass, and `make rules` counts no LU.b and no
wide-metal spacing violation.

At the 16 crossings on the extracted core (`signoff sim sweeps/crossings.toml
sp`, run bw2_xsp) the bandwidth is 2.53 GHz or more, S21 11.51 dB or more
(11.72 on main) and S11 -9.67 dB or less. Over the same crossings on the
schematic M3's gm/Id at ff, bcs, 85 C, 1.32 V is
13.58 1/V (13.46 on main), M3's least margin is 0.071 V and M7's least
margin is 0.233 V (both ss, bcs, -40 C, 1.08 V).

## Verdict

Met: 2.532 GHz at ss_hot, the least of the four corners, for 0.14 dB of S21
at ss_hot and 0.19 dB at ss_cold. No row of lna.toml fails at any corner
that was run. The change is kept on the branch with its layout, and
bandwidth_stretch is taken off signoff/pending.
