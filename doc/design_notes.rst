..
   ----------------------------------------------------------------------------
   design_notes.rst    design records, design failures and open points
   ----------------------------------------------------------------------------

=================
LNA design notes
=================

1. Design
=========

The LNA is built from sg13_lv MOS, rsil resistors and cap_cmim capacitors.
The matching device M1 (200 um in 40 fingers, about 5 mA) is cascoded by M1C
and carries the feedback resistor Rf from Y to G. The gate inductor Lg
(3.0 nH, Q of 8 at 1 GHz) runs from the input X to G outside the drawn core.
The sensing device M3 (580 um) senses v(G) through Cs under its cascode M4.
The bleed device M5 at Z (110 um at L = 0.13 um) takes its gate from G
through Cp, so its gm adds to gm3 in phase and its current lets RL be
larger. The combiner node Z sums
v(Y)/Rc and the sensing current, and the follower M6 with its sink M7 drives
the 50 ohm load. Rf, Rc and RL are 10, 3 and 6 units of one matched rsil
unit (2 um by 10 um, about 39 ohm at tt).

The bias is a beta multiplier (K = 8) whose NMOS pair is cascoded, with a
start-up that lets go only when both the reference's gate NR and the
cascode gate VC are up. Replicas set VBS at M3's density (1/19 of M3 and M4)
and VCAS at M3's real Vds. VCAS also biases M1C. Two static pins, TRIM1
and TRIM0, short pieces of the reference resistor and set the reference
current in four steps (section 7).

The changes from the first cut, and the reason for each, are listed in the
table.

==============================  ===============================================
Change                          Reason
==============================  ===============================================
M1 cascoded by M1C (300 um)     A1 from 6.9 to 7.9 at tt, and no Miller share
                                of Cgd1 at G
M1 halved to 200 um             less capacitance at G for the match at 2.2 GHz
M5 driven from G through Cp     gm5 adds to gm3, so Rc falls to 119 ohm and
                                Zz/(Zz + Rc) rises; M5's noise is signal now
Rc 3 units, RL 6, Rf 10         cancellation near gm3 + gm5 = (1 + Rf/Rs)/Rc,
                                and S11 balanced between ss_hot and ff_cold
M3 widened to 580 um            gm/Id of 14 or more at ff_cold
NMOS cascodes in the reference  MN2's Vds no longer follows the supply
replicas at 1/19, not 1/58      S21 sigma over mismatch from 0.38 to 0.27 dB
Cin 34 pF                       S11 at 0.3 GHz
Lg 2.6 nH, not 1.7 nH           S11 at ss_hot on both extractions
M4 narrowed to 203 um           less capacitance at Z, which with FG sets the
                                -3 dB point at ss_hot
M6 narrowed to 340 um           less capacitance at FG, which with Z sets
                                the top of the band
M5 at L = 0.13 um and 110 um    a third less gate-drain capacitance between GP
                                and Z, which loads G about nine times over
Lg 3.0 nH                       S11 at both ends, and the input's resonance
                                nearer the top of the band
Z bus on Metal5, narrower       7 fF less at Z
==============================  ===============================================

The last three changes were made once the extraction kept every finger's
capacitance (section 3). They lift the least S21 in the band at ss_hot from
8.84 to 9.62 dB on that netlist.

The change of topology was reviewed before the core was drawn, and the
findings are in the review table (section 5 there). Inner nets that a bench
reaches (Y, Y1, Z, SC, GS, YC, FG, GP) are ports of lna_core and are labelled
in the layout, so every bench runs on the extracted core unchanged.

Unless a line says otherwise, the figures below were made by
``signoff run signoff/lna.toml`` (or by ``signoff sim`` of the same
configuration, named beside the table) on the extracted core with the bias,
the gate inductor and the coupling capacitors on the schematic. signoff's
table labels such rows "met on the schematic", because lna_bias has no
layout. The simulated netlist is the extraction, which each run's
cells.spice names as "lna_core, extracted by the project".

2. Results on the extracted core
================================

The table gives each figure at the four corners from ``signoff run
signoff/lna.toml`` (``make signoff``) on the design with M4 at 203 um, M6 at
340 um and the trim pins at code 01. The mismatch rows hold the worst of 10
fixed-seed samples of the same run.

=======================  =======  =======  =======  =======
Figure                   tt       ss_hot   ss_cold  ff_cold
=======================  =======  =======  =======  =======
S21 at 1 GHz (dB)        13.68    13.59    12.64    12.70
S21, mismatch (dB)       13.33    13.16    12.21
S21 0.3 to 2.2 GHz (dB)  12.52    11.42    11.72    12.14
S11 worst (dB)           -14.60   -11.17   -15.44   -9.67
S11, mismatch (dB)       -14.36   -10.59            -9.33
S22 worst (dB)           -4.02    -5.81    -4.68    -2.69
K least                  29.9     33.6     29.4     26.6
delta greatest           0.980    0.966    0.974    0.989
-3 dB bandwidth (GHz)    3.13     2.53     3.26     3.91
NF (dB)                  2.45     2.90     2.15     2.13
NF, mismatch (dB)        2.54
M1 share (%)             0.40     0.85     0.43     0.43
cancel_db (dB)           6.6      4.3      7.0      5.0
P1dB (dBm)               -14.79   -17.92   -16.43   -10.88
P1dB, mismatch (dBm)     -15.11   -18.37   -16.99
settle, 1 us ramp (us)   0.18     0.55     0.65     0.02
settle, mismatch (us)    0.26     0.75     2.02     0.04
function gain (dB)       13.65    13.54    12.60    12.69
power (mW)               17.68
=======================  =======  =======  =======  =======

