# s21_band_mismatch, attempt 7: the switches resized against the plates

## Change

With the plates in place, the bypass at 450 and 800 um (from 600 um),
and the shunt switches at 50 um with the arm unit lengthened to 10.6 um to
keep the step at tt.

## Runs

Each variant runs in a copy under build/step_sizing/ on the schematic of
lna_step, with the bottom plates that Magic extracts on the drawn block
(278 fF from A and 283 fF from B to VSS) added as two capacitors, both
other blocks extracted, code 01:

```
python3 sweeps/step_sizing.py VARIANT --line 'XRP5=... CPA A VSS 278f, CPB B VSS 283f' --edit ...
```

## Figures

| Variant | Cost at ss_hot, worst (dB) | Band at ss_hot (dB) | Step at tt / ss_hot / ff_cold (dB) | S22 in the step at ss_hot (dB) |
|---|---|---|---|---|
| plates on A and B (h0_plates_AB) | 0.657 | 10.504 | 12.099 / 12.720 / 11.228 | -11.18 |
| plates on A and B, bypass 450 um (h2_plates_mb450) | 0.662 | 10.500 | 12.060 / 12.672 / 11.193 | -11.84 |
| plates on A and B, bypass 800 um (h4_plates_mb800) | 0.685 | 10.477 | 12.125 / 12.747 / 11.252 | -10.39 |
| plates on A and B, 50 um shunt switches, 10.6 um unit (h3_plates_ms50_u106) | 0.643 | 10.519 | 12.027 / 12.665 / 11.109 | -10.81 |

## Result

The bypass width now moves the cost by 0.03 dB at most, since the plates
outweigh its junctions. The smaller shunt switches save 0.014 dB and
leave the step 0.11 dB above 11 dB at ff_cold. No sizing of the step takes
back more than 0.02 dB of the 0.27 dB that the plates cost. By the fit of
design notes section 5.2 (0.061 dB per percent of every bias current at
ss_hot, not run) the 0.24 dB missing in sample 9 would need about 4% more
current, which would take the supply power at code 11 from 19.19 to about
20.0 mW, the limit of power_trim, and move every row of the core at every
corner and crossing, so it was not tried. None of these is taken.
