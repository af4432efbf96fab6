# s21_band_mismatch, attempt 1: every reference and replica finger one instance

## Change

spice/lna_bias.spice gave MN1 as two instances of 7.5 um, MN2 as sixteen,
and MP4, M4R and M3R as three each, one instance per finger that
layout/lna_bias.py already draws. The layout is unchanged. make extracted
ran layout/merge_fingers.py with every finger on the gate nets NR, BS, BC
and BP left a device of its own (an `--apart` option of this attempt, since
replaced by `--split`), so the signed bias netlist held 56 devices in place
of 34 and every finger of those gates kept its own mismatch draw.

## Reason

The split by device (sweeps/mismatch_split.py, section 5.2 of the design
notes) puts the largest shares of the band's spread at ss_hot on MN1
(0.213 dB), M3R (0.165), MN2 (0.160) and MP1 (0.133), and the length draw,
which the kit makes once per instance with a sigma of 2 nm whatever the
area, gives most of MN1's, MN2's and M3R's. A merged 16-finger instance
moved the length of all 16 fingers as one. Kept apart, the length share of
an n-finger device falls by the square root of n. The currents, the
nominal figures and the power did not move.

## Runs

```
make extracted
signoff sim signoff/lna.toml sp --corner ss_hot --samples 20 -j 8 --out build/att1_hot
signoff sim sweeps/crossings.toml sp --corner x_ss_bcs_cold_108 --samples 20 -j 8 --out build/att1_x
signoff sim signoff/lna.toml power --corner tt --out build/pw
```

Before: the same on the netlist with the bias's fingers merged, in
build/mismatch_split/split/all (make mismatch_split).

## Figures

Both blocks extracted, code 01, 20 samples as `signoff sim --samples 20`
draws them (MOS, rsil and MIM).

| Figure | before | after | target |
|---|---|---|---|
| ss_hot: nominal least S21 in the band (dB) | 11.162 | 11.162 | |
| ss_hot: least S21 in the band, worst sample (dB) | 10.230 | 10.622 | 10.65 |
| ss_hot: sigma of the band (dB) | 0.452 | 0.392 | |
| ss, bcs, -40 C, 1.08 V: band, worst sample (dB) | 10.523 | 10.694 | 10.65 |
| the same: sigma of the band (dB) | 0.292 | 0.269 | |
| the same: S21 at 1 GHz, worst sample (dB) | 11.268 | 11.442 | 11.3 |
| supply power at tt (mW) | 18.821 | 18.821 | 19.4 |

The draws of the new netlist are not those of the old, so only the sigmas
compare. With 100 samples at ss_hot (`--samples 100`, in copies) the sigma
of the band is 0.387 dB before and 0.330 dB after, and the least of each
block of 20 samples is 10.23, 10.46, 10.47, 10.64 and 10.27 dB before and
10.62, 10.67, 10.59, 10.41 and 10.60 dB after.

Not taken. The 22 extra MOS devices made a P1dB run at tt 24% longer (274
against 221 s for its three runs on one core), and one `make signoff` took
19.3 min of wall time and 125 min of CPU on 8 cores, which leaves no room
for the rest of CI under 20 minutes. Attempt 4 keeps the sigma for a third
of the devices.
