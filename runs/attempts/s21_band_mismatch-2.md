# s21_band_mismatch, attempt 2: the core's M3 and M7 fingers kept apart too

## Change

On top of attempt 1, the core's merged netlist keeps every finger on the
gates GS (M3, 58 fingers) and VBN (M7, 52 fingers) apart, in a copy
(`layout/merge_fingers.py build/extracted/lna_core.spice
build/extracted/lna_core.merged.spice --apart gs --apart vbn`, with the
option of attempt 1). Only the
netlist was changed, since the schematic would need M3 and M7 as 110
instances to match.

## Reason

After the bias, the next share is M3's own length draw, 0.113 dB of the
band at ss_hot, and M7's 0.044 dB. Kept apart, both fall by about 7 times.

## Runs

```
signoff sim signoff/lna.toml sp --corner ss_hot --samples 20 -j 8 --out build/run_hot2
signoff sim sweeps/crossings.toml sp --corner x_ss_bcs_cold_108 --samples 20 -j 8 --out build/run_x2
```

## Figures

Both blocks extracted, code 01, 20 samples as signoff draws them.

| Figure | attempt 1 | attempt 2 | target |
|---|---|---|---|
| ss_hot: nominal band (dB) | 11.162 | 11.158 | |
| ss_hot: band, worst sample (dB) | 10.622 | 10.249 | 10.65 |
| ss_hot: sigma of the band (dB) | 0.392 | 0.381 | |
| crossing: band, worst sample (dB) | 10.694 | 10.396 | 10.65 |
| crossing: sigma of the band (dB) | 0.269 | 0.268 | |
| crossing: S21 at 1 GHz, worst sample (dB) | 11.442 | 11.163 | 11.3 |

Not taken. The sigma hardly moves, since the bias's shares are larger
than M3's, while the 108 extra instances change every later draw, and the
new draws hold a worse least sample at both corners.
