# s21_band_mismatch, attempt 6: the plates on the outer nodes

## Change

Both capacitors turned over, so that the bottom plates sit on OUT and on
RFOUT in place of A and B.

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
| plates on OUT and RFOUT (h1_plates_out) | 0.661 | 10.501 | 12.073 / 12.691 / 11.208 | -11.23 |

## Result

Nothing is gained: across 50 pF (1.4 ohm at 2.2 GHz) OUT and A, and B and
RFOUT, are one node in the band, and the follower drives both. The cost at
ss_hot stays at 0.661 dB. The plates' area is set by the 50 pF that each
capacitor needs at 0.3 GHz, and the MIM's density is the kit's.
