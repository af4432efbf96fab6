# s21_band, attempt 5: more current

## Change

None drawn. The trim codes 10 (+7.5%) and 11 (+10%) raise every current of
the LNA with the reference, so the sp bench at those codes on the signed
design shows what more current buys at the top of the band. A wider M7
(300 um, +11% in the follower alone) was tried on the stand-in of attempt 1.

## Reason

At ss_hot the constant-gm reference gives about 31% less current than at
tt, since the rsil unit is 33% higher there, so gm over the fixed
capacitance falls with it. The power row leaves 1.3 mW at tt at code 01
(19 mW target), and the top code must stay within 20 mW.

## Runs

```
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at code=2,3 -j 2 --out build/runs/code23
signoff sim signoff/lna.toml sp power --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at code=1 -j 4 --schematic --out build/x
```

## Figures

Least S21 from 0.3 to 2.2 GHz (dB), signed netlist.

| Code | Current | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 01 | reference | 11.34 | 9.62 | 10.68 | 11.38 |
| 10 | +7.5% | 11.68 | 10.08 | 11.05 | 11.60 |
| 11 | +10% | 11.78 | 10.21 | 11.16 | 11.66 |

On the stand-in, M7 at 300 um gives +0.15 dB at ss_hot for 0.76 mW more at
tt (18.43 mW).

Even +10% of every current leaves ss_hot 0.3 dB short of 10.5 dB. Moved to
code 01, it would draw about 19.4 mW at tt (19.36 mW measured at code 11),
over the 19 mW target, with the top code near 21 mW. Not kept. The band at ss_hot is set
by gm over the capacitance of the devices and their wiring, and more than
the power row allows would be needed to reach 10.5 dB there with margin
for the crossings and mismatch.
