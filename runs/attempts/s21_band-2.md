# s21_band, attempt 2: follower DC-coupled from Z

## Change

Cf replaced by one rsil unit from Z to FG, so that M6's gate sits at Z's DC
level, with Rg left in place. M5 at L = 0.13 um and 80 um. Tried on the
stand-in of attempt 1 (schematic with the extracted wiring capacitance of
the nine RF nets lumped to VSS) in a copy, not drawn.

## Reason

Cf and its bottom plate, the Rg string and the FG wiring load Z through the
Cf divider (v(FG)/v(Z) of 0.95), and a probe at ss_hot gave FG nearly the
weight of Z at the band edge. A DC-coupled gate removes the divider and the
MIM's bottom plate.

## Runs

```
signoff sim signoff/lna.toml sp noise power --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at code=1 -j 4 --schematic --out build/x
```

## Figures

Stand-in, against the same stand-in with M5 at 80 um and Cf in place.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| least S21, 0.3 to 2.2 GHz (dB) | Cf | 11.69 | 9.85 | 11.01 | 11.76 |
| | DC-coupled | 11.01 | 8.32 | 9.33 | 11.71 |
| S21 at 1 GHz (dB) | Cf | 13.17 | 12.84 | 12.24 | 12.31 |
| | DC-coupled | 12.80 | 11.72 | 10.91 | 12.29 |
| supply power at tt (mW) | DC-coupled | 15.80 | | | |

OUT falls by M6's Vgs to about 0.25 V at ss_hot, so M7 leaves saturation
and the follower's gain into 50 ohm drops from 0.60 to 0.51 at ss_hot. The
band is 1.5 dB lower at ss_hot. Not kept.
