# m3_gm_crossings, attempt 3: M3 at 720 um in 5 um fingers

## Change

M3 goes from 580 um in 58 fingers of 10 um to 720 um in 144 fingers of
5 um (spice/lna_sense.spice). The starting point is the branch with
bandwidth_stretch attempt 2 kept. layout/lna_core.py places the rows as in
attempt 2 of this item, with M7, M6, their ties, the rail end and Cf
27.8 um to the right of main's places. DRC and LVS pass and `make rules`
counts no violation.

## Reason

Attempt 2 met 14 1/V with 5 um fingers but lost a fifth of M3's current,
and with it gain and cancellation. The density, and so gm/Id, does not
depend on the finger count, so 144 fingers (580 um times 4.30 mA over
3.48 mA from the single-device sweep of attempt 2) bring I3 back near its
value with 10 um fingers.

## Runs

Before: the same commands with `kept_` in place of `gm3_`.

```
make extracted
signoff run signoff/lna_core.toml --only drc,lvs -j 1 --out build/runs/gm3_drc
make rules
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/gm3_sp
signoff sim signoff/lna.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/gm3_noise
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/gm3_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/gm3_xop
```

## Figures

gm/Id, the currents and the cancellation ratio are from the schematic, and
S21, S11, bandwidth and NF from the extracted core.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gm3/Id (1/V) | before | 15.82 | 16.58 | 18.71 | 14.90 |
| | attempt | 16.68 | 17.52 | 20.24 | 15.72 |
| I3 (mA) | before | 3.27 | 2.24 | 2.73 | 5.15 |
| | attempt | 3.14 | 2.11 | 2.48 | 5.05 |
| cancellation ratio | before | 0.85 | 0.63 | 0.83 | 1.20 |
| | attempt | 0.86 | 0.63 | 0.81 | 1.23 |
| S21 at 1 GHz (dB) | before | 13.68 | 13.59 | 12.64 | 12.71 |
| | attempt | 13.58 | 13.38 | 12.36 | 12.70 |
| S21 0.3 to 2.2 GHz (dB) | before | 12.52 | 11.41 | 11.72 | 12.15 |
| | attempt | 12.28 | 10.90 | 11.26 | 12.12 |
| S11 worst (dB) | before | -14.60 | -11.17 | -15.44 | -9.67 |
| | attempt | -16.29 | -11.97 | -17.63 | -9.67 |
| -3 dB bandwidth (GHz) | before | 3.134 | 2.532 | 3.260 | 3.914 |
| | attempt | 2.940 | 2.381 | 3.027 | 3.691 |
| NF (dB) | before | 2.45 | 2.90 | 2.15 | 2.13 |
| | attempt | 2.48 | 2.96 | 2.21 | 2.15 |

K stays at 27.5 or more. At the crossings (schematic) gm/Id is 14.17 1/V
at ff, bcs, 85 C, 1.32 V and 14.70 at ff, bcs, 85 C, 1.08 V, and 14.17 is
the least of all 16. M3's least margin is 0.085 V (ss, bcs, -40 C, 1.08 V).

## Verdict

Met on the schematic, with every binding row of lna.toml that was run
holding at the four corners, but not kept. M3's gate capacitance grows with
its area, and through Cs it loads G and SC, so the bandwidth falls to
2.381 GHz at ss_hot and fails the bandwidth_stretch row, which the branch
meets with bandwidth_stretch attempt 2. The two goals cannot both be held
by sizes in lna_core: this attempt trades 150 MHz of bandwidth at ss_hot
for 0.6 1/V of gm/Id. p1db was not run. Reverted to the kept circuit.
