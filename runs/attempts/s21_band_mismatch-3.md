# s21_band_mismatch, attempt 3: the M3 and M7 replica paths at twice their area

## Change

On top of attempt 1, MP4, M4R and M3R go to six fingers (33 um, 28.2 um
and 60 um) and MP5 and M7R to two (22 um and 10 um), each at the density
of today, in a copy of the schematic. The layout was not redrawn: each
replica finger of the merged bias netlist was repeated once on the same
nets, which the extraction check of signoff compares with the schematic.

## Reason

The remaining bias shares at ss_hot after attempt 1 are threshold draws of
MN1, MP1, M3R and M7R, which only area cuts. At equal density each replica
doubles its current, about 0.19 mA for the M3 path and 0.12 mA for the M7
path at tt, inside the 19.4 mW budget.

## Runs

```
signoff sim signoff/lna.toml sp --corner ss_hot --samples 20 -j 8 --out build/run_hot3
signoff sim sweeps/crossings.toml sp --corner x_ss_bcs_cold_108 --samples 20 -j 8 --out build/run_x3
signoff sim signoff/lna.toml power --corner tt --out build/pw
```

## Figures

Both blocks extracted (the bias's replica fingers repeated in the netlist),
code 01, 20 samples as signoff draws them.

| Figure | attempt 1 | attempt 3 | target |
|---|---|---|---|
| ss_hot: nominal band (dB) | 11.162 | 11.162 | |
| ss_hot: band, worst sample (dB) | 10.622 | 10.520 | 10.65 |
| ss_hot: sigma of the band (dB) | 0.392 | 0.302 | |
| crossing: band, worst sample (dB) | 10.694 | 10.670 | 10.65 |
| crossing: sigma of the band (dB) | 0.269 | 0.199 | |
| crossing: S21 at 1 GHz, worst sample (dB) | 11.442 | 11.409 | 11.3 |
| supply power at tt (mW) | 18.821 | 19.181 | 19.4 |

Not taken. The sigma falls by a quarter at both corners, but the least of
the 20 new draws at ss_hot is lower than attempt 1's, so the target is
still missed, and the change needs the bias's replica rows redrawn. It is
the lever left for the gain step, with the power it costs.
