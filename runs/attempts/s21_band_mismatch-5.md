# s21_band_mismatch, attempt 5: the gain step as drawn

## Change

lna_step drawn as sized (runs/attempts/step_sizing-4.md), with Cout and the
second capacitor each six 75 um MIM units and their bottom plates on A and
B as the plan places them. The schematic without plates and a schematic
with the extracted plates added are set beside it.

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
| schematic as taken, no plates (g1_final) | 0.383 | 10.779 | 12.105 / 12.718 / 11.248 | -14.30 |
| plates on A and B (h0_plates_AB) | 0.657 | 10.504 | 12.099 / 12.720 / 11.228 | -11.18 |

## Result

The two 50 pF capacitors put about 280 fF of Metal5 over the substrate on
each inner node, which the schematic leaves out. They take the full-gain
cost at ss_hot and 2.2 GHz from 0.383 to 0.657 dB on the schematic and to
0.726 dB on the extraction, where the wiring of A and B and the arm row
add the rest. On the drawn step (both of its capacitors extracted), `signoff sim
signoff/lna.toml sp --corner ss_hot --samples 10` and `--samples 20` give
the band 10.435 dB nominal, 9.762 dB in sample 9 and 9.433 dB in sample 20
at ss_hot, and `signoff sim sweeps/crossings.toml sp --corner
x_ss_bcs_cold_108 --samples 20` 10.568 dB nominal and 9.934 dB at worst at
the slow, cold crossing. The row s21_band_mismatch (10 dB in samples 1 to
10 at ss_hot) held at 10.50 dB without the step. With the plates the row misses by 0.24 dB in
sample 9.
