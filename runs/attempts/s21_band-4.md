# s21_band, attempt 4: shorter and narrower routes at Z

## Change

In layout/lna_core.py, on top of attempt 1: the Z bus from Metal4 to
Metal5 and from 1.2 um to 0.8 um wide, away from the VDD rail and off the
VBP bus's layer; every row's Metal2 drain strap stops below its gate strap;
the links up to the M4 and M5 drains narrowed from 1.6 um to 0.8 um with a
Via4 to the bus. No device, placement, label or tie moved. The hunk lines
of the planted fault layout_open were rebased.

## Reason

On the stand-in of attempt 1, halving Z's wiring capacitance raised the
least S21 in the band at ss_hot by 0.28 dB, and leaving out the wiring of Z
and FG altogether by 1.0 dB, more than any device change.

## Where Z's capacitance is

Found by extracting copies with parts removed, and with M4 or M5 alone.

| Source | fF | Set by the routes |
|---|---|---|
| inside M4's finger row (drain fingers beside SC's source fingers) | 34 | no, the PCell's own Metal1 |
| inside M5's finger row (drain fingers beside the VDD source fingers) | 17 | no |
| Cf's top plate | 13 | no |
| Z bus | 8.6, then 6.5 | yes |
| links to the drains, the resistor tail and the rest | 5 | partly |

## Runs

```
make gds extracted
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/x/sp
signoff run signoff/lna_core.toml
make rules
```

The sp figures of this record were taken with the merged devices at
pre_layout=1 (a stand-in while the merge was being changed), before and
after the change. DRC and LVS pass and `make rules` counts no violation.

## Figures

Sum of Magic's capacitors on each net (fF).

| Net | before | attempt |
|---|---|---|
| Z | 82.1 | 74.8 |
| Y | 159.2 | 158.5 |
| FG | 61.0 | 60.7 |
| G | 63.6 | 63.4 |
| GP | 54.2 | 53.6 |

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| least S21, 0.3 to 2.2 GHz (dB) | before | 11.52 | 10.01 | 10.85 | 11.45 |
| | attempt | 11.57 | 10.07 | 10.90 | 11.48 |
| S21 at 1 GHz (dB) | before | 13.09 | 12.92 | 12.19 | 12.14 |
| | attempt | 13.10 | 12.94 | 12.21 | 12.15 |

On the signed netlist (every finger's capacitance, `signoff sim
signoff/lna.toml sp`) the least S21 at ss_hot moved from 9.56 to 9.62 dB.
The change is kept. About 80% of Z's capacitance is in the devices and in
Cf itself, so the routes cannot give the 0.9 dB still missing at ss_hot.
