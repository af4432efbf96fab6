# s21_band, attempt 1: M5 at the shortest channel and Lg at 3.0 nH

## Change

The bleed device M5 from 165 um at L = 0.20 um in 15 fingers to 110 um at
L = 0.13 um in 10 fingers of the same 11 um, in spice/lna_comb.spice and
the MOS table of layout/lna_core.py (its row moved 3.6 um right so that its
gate pad stays where Rp's jog reaches it). The gate inductor from 2.6 nH to
3.0 nH in spice/lna.spice and spice/lna_lg.spice. The planted fault
sense_finger_slip was rebased on the new context line.

## Reason

On the netlist that keeps every finger's capacitance the least S21 from
0.3 to 2.2 GHz is 8.84 dB at ss_hot. A probe of the node gains at ss_hot
gave v(Y)/v(G) falling from 8.5 at 0.3 GHz to 3.3 at 2.2 GHz and v(Z)/v(G)
from 8.7 to 3.8, with v(G) peaking to 1.36 and the follower flat at 0.60.
M5's gate GP follows G through Cp while Z swings about eight times G in
antiphase, so M5's gate-drain capacitance (64 fF at ss_hot) loads G about
nine times over and Z once. At L = 0.13 um the same current needs a third
less width. With less capacitance at G, Lg at 3.0 nH puts the input's
resonance nearer the band edge and takes S11 lower at both ends.

## Search

The single changes below were tried first on a stand-in: the schematic
(kit devices, pre-layout overlap kept) with the extracted wiring
capacitance of the nine RF nets (design notes, section 6) lumped to VSS, in
a copy, with `signoff sim signoff/lna.toml sp noise power --schematic`. On
the design as it stood the stand-in read 9.08 dB at ss_hot, against 8.84 dB
on the netlist that keeps every finger's capacitance.

| Change | Least S21 in the band at ss_hot (dB) | Other |
|---|---|---|
| none | 9.08 | |
| M2 at L = 0.13 um, 330 um | 9.01 | |
| M1C at 240 um | 9.14 | |
| M4 at 150 um | 9.00 | |
| M6 at 250 um | 9.10 | |
| Lg at 3.0 nH | 9.15 | S11 at ss_hot from -8.99 to -9.94 dB |
| Lg at 2.2 nH | 8.97 | |
| Rc at 4, 5, 6 units | 9.18, 9.24, 9.28 | NF at ss_hot 3.09, 3.19, 3.29 dB |
| M2 at 600 um (more I1) | 9.09 | 18.73 mW at tt |
| M7 at 220 um, M2 at 600 um | 8.78 | |
| M7 at 220 um, M3 at 700 um | 9.12 | S11 at ss_hot -8.32 dB |
| RL at 7 units | 9.31 | attempt 3 |
| M5 at L = 0.13 um, 110 um | 9.76 | |
| M5 at L = 0.13 um, 80 um | 9.85 | S11 at ss_hot -8.26 dB |
| M5 at L = 0.13 um, 60 um | 9.86 | S11 at ss_hot -7.81 dB |
| M5 at 110 um and Lg at 3.0 nH | 9.87 | S11 at ss_hot -9.30 dB |
| the same and Lg at 3.4 nH | 9.94 | S21 at ff_cold 12.10 dB, S11 -10.03 dB |
| the same and Cc left out (Rc DC-coupled), M2 at 380 um | 9.89 | a change of topology, not taken |

M5 at 110 um and Lg at 3.0 nH was taken: narrower M5 costs S11 at ss_hot
for less than 0.1 dB, and Lg beyond 3.0 nH costs S21 at ff_cold.

## Runs

```
make extracted
signoff sim signoff/lna.toml sp noise power --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out build/x/h1
signoff sim sweeps/per_finger.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/runs/per_finger
signoff run signoff/lna_core.toml
```

## Figures

Merged netlist with every finger's capacitance (before: the same sp run on
the design before the change).

| Figure | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| least S21, 0.3 to 2.2 GHz (dB) | before | 10.75 | 8.84 | 10.13 | 11.26 |
| | attempt | 11.29 | 9.56 | 10.63 | 11.36 |
| S21 at 1 GHz (dB) | before | 13.06 | 12.69 | 12.13 | 12.27 |
| | attempt | 12.99 | 12.76 | 12.11 | 12.08 |
| S11 worst (dB) | attempt | -15.86 | -11.01 | -16.31 | -10.64 |
| NF (dB) | attempt | 2.55 | 3.02 | 2.23 | 2.22 |
| -3 dB bandwidth (GHz) | attempt | 2.64 | 2.15 | 2.71 | 3.32 |
| supply power (mW) | attempt | 17.67 | | | |

Magic's per-finger netlist gives the same least S21 within 0.01 dB (9.55 dB
at ss_hot) and S21 at 1 GHz within 0.01 dB. DRC and LVS pass. The change is
kept. It lifts the band by 0.5 to 0.7 dB at tt, ss_hot and ss_cold, and
the least S21 at ss_hot stays 0.94 dB short of the 10.5 dB target and
0.44 dB short of the s21_band row's 10 dB.