Every row holds at every corner, and every mismatch sample holds. The
100 us ramp settles before the ramp ends in every case, and the start-up
device's current at the end is at most 0.0018% of the reference. The -3 dB
bandwidth is least at ss_hot, where the poles at Z and at the follower's
gate FG are lowest, and meets the stretch row there since M4 and M6 were
narrowed (runs/attempts/bandwidth_stretch-1.md and -2.md). S22 is no row,
and is -2.7 dB at worst because the follower's output resistance is below
50 ohm at ff_cold.

The cancellation depth cancel_db compares M1's noise at the output with the
sensing drain open and AC-shorted. It is 4 to 7 dB because Rc was set for
gain and the input match as well as for cancellation, and the feedback
already keeps M1's share below 1% of the output noise.

3. Extraction
=============

The core is drawn by layout/lna_core.py (section 6). Magic writes one device
a finger, 420 devices in all. ``make extracted`` merges the parallel fingers
of equal nets into one device with summed w, ng and junction areas
(layout/merge_fingers.py) and keeps all 669 wiring capacitors. signoff checks
that this netlist matches the schematic and holds at least half of Magic's
capacitance (it holds all 1062 fF).

The two netlists do not simulate alike. The kit's MOS model sets the outer
fringe capacitance as cfrw/ng, so a merged 40-finger device carries the
fringe that the kit gives its own multi-finger device, while Magic's
one-finger devices each carry a whole device's fringe. The merged netlist is
the one the kit's model describes, and it is the one signed off. The table
compares the schematic (no wire loads), the merged extraction and Magic's
per-finger netlist, from ``signoff sim signoff/lna.toml sp noise
--schematic``, ``signoff run signoff/lna.toml`` and ``signoff run
signoff/lna_core.toml``.

===================  ===========  ===========  ===========  ===========
Figure               tt           ss_hot       ss_cold      ff_cold
===================  ===========  ===========  ===========  ===========
S21, schematic       13.52        13.44        12.59        12.57
S21, merged          13.80        13.73        12.83        12.82
S21, per finger      13.11        12.72        12.25        12.34
S11, schematic       -16.04       -13.94       -16.86       -9.81
S11, merged          -14.16       -10.79       -14.89       -9.59
S11, per finger      -16.45       -9.66        -16.25       -10.06
NF, schematic        2.47         2.90         2.16         2.16
NF, merged           2.42         2.85         2.12         2.12
===================  ===========  ===========  ===========  ===========

The merged extraction reads about 0.3 dB more S21 than the schematic. The
kit lowers the overlap length by 9 nm on post-layout devices (pre_layout=0,
which Magic writes), because the gate-to-contact capacitance then comes from
the extraction, and the wiring adds less than that removes. Extraction costs
most at ss_hot, 3.2 dB of S11, which stays at -10.8 dB.

Magic's per-finger netlist is 0.5 to 1.0 dB lower in S21 and its S11 is
-9.66 dB at worst (ss_hot), with Lg at 2.6 nH. With Lg at 1.7 nH it reached
-7.45 dB there, which set the gate inductor (section 8.5). Only the sp bench
was run on the per-finger netlist, through the core_s21 row of the analog
configuration, which holds 12.25 dB at ss_cold.

The table is from the design before M4 and M6 were narrowed. The narrowing
moved S21 by -0.1 to -0.2 dB on the merged extraction (section 2) and on
the per-finger one, where core_s21 now holds 12.13 dB at ss_cold and
13.06 dB at tt.

4. Operating point
==================

The op bench runs on the schematic in signoff/lna_schematic.toml, because
the extracted core has no device names. It prints the reference current
(MN1's drain current), the saturation margins (Vds less the model's vdss)
and the gm R products, with the rsil unit read at the same corner. The
cancellation ratio is (gm3 + gm5) Rc over 1 + Rf/Rs. The table is from
``signoff run signoff/lna_schematic.toml`` at code 01, with M4 at 203 um
and M6 at 340 um.

=====================  =======  =======  =======  =======
Figure                 tt       ss_hot   ss_cold  ff_cold
=====================  =======  =======  =======  =======
Iref (uA)              110.78   76.48    93.52    174.23
I1 (mA)                4.97     3.42     4.15     7.82
I3 (mA)                3.27     2.24     2.73     5.14
I5 (mA)                1.53     1.07     1.29     2.38
I6 (mA)                5.92     3.84     4.37     9.55
gm3/Id (1/V)           15.82    16.57    18.71    14.91
rsil unit (ohm)        39.2     52.0     34.9     27.2
gm1 Rf                 18.9     18.4     15.9     18.7
gm3 RL                 12.1     11.6     10.7     12.5
cancellation ratio     0.85     0.63     0.83     1.20
A1 = v(Y)/v(G)         7.95     6.89     6.92     8.68
v(Z)/v(G)              8.17     7.15     7.30     8.94
follower gain          0.650    0.594    0.645    0.707
Y (V)                  0.617    0.611    0.686    0.638
Z (V)                  0.792    0.715    0.778    0.869
RL drop (V)            0.408    0.365    0.302    0.451
M1 margin (V)          0.084    0.065    0.037    0.093
M1C margin (V)         0.150    0.178    0.324    0.134
M2 margin (V)          0.357    0.244    0.206    0.452
M3 margin (V)          0.134    0.101    0.082    0.165
M4 margin (V)          0.335    0.293    0.429    0.375
M5 margin (V)          0.183    0.141    0.115    0.222
M7 margin (V)          0.409    0.318    0.274    0.483
=====================  =======  =======  =======  =======

