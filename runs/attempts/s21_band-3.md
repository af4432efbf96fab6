# s21_band, attempt 3: RL at 7 units

## Change

RL from 6 to 7 units of the matched rsil unit, on top of attempt 1 (M5 at
110 um and L = 0.13 um, Lg at 3.0 nH). Tried on the stand-in of attempt 1
(schematic with the extracted wiring capacitance of the nine RF nets lumped
to VSS) in a copy, not drawn, because the resistor array would grow from 19
to 20 units.

## Reason

A larger RL raises Zz and so both gm products at Z. The pole at Z moves
down by the same factor, but at the band edge Z's capacitance already
dominates, so the gain there rises by less than at 1 GHz and still rises.

## Runs

```
signoff sim signoff/lna.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at code=1 -j 4 --schematic --out build/x
signoff sim sweeps/crossings_schematic.toml op --corner x_ff_bcs_hot_108,x_ff_wcs_hot_132,x_ss_bcs_cold_108 --at code=3 -j 3 --out build/op
```

## Figures

Stand-in, against the same stand-in at 6 units. The op figures are from
the schematic at trim code 11.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| least S21, 0.3 to 2.2 GHz (dB) | 6 units | 11.56 | 9.87 | 10.88 | 11.62 |
| | 7 units | 11.85 | 10.08 | 11.21 | 11.99 |
| S21 at 1 GHz (dB) | 6 units | 13.09 | 12.84 | 12.19 | 12.18 |
| | 7 units | 13.48 | 13.19 | 12.60 | 12.58 |
| S11 worst (dB) | 7 units | -13.22 | -9.16 | -13.73 | -10.21 |
| NF (dB) | 7 units | 2.51 | 2.96 | 2.19 | 2.19 |

| Crossing, code 11 | RL drop, 6 units (V) | RL drop, 7 units (V) | M4 margin, 6 units (V) | M4 margin, 7 units (V) |
|---|---|---|---|---|
| ff, bcs, 85 C, 1.08 V | 0.445 | 0.496 | 0.115 | 0.066 |
| ff, wcs, 85 C, 1.32 V | 0.520 | 0.580 | 0.223 | 0.165 |

The band gains 0.21 dB at ss_hot, which still leaves it below 10.5 dB, and
the drop across RL at fast and hot with the low supply passes the plan's
0.45 V, which holds Z's headroom for P1dB. Not kept.
