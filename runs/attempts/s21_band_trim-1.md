# s21_band_trim, attempt 1: RT2 as two units in parallel

## Change

spice/lna_bias.spice gives RT2 as two rsil units in parallel (XRT2A and
XRT2B, 2 um by 10.87 um each, as every unit of the reference resistor) in
place of one. layout/lna_bias.py draws the second unit beside the first in
the reference array, which keeps its order and dummies and now runs at a
pitch of 2.895 um in place of 3 um, so that the array still ends where the
beta multiplier starts.

## Reason

With all three blocks extracted, the least S21 from 0.3 to 2.2 GHz at
code 00 was 9.98 dB at ss_hot against 10 dB. Code 00 sat 7.1% below the
default, and the band edge at ss_hot moves about 0.064 dB per percent of
bias current, so the default's 0.44 dB of margin there does not cover the
step. Code 00 is the only code that puts RT2 in the path (RB + RT1 + RT2 +
RT3), so halving RT2 moves code 00 alone: RB + RT1 at code 01 and RB + RT3
at code 10 stay as they are, and code 11 (the three pieces in parallel)
falls by 0.1% of its resistance.

## Runs

```
make extracted
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --at code=0,3 --samples 0 -j 8
signoff sim sweeps/bias_drawn.toml op --corner tt,ss_hot,ss_cold,ff_cold --at code=0,1,2,3
signoff sim sweeps/crossings_bias_drawn.toml op --corner <the 16 crossings> --at code=0,1,3
signoff sim sweeps/crossings.toml sp startup --corner <the 16 crossings> --at code=0,3 --samples 0
signoff run signoff/lna_bias.toml
make signoff
signoff sim signoff/lna.toml sp --corner ss_hot --samples 100
signoff sim sweeps/crossings.toml sp --corner x_ss_bcs_cold_108 --samples 20
```

The first sp run was made before the change as well. The 100-sample run
was made on a copy of the design before the change too.

## Figures

All three blocks extracted, full gain.

| Figure | before | attempt 1 | limit |
|---|---|---|---|
| band at ss_hot, code 00 (dB) | 9.980 | 10.159 | 10 |
| band at tt / ss_cold / ff_cold, code 00 (dB) | 11.769 / 10.982 / 11.697 | 11.902 / 11.127 / 11.782 | 10 |
| band at ss_hot, code 01 (dB) | 10.436 | 10.436 | 10 |
| band at ss_hot, code 11 (dB) | 10.563 | 10.568 | 10 |
| band at the 16 crossings, codes 00 and 11, least (dB) | | 10.159 (code 00, ss, wcs, 85 C, 1.08 V) | 10 |
| reference at tt, codes 00 / 01 / 10 / 11 (uA) | 109.25 / 117.57 / 118.75 / 120.11 | 112.40 / 117.59 / 118.76 / 120.22 | |
| step of code 00 at tt (%) | -7.08 | -4.41 | |
| power at tt, codes 00 / 11 (mW) | 17.61 / 19.19 | 18.07 / 19.20 | 20 |
| S21 at 1 GHz, code 00, least over the corners (dB) | 12.39 | 12.47 | 10 |
| NF at 1 GHz, code 00, worst over the corners (dB) | 2.99 | 2.96 | 5 |
| P1dB, code 00, least over the corners (dBm) | -18.42 | -18.40 | -22 |
| bias settling, code 00, worst over the corners (us) | 0.54 | 0.46 | 5 |
| M1C below saturation at ff, wcs, 85 C, 1.32 V, codes 00 / 01 / 11 (mV) | 31 / 50 / 55 | 38 / 50 / 55 | listed |
| M3 gm/Id at ff, bcs, 85 C, 1.32 V, codes 00 / 01 / 11 (1/V) | 13.61 / 13.33 / 13.25 | 13.50 / 13.33 / 13.24 | listed |

The listed misses keep their figures at codes 01 and 11. At code 00 M1C's
shortfall grows by 7 mV and M3's gm/Id falls by 0.11, both still better
than at code 01.

The mismatch samples are drawn in the order of the netlist's devices and
rsil units. The added unit and Magic's new numbering of the bias's units
drew every later device anew, so the fixed-seed samples of the mismatch
rows are other samples than before. 100 samples at ss_hot, code 01:

| Figure | before | attempt 1 |
|---|---|---|
| band, mean (dB) | 10.418 | 10.385 |
| band, sigma (dB) | 0.346 | 0.334 |
| samples under 10 dB, of 100 | 15 | 15 |
| band, worst of samples 1 to 10 (dB) | 9.762 (sample 9) | 10.040 (sample 8) |
| band, worst of samples 1 to 20 (dB) | 9.433 (sample 20) | 9.774 (sample 12) |
| worst of each block of ten (dB) | 9.76 9.43 10.21 9.81 9.79 10.29 9.89 9.84 9.83 9.91 | 10.04 9.77 9.63 9.66 10.10 9.83 9.80 10.32 9.72 9.92 |

At ss, bcs, -40 C, 1.08 V, samples 1 to 20 give the band 10.134 dB and S21
at 1 GHz 11.044 dB at worst (9.93 and 10.87 dB before).

## Result

Taken. The band holds 10 dB at codes 00 and 11 at every corner and
crossing, and code 00 draws 0.75 mW less than code 01 at tt. The spread
in mismatch is the same as before within what 100 samples tell apart, so
the ten samples of s21_band_mismatch holding 10 dB is a property of the
new draw, not of the design, and the band's margin in mismatch stays open
(band_margin_mismatch).