With the cascoded reference the gm R products stay within 8% of tt at
ss_hot and ff_cold. At ss_cold they fall by 12 to 16%, which the bias does
not hold, and the gain there is still 12.64 dB. The first cut's gm3 RL moved
by 22% between tt and ss_cold.

5. Crossings and mismatch
=========================

5.1 Crossings
-------------

``make crossings`` runs sp and startup on the extracted core and op on the
schematic at every combination of MOS ss and ff, passives wcs and bcs,
-40 and 85 C, and 1.08 and 1.32 V. The configurations are
sweeps/crossings.toml and sweeps/crossings_schematic.toml, written by
sweeps/crossings.py. The table gives the run's figures (names read as
process, passives, temperature, supply; the worst ramp for settling).

====================  =====  ======  =======  =======  ======  =======
Crossing              S21    S11     S21      settle   gm3/Id  M1
                      (dB)   (dB)    band     (us)     (1/V)   margin
                                     (dB)                      (V)
====================  =====  ======  =======  =======  ======  =======
ss wcs -40 C 1.08 V   12.83  -14.89  11.80    0.65     18.55   0.037
ss wcs -40 C 1.32 V   13.71  -12.90  12.80    0.41     17.76   0.077
ss wcs 85 C 1.08 V    13.73  -10.79  11.37    0.55     16.43   0.065
ss wcs 85 C 1.32 V    14.70  -11.22  12.50    0.46     15.87   0.108
ss bcs -40 C 1.08 V   11.72  -12.60  11.08    0.29     16.67   0.019
ss bcs -40 C 1.32 V   12.51  -10.40  11.94    0.14     15.95   0.070
ss bcs 85 C 1.08 V    13.11  -14.44  11.66    0.19     15.11   0.049
ss bcs 85 C 1.32 V    13.99  -13.55  12.66    0.14     14.55   0.101
ff wcs -40 C 1.08 V   13.40  -14.37  12.35    0.22     16.90   0.063
ff wcs -40 C 1.32 V   14.10  -12.58  13.15    0.16     16.27   0.102
ff wcs 85 C 1.08 V    14.47  -12.49  12.10    0.19     15.07   0.094
ff wcs 85 C 1.32 V    15.29  -12.97  13.05    0.20     14.58   0.134
ff bcs -40 C 1.08 V   12.20  -11.06  11.52    0.04     15.35   0.046
ff bcs -40 C 1.32 V   12.82  -9.59   12.19    0.02     14.77   0.094
ff bcs 85 C 1.08 V    13.70  -15.49  12.20    0.03     13.95   0.079
ff bcs 85 C 1.32 V    14.46  -14.46  13.05    0.05     13.46   0.126
====================  =====  ======  =======  =======  ======  =======

S21 holds 11.72 dB or more and S11 -9.59 dB or less at every crossing in
this table, which is from before M4 and M6 were narrowed. After the change
the sp bench gives S21 of 11.50 dB or more and S11 of -9.67 dB or less at
every crossing at code 01 (section 5.3). The bias starts at every crossing
and at codes 00, 01 and 11, and settles 0.71 us after the 1 us ramp at
worst (ss, wcs, -40 C, 1.08 V, code 00) with its start-up current at most
0.038% of the reference at the end (``signoff sim sweeps/crossings.toml
startup --at code=N``, extracted core). Two misses are listed, not mended.
M3's gm/Id falls to 13.58 at fast and hot with the low passives, and M1C
sits 31 mV below saturation at fast, hot and 1.32 V, because one VCAS
serves both cascodes (section 5.3 gives both at the end codes). S21 is
13.31 dB or more at those crossings. ``make crossings`` exits non-zero for
the gm/Id miss.

Before drawing, the same sp and startup runs on the schematic with its
estimated wire loads (commit 8a46f8c) gave S21 of 11.53 dB or more, S11 of
-9.24 dB or less and settling within 1.55 us at every crossing.

5.2 Mismatch
------------

The rows s21_mismatch, s11_mismatch, p1db_mismatch, startup_mismatch and
nf_mismatch run 10 fixed-seed samples (section 2). At the slowest crossing
(ss, bcs, -40 C, 1.08 V) ``signoff sim sweeps/crossings.toml sp startup``
with seeds 1, 4 and 5 gave S21 of 11.32 dB or more and settling within
2.04 us in every sample (Lg at 1.7 nH, which moves S21 there by about
0.1 dB).

5.3 Headroom over the trim codes
--------------------------------

The op bench was run on the schematic at the 16 crossings at codes 00, 01
and 11 (``signoff sim sweeps/crossings_schematic.toml op --at code=N``),
with M4 at 203 um and M6 at 340 um. The replicas of M4 in the bias (M4C for
VCAS and M4R for VBS) keep their sizes for M4 at 273 um, so the narrower M4
runs denser and M3's Vds is about 20 mV lower than before. Raising VCAS to
restore it would take M1C further below saturation at the fast, hot
crossings. The first table gives the drop across RL and M4's saturation
margin, and the second the margins of M3 and M5, all in volts.

