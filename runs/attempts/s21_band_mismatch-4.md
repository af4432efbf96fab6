# s21_band_mismatch, attempt 4: MN1, MN2 and M3R parted into the schematic's instances

## Change

spice/lna_bias.spice gives MN1 as two instances of one 7.5 um finger, MN2
as four instances of four fingers (30 um each) and M3R as three instances
of one 10 um finger. The layout is unchanged. make extracted runs
layout/merge_fingers.py with `--split nr=4 --split bs=3`, which parts each
merged device on those gates into that many devices of equal finger count
(MN1 into its two fingers), so the signed bias netlist holds 40 devices in
place of 34, the same instances as the schematic. MP4 and M4R stay merged.

## Reason

Attempt 1 cut the sigma of the band at ss_hot from 0.387 to 0.330 dB (100
samples) but cost too much CPU. Of the length shares that it removed, MN2's
(0.149 dB for one sigma) falls to half with four instances in place of
sixteen, MN1's and M3R's as in attempt 1, and MP4's and M4R's are 0.020 dB
and less. The root sum of squares of the split by device predicts a sigma
2% above attempt 1's.

## Runs

```
make extracted
signoff sim signoff/lna.toml sp --corner ss_hot --samples 100 -j 8 --out build/grp_hot
signoff sim sweeps/crossings.toml sp --corner x_ss_bcs_cold_108 --samples 100 -j 8 --out build/grp_x
signoff sim signoff/lna.toml p1db --corner tt --samples 0 -j 1 --out build/p
```

The first 20 samples of a 100-sample run are those of `--samples 20`,
since each sample's seed is its index.

## Figures

Both blocks extracted, code 01, as signoff draws the samples.

| Figure | before | attempt 1 | attempt 4 | target |
|---|---|---|---|---|
| ss_hot: nominal band (dB) | 11.162 | 11.162 | 11.162 | |
| ss_hot: band, worst of samples 1 to 20 (dB) | 10.230 | 10.622 | 10.187 | 10.65 |
| ss_hot: band sigma, 100 samples (dB) | 0.387 | 0.330 | 0.327 | |
| ss_hot: worst of each block of 20 (dB) | 10.23 10.46 10.47 10.64 10.27 | 10.62 10.67 10.59 10.41 10.60 | 10.19 10.56 10.52 10.60 10.58 | |
| crossing: band, worst of samples 1 to 20 (dB) | 10.523 | 10.694 | 10.464 | 10.65 |
| crossing: band sigma, 100 samples (dB) | | | 0.215 | |
| crossing: S21 at 1 GHz, worst of samples 1 to 20 (dB) | 11.268 | 11.442 | 11.232 | 11.3 |
| P1dB run at tt, three runs on one core (s) | 221 | 274 | 229 | |

Taken, for the sigma of attempt 1 at 9% more P1dB time. The least of 20
fixed samples moves by up to 0.41 dB from one block of 20 to the next at
the same sigma, and a netlist with other instances draws other samples,
so samples 1 to 20 of this netlist miss all three targets while its
sigma is that of attempt 1. The targets stay open in signoff/pending.
