# s21_band, attempt 6: follower without body effect, more current, less at Z

## Change

Five steps on the signed netlist, each kept:

1. The default trim code raised to the reference of the earlier code 10
   (+7.5% in every current). The codes were re-spaced in lna_bias: 00 is
   the earlier default, 10 and 11 add 1% and 2.3%.
2. M6 in the kit's isolated p-well with its body on OUT, and narrowed from
   340 um to 272 um (32 fingers of 8.5 um). The box's junction is
   simulated from the kit's isolbox model in lna.spice.
3. M7 from 270 um to 260 um, which takes 4% off the follower's current so
   that the supply power at tt stays under 19 mW.
4. M4 from 203 um in 58 fingers to 160 um in 16 fingers of 10 um, with the
   drain straps of M4 and M5 in mid-row, which takes 42 fF off Z.
5. M5 from 110 um to 116 um, which takes part of M4's current off RL, so
   that the drop across RL at code 11 stays within 0.45 V at the hot
   1.08 V crossings (0.459 V before, 0.444 V after).

## Reason

The review of the honest extraction found that the band edge at ss_hot is
the pole at Z and FG (30 fF off FG gave +0.20 dB, off Z +0.17 dB), and that
body effect took about an eighth of the follower's gain. `make sensitivity`
on the design after step 1 gives the same picture: 10.08 dB as it stands,
10.27 with 30 fF off FG, 10.25 off Z, 10.10 to 10.12 off G, GS, GP, Y, YC
and SC, and 10.08 off Y1 or OUT.

## Runs

```
signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4
make sensitivity
make crossings
make mismatch_split
make signoff
```

## Figures

Least S21 from 0.3 to 2.2 GHz at ss_hot (dB), signed netlist, code 01,
after each step.

| Step | ss_hot band | Supply power at tt (mW) |
|---|---|---|
| before (attempt 5) | 9.62 | 17.67 |
| 1, current +7.5% | 10.08 | 18.94 |
| 2, M6 body on OUT at 272 um | 10.92 | 19.07 |
| 3, M7 at 260 um | 10.86 | 18.80 |
| 4, M4 at 160 um, short drain straps | 11.11 | 18.81 |
| 5, M5 at 116 um (RL drop at code 11) | 11.08 | 18.82 |

After step 5 the least S21 in the band is 12.60, 11.08, 11.83 and
12.35 dB at tt, ss_hot, ss_cold and ff_cold (`make signoff`), 11.08 dB or
more at every crossing (least at ss, wcs, 85 C, 1.08 V, which is ss_hot,
`make crossings`), and 10.49 dB in the worst of 10 mismatch samples at
ss_hot. S21 at 1 GHz is 11.86 dB at ss, bcs, -40 C, 1.08 V and 11.39 dB in
the worst of 20 samples there (`make mismatch_split`). The target of
10.5 dB at every corner and crossing is met, and s21_band is now a binding
row with s21_band_mismatch beside it.