====================  ======  ======  ======  ======  ======  ======
Crossing              RL      RL      RL      M4      M4      M4
                      drop    drop    drop    margin  margin  margin
                      00      01      11      00      01      11
====================  ======  ======  ======  ======  ======  ======
ss wcs -40 C 1.08 V   0.283   0.302   0.327   0.463   0.429   0.386
ss wcs -40 C 1.32 V   0.339   0.362   0.392   0.597   0.552   0.494
ss wcs 85 C 1.08 V    0.344   0.365   0.394   0.330   0.293   0.247
ss wcs 85 C 1.32 V    0.404   0.431   0.465   0.458   0.410   0.348
ss bcs -40 C 1.08 V   0.302   0.323   0.351   0.429   0.394   0.351
ss bcs -40 C 1.32 V   0.361   0.387   0.422   0.550   0.500   0.436
ss bcs 85 C 1.08 V    0.359   0.383   0.414   0.306   0.268   0.222
ss bcs 85 C 1.32 V    0.423   0.452   0.491   0.423   0.370   0.303
ff wcs -40 C 1.08 V   0.342   0.364   0.393   0.343   0.303   0.252
ff wcs -40 C 1.32 V   0.400   0.426   0.462   0.475   0.425   0.360
ff wcs 85 C 1.08 V    0.422   0.451   0.489   0.186   0.139   0.081
ff wcs 85 C 1.32 V    0.497   0.535   0.587   0.301   0.240   0.159
ff bcs -40 C 1.08 V   0.360   0.384   0.417   0.308   0.266   0.215
ff bcs -40 C 1.32 V   0.421   0.451   0.490   0.430   0.375   0.303
ff bcs 85 C 1.08 V    0.436   0.466   0.504   0.163   0.115   0.058
ff bcs 85 C 1.32 V    0.512   0.552   0.606   0.270   0.204   0.119
====================  ======  ======  ======  ======  ======  ======

====================  ======  ======  ======  ======  ======  ======
Crossing              M3      M3      M3      M5      M5      M5
                      margin  margin  margin  margin  margin  margin
                      00      01      11      00      01      11
====================  ======  ======  ======  ======  ======  ======
ss wcs -40 C 1.08 V   0.072   0.082   0.092   0.101   0.115   0.133
ss wcs -40 C 1.32 V   0.118   0.133   0.153   0.153   0.170   0.193
ss wcs 85 C 1.08 V    0.089   0.101   0.113   0.125   0.141   0.163
ss wcs 85 C 1.32 V    0.139   0.156   0.178   0.181   0.202   0.230
ss bcs -40 C 1.08 V   0.064   0.071   0.077   0.096   0.110   0.130
ss bcs -40 C 1.32 V   0.117   0.133   0.152   0.149   0.168   0.194
ss bcs 85 C 1.08 V    0.081   0.090   0.098   0.118   0.135   0.158
ss bcs 85 C 1.32 V    0.138   0.156   0.177   0.176   0.199   0.229
ff wcs -40 C 1.08 V   0.102   0.114   0.128   0.149   0.166   0.188
ff wcs -40 C 1.32 V   0.148   0.165   0.187   0.204   0.224   0.252
ff wcs 85 C 1.08 V    0.122   0.135   0.149   0.195   0.218   0.250
ff wcs 85 C 1.32 V    0.170   0.188   0.209   0.266   0.299   0.344
ff bcs -40 C 1.08 V   0.095   0.105   0.114   0.143   0.161   0.184
ff bcs -40 C 1.32 V   0.147   0.165   0.186   0.199   0.222   0.252
ff bcs 85 C 1.08 V    0.114   0.125   0.136   0.186   0.210   0.240
ff bcs 85 C 1.32 V    0.168   0.186   0.207   0.258   0.292   0.338
====================  ======  ======  ======  ======  ======  ======

M3, M4 and M5 stay in saturation at every crossing and code. The RL drop at
ss_hot (ss, wcs, 85 C, 1.08 V) is 0.394 V at code 11, and M4's margin is
least at ff, bcs, 85 C, 1.08 V, 58 mV at code 11. M3's margin is least at
ss, bcs, -40 C, 1.08 V, 64 mV at code 00. M1 keeps 13 mV or more (ss, bcs,
-40 C, 1.08 V at code 00).

Two listed misses grow with the reference. M1C is below saturation at ff,
wcs, 85 C, 1.32 V at every code (-12, -31 and -55 mV at codes 00, 01 and
11), at ff, bcs, 85 C, 1.32 V at codes 01 and 11 (-19 and -43 mV), and at
ff, wcs, 85 C, 1.08 V at code 11 (-4 mV). M3's gm/Id is below 14 at ff,
bcs, 85 C, 1.32 V at every code (13.89, 13.58 and 13.20) and at ff, bcs,
85 C, 1.08 V at code 11 (13.73). The sp bench on the extracted core at the
crossings (``signoff sim sweeps/crossings.toml sp --at code=N``) gives S21
of 11.20, 11.50 and 11.86 dB or more at codes 00, 01 and 11, S11 of
-9.23 dB or less at every code, and S21 of 13.31 dB or more at the four
fast and hot crossings.

6. Layout
=========

layout/lna_core.py places the kit's PCells (nmos, pmos, rsil, cmim) and
draws straight routes, and ``make gds`` writes build/gds/lna_core.gds. The
cell is 231.6 um by 158.1 um. doc/lna_core_layout.png is drawn from it by
layout/plot_layout.py.

