# bandwidth_stretch, attempt 1: M4 at 203 um

## Change

The sensing cascode M4 goes from 273 um to 203 um, still in 58 fingers
(3.5 um each), in spice/lna_sense.spice and in the MOS table of
layout/lna_core.py.

## Reason

A scratch copy of the sp bench (under build/, not committed) added 50 fF at
one node of the extracted core at a time, at ss_hot. The bandwidth fell by
76 MHz for Z, 70 MHz for FG, 22 MHz for G and 19 MHz for Y, so the combiner
node Z (with FG behind Cf) sets the -3 dB point. M4's drain is the largest
device load on Z, about 160 fF of junction and gate-drain overlap at ss_hot
from the op point, and scaling M4 by 0.74 removes about 40 fF. A narrower M4
also lowers M3's Vds a little, which costs only M3's margin.

## Runs

Before: the same commands on main's circuit, with `base_` in place of `bw1_`.

```
make extracted
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/bw1_sp
signoff sim signoff/lna.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/runs/bw1_noise
signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/runs/bw1_op
signoff sim sweeps/crossings_schematic.toml op --corner <all 16 crossings> -j 3 --out build/runs/bw1_xop
```

## Figures

S21, S11, bandwidth and NF are from the extracted core, and the margins
from the schematic.

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -3 dB bandwidth (GHz) | main | 3.060 | 2.454 | 3.204 | 3.858 |
| | attempt | 3.094 | 2.493 | 3.224 | 3.879 |
| S21 at 1 GHz (dB) | main | 13.80 | 13.73 | 12.83 | 12.82 |
| | attempt | 13.74 | 13.67 | 12.73 | 12.76 |
| S11 worst (dB) | main | -14.16 | -10.79 | -14.89 | -9.59 |
| | attempt | -14.50 | -11.01 | -15.34 | -9.67 |
| NF (dB) | main | 2.42 | 2.85 | 2.12 | 2.12 |
| | attempt | 2.45 | 2.89 | 2.14 | 2.13 |
| M3 margin (V) | main | 0.159 | 0.123 | 0.105 | 0.192 |
| | attempt | 0.134 | 0.100 | 0.082 | 0.165 |

K stays at 23.8 or more. Over the 16 crossings M3's least margin falls from
0.096 V to 0.071 V (ss, bcs, -40 C, 1.08 V), and M3's gm/Id at ff, bcs,
85 C, 1.32 V rises from 13.46 to 13.58 1/V.

## Verdict

Not met: 2.493 GHz at ss_hot against 2.5 GHz, a gain of 39 MHz for 0.06 dB
of S21. Every row of lna.toml that was run still holds. The circuit is not
kept alone, and attempt 2 starts from it.