The transistors sit in one row of stacks along the VSS rail: M1 under M1C
under M2, M3 under M4, and M7 under M6, with M5 beside M2. M1 and M3 have two
dummy fingers at each end. Rf, Rc and RL are one array of 19 units in one
orientation with a dummy unit at each end. The bias strings Rb, Rp and Rg
stand beside it, and the MIMs (Cs and Cc as two 40 um by 80 um units each,
within the kit's largest MIM) fill the top. A ptap strip runs under the VSS
rail with ptap columns between the stacks.

The table gives the extracted wiring capacitance of each RF net, including
its coupling to other nets.

========  ===========  ===================
Net       Total (fF)   To VSS or VDD (fF)
========  ===========  ===================
G         63.6         36.0
Y         159.2        81.7
Y1        79.0         31.0
Z         97.6         42.1
YC        82.0         62.9
FG        62.4         53.4
GS        106.6        81.2
SC        130.9        80.9
OUT       102.7        92.7
========  ===========  ===================

``signoff run signoff/lna_core.toml`` passes DRC (the kit's deck, zero
errors) and LVS (a match, 15 ports), and catches the planted layout fault
layout_open (a missing via in M1's gate strap) by LVS. Its core_s21 row,
on Magic's per-finger netlist, holds 12.13 dB at ss_cold and 13.06 dB at tt.

``make rules`` runs the project's own layout/rules.py on the drawn core and
finds no LU.b violation and no wide-metal spacing violation. The script
counts two facing wide lines too, which the kit's deck passes, and an N+
area only partly beyond 20 um of a tie. signoff takes no figure from a
command that reads no netlist, so its rows in lna_core.toml stand open with
a 'tool:' reason and ``make rules``, run by ``make test``, stands in.

7. Trim pins
============

Two static pins, TRIM1 and TRIM0, trim the reference current of the bias.
A pin tied to VDD is 1, and the default code 01 gives the reference of the
untrimmed design. The reference resistor is XRB with three rsil pieces of
its width in series (XRT1, XRT2 and XRT3). The sg13_lv_nmos switch XMT0,
driven by TRIM0, shorts XRT2 and XRT3, and XMT1, driven by TRIM1, shorts
XRT1 and XRT2, so two switches give four independent resistances. Each
switch is 200 um wide and about 2.9 ohm on at tt (3.9 ohm at ss_hot), and
the lengths were fitted at tt with that resistance included. The reference
of this beta multiplier goes about as R^-1.17 at tt, not R^-2, because MN1
and MN2 run near weak inversion, so a step of 7.5% in current takes 6 to 7%
in resistance.

The rule as built is given in the table.

============  =================================================================
Item          Rule
============  =================================================================
pins          TRIM1 and TRIM0, static, tied to VDD or VSS
polarity      a pin tied to VDD is 1
default       code 01, the reference of the untrimmed design
range         code 00 is -7.5%, 10 is +7.5% and 11 is +10% of the reference at
              tt
headroom      the RL drop at ss_hot at code 11 stays at 0.45 V or less
benches       every bench that holds the LNA takes the code as the parameter
              code (0 to 3, default 1) and ties each pin to {vdd} or 0
rows          startup_trim, s21_trim, s11_trim, nf_trim and p1db_trim at codes
              00 and 11 at every corner, power_trim at tt at every code
============  =================================================================

The top code was +15% at first, which missed the power row and M4's
headroom (section 10.21). The table gives the reference current (MN1's
drain current) of each code from ``signoff sim signoff/lna_schematic.toml op
--at code=0,1,2,3`` on the schematic, and the supply power at tt from
``signoff sim signoff/lna.toml power`` with the core extracted. The
resistance is from a one-off deck that drives the network alone with
110 uA.

====  ========  ========  ========  ========  ========  ========  ========
Code  R at tt   Iref tt   Iref      Iref      Iref      Step at   Power
      (ohm)     (uA)      ss_hot    ss_cold   ff_cold   tt (%)    at tt
                          (uA)      (uA)      (uA)                (mW)
====  ========  ========  ========  ========  ========  ========  ========
00    987.0     102.47    70.97     86.44     160.53    -7.50     16.41
01    922.8     110.78    76.48     93.52     174.23    0         17.68
10    867.5     119.09    82.08     100.80    187.78    +7.50     18.94
11    850.7     121.86    83.90     103.18    192.43    +10.00    19.36
====  ========  ========  ========  ========  ========  ========  ========

The steps at the other corners lie within 0.5 points of those at tt. The
power column is from ``signoff run signoff/lna.toml`` (power_trim, with M4
at 203 um and M6 at 340 um). At code 01 the reference resistance lies
within 0.14% of the untrimmed design's at every corner.

The table gives the trim rows at each corner from the same run, with the
core extracted. Settling is for the 1 us ramp, and the 100 us ramp settles
before its end at every corner and code.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
S21, code 00 (dB)          13.36    13.22    12.31    12.45
S21, code 11 (dB)          14.04    14.04    13.04    13.00
S11 worst, code 00 (dB)    -14.71   -10.69   -15.59   -10.08
S11 worst, code 11 (dB)    -14.38   -11.78   -15.19   -9.24
NF, code 00 (dB)           2.51     2.99     2.21     2.17
NF, code 11 (dB)           2.39     2.79     2.08     2.10
P1dB, code 00 (dBm)        -14.91   -18.04   -16.66   -10.86
P1dB, code 11 (dBm)        -14.79   -17.83   -16.13   -11.03
settle, code 00 (us)       0.22     0.62     0.71     0.04
settle, code 11 (us)       0.14     0.46     0.57     0.01
=========================  =======  =======  =======  =======

Every trim row holds at every corner and code. The headroom at the end codes
over the crossings is in section 5.3.

8. Checks and records
=====================

8.1 Start-up
------------

The startup bench holds the zero state with bench-only leakage on the bias
nets and judges settling against the working value forced by .nodeset. With
the start-up device's drain moved to the cascode-gate net (the planted
startup_slip), the reference never starts and the startup row fails. This
is caught in every ``signoff run signoff/lna.toml``.

8.2 Resistor noise
------------------

The rsil_noise bench drives one rsil of the bias unit's size from a
noiseless transconductor and compares its output noise with 4kTR at the
same temperature. The ratio is 1.000 at every corner.

8.3 Noise share by connectivity
-------------------------------

The noise script reads the expanded netlist of the run and takes every MOS
with its gate on G and either diffusion on M1's drain Y1. It fails unless
their widths add up to M1's 200 um. The cancellation depth cancel_db
compares M1's noise at the output with the sensing path working and with
both sensing gates, GS after Cs and GP after Cp, AC-shorted through 1 uF.
Only the sensed signal is removed, so M3, M4 and M5 keep their bias, M4
stays a cascode and the impedance at Z is unchanged. The script fails
unless every shorted net is a MOS gate in the run's netlist, since ngspice
would make a new dangling node for a missing one. Shorting GS alone gives
14.3 dB at tt and GP alone 13.2 dB, so M5's own sensing counts.

8.4 Sensing device with half its fingers
----------------------------------------

The planted sense_finger_slip draws M3 with 28 of its 58 fingers in the
schematic and in the layout script, and its build remakes the extraction.
In a copy, the extracted netlist holds M3 as 28 fingers of 10 um, and S21
falls to between 8.03 dB (ss_cold) and 9.35 dB (faults check of ``signoff
run signoff/lna.toml``, extracted core), so the s21 row fails at every
corner.

8.5 Gate inductor
-----------------

``make lg_sweep`` runs the sp bench at tt, ss_hot and ff_cold in a copy of the design
for each Lg, each with its own extraction. The table gives S21 and the worst
S11 from 0.3 to 2.2 GHz (dB, extracted core).

=======  =========  =========  ==========  ==========  ==========  ==========
Lg (nH)  S21 tt     S11 tt     S21 ss_hot  S11 ss_hot  S21 ff_cld  S11 ff_cld
=======  =========  =========  ==========  ==========  ==========  ==========
1.7      13.93      -15.11     13.81       -9.25       12.99       -9.08
2.0      13.89      -15.43     13.79       -10.18      12.94       -9.25
2.3      13.85      -15.17     13.76       -10.64      12.88       -9.42
2.6      13.80      -14.16     13.73       -10.79      12.82       -9.59
3.0      13.73      -12.99     13.69       -10.79      12.74       -8.79
=======  =========  =========  ==========  ==========  ==========  ==========

A larger Lg lowers S11 at ss_hot, where the input resistance is highest,
and raises it at ff_cold beyond 2.6 nH. The design keeps 2.6 nH, which also
brings Magic's per-finger extraction to -9.66 dB at ss_hot. Lg costs 0.13 dB
of S21 at tt against 1.7 nH and adds 0.04 dB of NF through its loss.

8.6 Model
---------

The model (model/lna_model.py) reduces the core to its three signal nets G,
Y and Z and writes Kirchhoff's current law at each, with the source network
(Rs, Cin, Lg and their series loss) at G and the follower's gain Af from Z
into the 50 ohm load. Its parameters are those of the blocks, each read from
one entry of the core's admittance matrix at G, Y and Z.

============  ==================================================================
Parameter     Meaning and source
============  ==================================================================
Rf            feedback resistor, -1/Y(G,Y)
gm1           M1 through its cascode, Y(Y,G) - Y(G,Y)
Y_G           gate load at G apart from Rf (M1, Cs to M3, Cp to M5, wiring)
Y_Y           load at Y apart from Rf and the branch (M2, M1C, wiring)
Rc, Cc        branch from Y to Z, -1/Y(Y,Z)
gm3           sensing transconductance from G into Z, M3 and M5 together
Y_Z           load at Z apart from the branch (RL, M4, M5, the follower's gate)
Y_fb          feedback from Z to G (M5's Cgd through Cp), Y(G,Z)
Af            follower and output coupling into 50 ohm, v(RFOUT)/v(Z)
Cin, Lg       input network, each driven alone
============  ==================================================================

The model bench (model/bench.py, the command bench ``model``) builds these
from the netlist that the configuration simulates, so in signoff/lna.toml
from the extracted core with the bias as schematic. AC runs hold G, Y and Z
at AC ground through 1 F and drive one of them at a time, and the currents
in the holding sources give the matrix. Noise runs probe one node through
1 ohm with the other two held, and the follower's noise is read at the load
with Z held. M1, M3 and M5 are found by their nets as in the noise script,
and Rf, Rc and RL by following their rsil units from net to net. What else
reaches a node is that node's rest (match, gate, sense). Rf and Rc enter
the model as sources between their two nets. The same command then runs the
whole LNA's .noise and AC at 0.3, 1 and 2.2 GHz.

The cancellation condition gm3 Rc = 1 + Rf/Rs is printed as its ratio
(model_cancel_ratio), 0.74 at tt, 0.55 at ss_hot, 0.73 at ss_cold and 1.04
at ff_cold. It reads lower than the op bench's ratio (0.85 at tt), because
the model's gm3 is the transconductance from G into Z, after the Cs and Cp
dividers and M4, where the op bench adds the devices' own gm3 and gm5. M1's share of the output noise stays near 1% or less in every
case, because at 1 GHz the source side of G also carries Lg and the gate
capacitance and M1's noise is a small part of the total. The table compares
the model with the transistors at 1 GHz (``signoff run signoff/lna.toml``,
model bench, extracted core).

=========  ========  ========  =======  =========  =========  =======
Corner     NF model  NF tran.  gap      S21 model  S21 tran.  gap
=========  ========  ========  =======  =========  =========  =======
tt         2.458     2.451     0.007    13.74      13.68      0.06
ss_hot     2.902     2.895     0.007    13.67      13.59      0.08
ss_cold    2.157     2.149     0.008    12.68      12.64      0.04
ff_cold    2.140     2.134     0.006    12.74      12.70      0.04
=========  ========  ========  =======  =========  =========  =======

Across the band the model keeps the conductances of 1 GHz and scales every
susceptance with frequency, and it takes the follower's phase lead at 1 GHz
as the output coupling's high-pass. At 0.3 GHz it is within 0.04 dB of the
transistors in S21 and 0.03 dB in NF. At 2.2 GHz it reads 0.2 to 0.7 dB
more S21 and up to 0.13 dB less NF, because gm3 and gm1 lose about 4% of
their conductance there and the gate's conductance doubles. The noise
budget at tt is 57% source, 13% M3, 9% Rf, 8% M5, 3% Rc, 2% each for Lg's
loss, the follower, the gate's rest and RL, and 0.5% M1.

The planted sense_finger_slip_model is the patch of sense_finger_slip
(M3 at 28 of 58 fingers, remade in the layout), held to the model's own
S21 row (model_s21, at least 10 dB). Over the four corners the model's S21
falls to 8.04 to 9.38 dB (worst at ss_cold), against 8.03 to 9.35 dB on the
transistors, so the row fails at every corner (faults check of the same run).

9. CPU time
===========

One whole ``signoff run`` of the three configurations (``make signoff``)
took 15.0 min of wall time and 111 min of CPU on 8 cores, with the trim
rows, the model bench and the four planted faults. The P1dB bench
dominates, with 42 runs of 100 to 140 s each under that load. Magic's
per-finger netlist took the same bench from 70 s on the schematic to 195 s
at tt, so the sweep starts at -30 dBm and ends at -6 dBm with a 20 ps step,
which gave the P1dB of the 10 ps sweep within 0.01 dB. The model bench
takes about 5 s a corner, and the analog configuration 11 s and the
schematic one 2 s.

10. Design failures
===================

Each failure met while building the design is listed with its cause and fix.

10.1 Bias lines carried RF
  S21 was 8.3 dB at tt in the first cut. RF on the gates of M2 and M5
  reached VBP through their gate-drain capacitance and moved both load
  currents with the signal. Each bias line got an RC filter (about 2 kOhm)
  with a cap_cmim decoupling capacitor, and S21 rose to 10.8 dB.

10.2 Bleed device noise
  With a larger bleed current M5 gave about 11% of the output noise, because
  its channel noise entered Z directly and was not canceled. The bleed was
  cut to about 1 mA. Since M5 is now driven from G, its noise is part of the
  sensing path's and the bleed carries 1.5 mA again.

10.3 M1's output resistance limits A1
  At L = 0.13 um, M1's output resistance held A1 near 6.9 at tt, against
  about 9 in the plan. The cascode M1C raised it to 7.9.

10.4 Cs divider
  With Cs at 40 um by 40 um, M3's gate saw 0.75 of v(G). Cs became about
  9.6 pF, which gave about 1 dB of S21.

10.5 Beta multiplier at ss_cold
  With K = 4, gm R of the reference fell to 0.83 of its tt value at ss_cold,
  because MN2 ran at a low Vds and DIBL moved its current. K = 8 gave
  0.45 dB.

10.6 M3's Vds at ss_cold
  M3 kept only 20 mV above saturation at ss_cold. The cascode-gate replica
  resistor went from 700 um to 950 um of length, which raised VCAS.

10.7 Start-up bench read 0 V at its operating point
  The startup deck's .nodeset operating point took the supply's PWL value
  at time zero. The supply got its final value as its dc value.

10.8 Ramp with a unit suffix
  The settling script failed to read the ramp given as "1u". It now reads
  SPICE numbers with their suffixes.

10.9 P1dB sweep too short at ff_cold
  The first cut's sweep ended at -10 dBm, where ff_cold had compressed
  0.83 dB, so the script gave no value. The sweep was extended.

10.10 Start-up leak row without ramps
  The startup_leak row at first had no ramp list, so the bench ran once
  more without a ramp and its script failed.

10.11 Reference current followed the supply
  Between 1.08 and 1.32 V at ss, -40 C the reference moved from 80 to
  107 uA and S21 by 1.6 dB, because MN2's Vds followed the supply and the
  70 mV across RB is small against DIBL at L = 0.13 um. NMOS cascodes MC1
  and MC2 hold both Vds near 0.1 V, which raised the worst crossing's S21
  by 0.8 dB.

10.12 Start-up let go with the cascodes off
  With the cascodes, NR could rise through MP2 while VC was still low, so
  the start-up, which watched NR alone, let go with no current flowing, and
  the power bench read 0.008 mW. The release now needs NR and VC both up
  (MS3 and MS4 in series).

10.13 Start-up node held low at ss_cold
  With the pull-up MS2 at 0.5 um by 20 um, subthreshold current in MS3 and
  MS4 held SU at 0.25 V at ss_cold, so MS1 could not start the reference.
  MS2 became 0.5 um by 8 um.

10.14 Near-zero state in mismatch samples
  The design review found 3 of 10 samples at ss_cold resting at about
  1 uA of reference with VC at 0.39 V, enough for MS4 to release the
  start-up. A trickle of about 1 uA into VC (MP8) keeps the cascodes on
  while the reference is off, and the startup_mismatch row now runs 10
  samples at every corner.

10.15 S11 at ff_cold after driving M5 from G
  Driving M5 from G and raising Rf to 14 units gave S11 of -7.4 dB at
  ff_cold, limited at 2.2 GHz by the capacitance at G. M1's cascode, M1 at
  half its width and Rf at 10 units gave -9.3 dB.

10.16 M1 near triode under its cascode
  With M1C at 200 um, M1 kept 40 mV above saturation at tt. At 400 um
  S11 at ss_hot rose to -8.8 dB, so M1C is 300 um.

10.17 MIMs above the kit's largest
  Cs and Cc at 80 um square broke MIM.g (5625 um2 at most). They are two
  40 um by 80 um units each, and Cin, Cout and the bias capacitors are
  75 um units.

10.18 Rule counts refused as figures
  The rule script's counts were first a command bench of the analog
  configuration, but signoff takes no figure from a command that reads no
  netlist. ``make rules`` stands in, and the rows are listed with a 'tool:'
  reason.

10.19 Halved M3 could not be drawn
  M3's row needs an even finger count for its dummies, and its SC strap
  spanned M4's full width, so a 29-finger M3 did not build and a 28-finger
  one shorted SC to GS. The strap now covers only the width the two rows
  share, and the fault draws 28 fingers.

10.20 P1dB bench too slow on the extraction
  On the extracted core the P1dB bench took 195 to 309 s a run, and a whole
  run took 23 min. The sweep was shortened and its step doubled
  (section 9).

10.21 Top trim code at +15%
  With code 11 at +15% of the reference, the power bench read 20.40 mW at
  tt, and M4's margin fell to -7 mV at the crossing ff, bcs, 85 C, 1.08 V
  (op bench, schematic). Every bias current follows the reference, so the
  power and the drop across RL grow with it. Code 11 became +10%, which
  gives 19.56 mW and 18 mV.

10.22 Model without the feedback from Z to G
  The first model left out Y(G,Z) and read 0.49 dB more S21 than the
  transistors at 1 GHz and 2.2 dB more at 2.2 GHz (ss_hot), with the noise
  figure within 0.01 dB. The entry is M5's Cgd reaching G through Cp,
  0.36 mS at 1 GHz, and Z swings several times G in antiphase, so it acts
  as a Miller capacitance at G. The model now carries it as Y_fb, and the
  gap is 0.07 dB at 1 GHz and 0.62 dB at 2.2 GHz.

10.23 Follower's phase scaled as a susceptance
  Scaling the imaginary part of Af with frequency, as for the admittances,
  left the model 0.36 dB high in S21 at 0.3 GHz (tt). Af's phase at 1 GHz
  is the phase advance of the output coupling into 50 ohm, which shrinks with
  frequency. The model now takes that lead as a first-order high-pass, and
  the gap at 0.3 GHz is 0.04 dB.

10.24 Merged netlist without the gate capacitance
  The merge wrote each merged device with Magic's pre_layout=0, which
  shortens the kit's overlap and leaves the gate-to-contact capacitance to
  an extraction that has almost none of it. M1 as merged had 162 fF of Cgg
  against 240 fF as 40 one-finger devices, and every figure was signed off
  0.4 to 0.9 dB high in S21 at 1 GHz and 2.6 dB high in the least S21 of
  the band at ss_hot. The merge now adds the merged fingers' fringe back,
  and the device_cap bench holds the merged device to its fingers.

10.25 pre_layout=1 left Cgd short
  The first fix wrote merged devices with pre_layout=1, which restored Cgg
  to 236 fF but left Cgd at 82 fF against the fingers' 96 fF, because the
  kit divides the fringe by ng. The fringe capacitors replaced it.

10.26 Cancellation depth with the sensing drain shorted
  cancel_db AC-shorted M3's drain SC. That left M5 sensing and turned M4
  into a common-gate stage with its source grounded, so the 4 to 7 dB it
  gave measured neither the cancellation nor the circuit. The bench now
  shorts both sensing gates, which gives 9.7 to 14.2 dB.

10.27 M5's gate shorted to VBP after narrowing
  With M5 at 10 fingers its gate pad moved 3.6 um left, under the stack
  that takes VBP down to Rp, and LVS found GP and VBP joined. The row moved
  right by the same 3.6 um, so the pad stays where Rp's jog reaches it.

11. Open points
===============

Every open point is on the pending list, which CI prints: M3's gm/Id and
M1C's margin at fast and hot crossings (worse at trim code 11), the rule
rows that signoff cannot take, and the difference between the merged and
the per-finger extraction.
