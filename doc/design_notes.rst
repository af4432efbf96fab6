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
The sensing device M3 (580 um) senses v(G) through Cs under its cascode M4
(160 um in 10 um fingers). The bleed device M5 at Z (116 um at
L = 0.13 um) takes its gate from G through Cp, so its gm adds to gm3 in
phase and its current lets RL be larger. The combiner node Z sums v(Y)/Rc
and the sensing current, and the follower M6 (272 um) with its sink M7
(260 um) drives the 50 ohm load. M6 is drawn in an isolated p-well (the
kit's isolbox) with its body on OUT, so body effect takes none of its gain.
Rf, Rc and RL are 10, 3 and 6 units of one matched rsil unit (2 um by
10 um, about 39 ohm at tt).

The bias is a beta multiplier (K = 8) whose NMOS pair is cascoded, with a
start-up that lets go only when both the reference's gate NR and the
cascode gate VC are up. Replicas set VBS at M3's density (1/19 of M3 and of
M4 as first sized)
and VCAS at M3's real Vds. VCAS also biases M1C. Two static pins, TRIM1
and TRIM0, short pieces of the reference resistor and set the reference
current in four steps (section 7). Two more static pins, EN and ENB, turn
the LNA off by clamping every bias line to its off level (section 11).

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
default code 7.5% higher        gm over the fixed capacitance at ss_hot,
                                within 19 mW at tt
M6 body on OUT, 272 um          no body effect in the follower, and less
                                capacitance at FG
M7 at 260 um                    4% less follower current, for 19 mW at tt
M4 at 160 um in 10 um fingers   42 fF less at Z, with M3's Vds held by the
                                wider fingers' lower threshold
M5 at 116 um                    RL drop at the top code within 0.45 V at the
                                hot 1.08 V crossings
power-down clamps in lna_bias   an LNA that a receiver can turn off, with no
                                switch in the core
==============================  ===============================================

The eight changes from M5 at L = 0.13 um to M5 at 116 um were made once
the extraction kept every finger's capacitance (section 3). They lift the least S21 in the band at ss_hot from
8.84 to 11.08 dB on that netlist (runs/attempts/s21_band-6.md gives each
step). The last five of them follow the review of the honest extraction, which
found the band edge at Z and FG and the follower's body effect (section
2.2).

The change of topology was reviewed before the core was drawn, and the
findings are in the review table (section 5 there). Inner nets that a bench
reaches (Y, Y1, Z, SC, GS, YC, FG, GP) are ports of lna_core and are labelled
in the layout, so every bench runs on the extracted core unchanged.

Unless a line says otherwise, the figures below were made by
``signoff run signoff/lna.toml`` (or by ``signoff sim`` of the same
configuration, named beside the table) with both drawn blocks extracted
and the gate inductor and the coupling capacitors on the schematic. The
simulated netlists are the project's merged extractions, which each run's
cells.spice names as "lna_core, extracted by the project" and "lna_bias,
extracted by the project". Sections 2.1, 4, 5.1, 5.3, 7, 8.7, 11.3, 11.4
and 12 were made again with the bias drawn. The other records (the
sensitivity of section 2.2, the extraction checks of section 3, the
mismatch split of section 5.2, sections 8.1 to 8.6 and the earlier
sections' comparisons) were made with the core extracted and the bias on
its schematic before the bias was drawn, and say "extracted core"; drawing
the bias moved S21 by 0.001 dB and NF by 0.0001 dB (section 12.3).

2. Results on the extracted layout
==================================

2.1 Figures at the corners
--------------------------

The table gives each figure at the four corners from ``make signoff``
(``signoff run`` of the four configurations) on the current design at
code 01 in full gain, with the three drawn blocks simulated from the
merged netlists that keep every finger's capacitance (sections 3, 12.3
and 13). The mismatch rows
hold the worst of 10 fixed-seed samples of the same run. The least S21 in
the band over the mismatch samples is read from the post.log of the same
sp runs. bias_settle is from lna_bias.toml on Magic's per-finger bias.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
S21 at 1 GHz (dB)          13.66    13.54    12.73    12.60
S21, mismatch (dB)         13.44    13.26    12.47
S21 0.3 to 2.2 GHz (dB)    12.11    10.44    11.34    11.91
S21 band, mismatch (dB)    11.82    10.04    11.01    11.72
S11 worst (dB)             -16.23   -12.26   -16.65   -10.28
S11, mismatch (dB)         -15.92   -11.66            -9.82
S22 worst (dB)             -4.46    -6.38    -5.18    -3.05
K least                    30.2     31.9     29.0     28.9
delta greatest             0.976    0.962    0.969    0.983
-3 dB bandwidth (GHz)      2.69     2.17     2.74     3.37
NF (dB)                    2.50     2.92     2.17     2.21
NF, mismatch (dB)          2.54
NF 0.3 to 2.2 GHz (dB)     2.89     3.43     2.56     2.64
M1 share (%)               0.36     0.73     0.42     0.49
cancel_db (dB)             14.59    10.68    13.74    13.91
P1dB (dBm)                 -15.42   -18.37   -16.47   -11.31
P1dB, mismatch (dBm)       -15.78   -18.71   -16.91
settle, 1 us ramp (us)     0.00     0.29     0.44     0.00
settle, mismatch (us)      0.12     0.42     1.96     0.00
bias_settle (us)           0.18     0.56     0.66     0.02
function gain (dB)         13.62    13.46    12.69    12.58
power (mW)                 18.82
=========================  =======  =======  =======  =======

Every row of the specification holds at every corner and in every mismatch
sample, and so do the project's own rows s21_band, s21_band_mismatch and
nf_band. The start-up is now read from V(NS) (section 12.4), which settles
before the 1 us ramp ends at tt and ff_cold, and the 100 us ramp settles
before the ramp ends in every case. bias_settle holds every bias line to
2% as well, and takes longest at ss_cold. The start-up device's current at
the end is at most 0.0016% of the reference (schematic). M1's share and
cancel_db at ss_hot, ss_cold and ff_cold are from the noise runs of the
same sign-off, where only nf and the share at tt are rows. The mismatch
row of the band runs at tt, ss_hot and ss_cold, and the band's worst
sample at ff_cold comes from the s11_mismatch runs there.

The least S21 in the band is 10.44 dB at ss_hot and 10.04 dB in the worst
of its ten mismatch samples (11.16 and 10.50 dB before the gain step). The
samples draw every device and rsil unit on its own, in the order of the
netlist, so a unit added to the bias draws other samples. The IP covers
0.3 to 2.2 GHz with 10 dB of gain at every corner but not in every sample
at ss_hot (section 13.6). The -3 dB bandwidth stretch row
still misses at ss_hot (2.17 GHz against 2.5 GHz) and is on the pending
list. S22 is no row in full gain, and is -3.1 dB at worst because the
follower's output resistance is about 10 ohm at ff_cold. The input P1dB
fell by 0.26 to 0.52 dB over the corners with the step drawn, and the tone
gain from a cold start by 0.31 to 0.38 dB. The supply power at code 01 is
18.82 mW at tt, within the 19 mW target, and 32.38 mW at ff_cold (the
datasheet gives every corner and code).

cancel_db compares M1's noise at the output with the sensing path working
and with both sensing gates AC-shorted (section 8.3). M1 is cancelled by
10 to 15 dB, least at ss_hot, where gm3 and gm5 are lowest against the
fixed Rc (cancellation ratio 0.67, section 4).

2.2 Where the band is lost
--------------------------

``make sensitivity`` takes 30 fF off one net of the core at a time, as a
negative capacitor to VSS at the core's port in a copy of lna.spice, and
runs the sp bench at ss_hot on the signed netlist. The table gives the
least S21 from 0.3 to 2.2 GHz of that run on the design before the bias
was drawn (bias schematic).

==========  ==============  ==========
Net         Least S21 (dB)  Gain (dB)
==========  ==============  ==========
none        11.077          0
FG          11.274          +0.197
Z           11.245          +0.168
YC          11.127          +0.050
Y           11.122          +0.045
GS          11.117          +0.040
G           11.116          +0.039
GP          11.114          +0.037
SC          11.101          +0.024
OUT         11.082          +0.005
Y1          11.078          +0.001
==========  ==============  ==========

The band edge at ss_hot is the pole at the follower's gate FG and the
summing node Z, which Cf joins at RF. Capacitance at FG and Z is worth
four to five times as much as at any other net, and Y, which the earlier
notes named beside Z, is worth a quarter of it. The follower's gate
capacitance and fringe, Cf's bottom plate and M4's and M5's finger rows
load those two nets. That is why M6 was narrowed and M4 was redrawn in
fewer, wider fingers (runs/attempts/s21_band-6.md).

3. Extraction
=============

The core is drawn by layout/lna_core.py (section 6). Magic writes one device
a finger, 354 MOS devices in all, each with pre_layout=0. In the kit's model
that setting shortens the overlap length by 9 nm a side, because the
gate-to-contact capacitance is then expected from the extraction, and Magic
extracts almost none of it. The kit's fringe term cfrw is divided by ng, so
a one-finger device carries a whole device's fringe and a merged device of
ng fingers only one finger's.

``make extracted`` merges the parallel fingers of equal nets into one device
with summed w, ng and junction areas (layout/merge_fingers.py). The merged
device keeps pre_layout as Magic wrote it, and the fringe of the other
fingers is added back as one gate-drain and one gate-source capacitor of
cfrw times the finger width times the number of fingers merged less one.
The merged netlist then carries the capacitance of Magic's one-finger
devices, and it keeps all wiring capacitors (991 fF). signoff checks that
it matches the schematic and holds at least half of Magic's capacitance.

The device_cap bench checks the rule on M1's own fingers (200 um in 40
fingers of 5 um, L = 0.13 um, gate at 0.55 V, drain at 0.6 V, 1 GHz). The
one-finger netlist is typed out by benches/device_cap_fingers.py as Magic
writes it, and ``make extracted`` merges it with the script that merges the
core. The rows merge_cgg and merge_cgd hold the merged device within 3% of
its fingers at tt, and the planted fault lost_fringe, a merge that leaves
the fringe out, fails merge_cgd. The table gives the bench's figures
(``signoff sim signoff/lna.toml device_cap --corner tt``).

=====================================  ========  ========
Netlist                                Cgg (fF)  Cgd (fF)
=====================================  ========  ========
40 one-finger devices (Magic)          239.5     96.0
merged, fringe added (signed off)      239.7     96.0
kit's 40-finger device, pre_layout=1   236.2     81.8
merged, pre_layout=0 only (before)     161.7     57.0
=====================================  ========  ========

The merged netlist signed off before dropped a third of every device's gate
capacitance and read S21 at 1 GHz 0.4 to 0.9 dB high (section 10.24).
Writing the merged devices with pre_layout=1 would restore Cgg but leave
Cgd 15% short of the fingers.

The table compares the schematic (kit devices, no wiring), the signed
netlist (merged, every finger's capacitance) and Magic's per-finger netlist
at code 01. The schematic figures are from ``signoff sim signoff/lna.toml
sp noise --schematic``, the signed ones from ``make signoff`` and the
per-finger ones from the same run of signoff/lna_core.toml (sp) and from
``signoff sim sweeps/per_finger.toml noise``, which adds the noise bench to
the analog configuration.

==========================  =======  =======  =======  =======
Figure                      tt       ss_hot   ss_cold  ff_cold
==========================  =======  =======  =======  =======
S21 at 1 GHz, schematic     14.24    14.33    13.23    13.13
S21 at 1 GHz, signed        13.97    13.84    13.00    12.96
S21 at 1 GHz, per finger    13.97    13.84    13.00    12.96
S21 band, schematic         13.31    12.65    12.46    12.47
S21 band, signed            12.60    11.08    11.83    12.35
S21 band, per finger        12.59    11.07    11.82    12.34
S11 worst, schematic        -14.84   -13.84   -15.13   -8.31
S11 worst, signed           -16.35   -12.20   -16.80   -10.23
S11 worst, per finger       -16.34   -12.20   -16.78   -10.22
NF, schematic               2.46     2.85     2.14     2.18
NF, signed                  2.49     2.92     2.17     2.20
NF, per finger              2.49     2.92     2.17     2.20
NF band, schematic          2.75     3.11     2.44     2.61
NF band, signed             2.88     3.44     2.57     2.63
NF band, per finger         2.88     3.44     2.57     2.63
==========================  =======  =======  =======  =======

The signed netlist and Magic's per-finger netlist agree within 0.01 dB in
S21 at 1 GHz, in the least S21 in the band and in NF, at 1 GHz and over the
band. The wiring and the coupling inside the finger rows cost 0.2 to 0.5 dB
of S21 at 1 GHz and 0.1 to 1.6 dB of the least S21 in the band, most at
ss_hot. The largest parts are in the devices themselves: inside M4's finger
row Z couples 20 fF to SC, M5's row 18 fF to VDD, and Cf's bottom plate
puts 45 fF on FG (section 6). The schematic reads S11 of -8.31 dB at
ff_cold, because it has no wiring capacitance at G, while both extracted
netlists read -10.2 dB.

Magic writes about 1 fF of the isolated p-well's junction under M6. The
kit's isolbox model in lna.spice gives it about 250 fF at tt from OUT to
VDD, and costs 0.03 dB of the least S21 in the band at ss_hot.

4. Operating point
==================

The op bench reads the core's devices by name, so it runs with the core's
schematic: in signoff/lna_schematic.toml with the bias schematic too, and in
sweeps/bias_drawn.toml with the bias from its merged extraction. It prints
the reference current, the saturation margins (Vds less the model's vdss)
and the gm R products, with the rsil unit read at the same corner. The
reference current is the drop from NS to T1 over RB's 20 units, each read
by a bench-only unit at the corner, which is MN2's drain current on the
schematic to four figures. The earlier tables gave MN1's drain current,
which differs from MN2's by -7% (ss_cold) to +3% (ff_cold) because the two
drains of the PMOS mirror sit at different voltages. The cancellation ratio
is (gm3 + gm5) Rc over 1 + Rf/Rs. The table is from ``signoff sim
sweeps/bias_drawn.toml op --corner tt,ss_hot,ss_cold,ff_cold --at
code=0,1,2,3`` at code 01 on the current design. With the bias schematic
(signoff/lna_schematic.toml) every figure is the same to the digits shown.

=====================  =======  =======  =======  =======
Figure                 tt       ss_hot   ss_cold  ff_cold
=====================  =======  =======  =======  =======
Iref (uA)              117.57   84.46    109.11   178.17
V(NS) (mV)             102.0    97.3     84.6     107.4
I1 (mA)                5.34     3.72     4.54     8.27
I3 (mA)                3.52     2.45     3.00     5.46
I5 (mA)                1.70     1.05     1.12     2.74
I6 (mA)                6.20     4.07     4.65     9.84
gm3/Id (1/V)           15.48    16.21    18.19    14.63
rsil unit (ohm)        39.2     52.0     34.9     27.2
gm1 Rf                 19.8     19.5     16.8     19.4
gm3 RL                 12.8     12.4     11.4     13.0
cancellation ratio     0.92     0.68     0.88     1.28
A1 = v(Y)/v(G)         8.36     7.42     7.32     8.86
v(Z)/v(G)              8.57     7.74     7.78     9.07
follower gain          0.693    0.629    0.683    0.753
Y (V)                  0.623    0.618    0.694    0.643
Z (V)                  0.772    0.646    0.687    0.877
OUT (V)                0.624    0.517    0.447    0.720
RL drop (V)            0.428    0.434    0.393    0.443
M1 margin (V)          0.096    0.075    0.044    0.106
M1C margin (V)         0.137    0.170    0.316    0.119
M2 margin (V)          0.346    0.232    0.193    0.441
M3 margin (V)          0.151    0.113    0.093    0.181
M4 margin (V)          0.282    0.198    0.308    0.348
M5 margin (V)          0.204    0.221    0.223    0.210
M7 margin (V)          0.435    0.336    0.286    0.517
=====================  =======  =======  =======  =======

With the cascoded reference the gm R products stay within 8% of tt at
ss_hot and ff_cold. At ss_cold they fall by 12 to 15%, which the bias does
not hold, and S21 there is 13.06 dB. The default code carries 7.5% more
current than the earlier design's, so every current and gm R product above
is that much higher. M5 at 116 um takes part of M4's current off RL, whose
drop is 0.428 V at tt and 0.434 V at ss_hot. With M6's body on OUT, OUT
sits 20 to 40 mV higher than with the body on VSS, and M7, 4% narrower,
keeps 0.29 V or more above saturation. The reference resistor as drawn
(section 12.1) moved I1 by +1.4% at ss_hot and ss_cold and by -1.8% at
ff_cold against the single resistor before it, and nothing at tt.

5. Crossings and mismatch
=========================

5.1 Crossings
-------------

``make crossings`` runs sp, the gain step's bench (section 13.6), startup
and the power-down benches (enable and power, section 11.4) with the three
blocks extracted, and op on the core's schematic with the drawn bias, at
every combination of MOS ss and ff, passives wcs and bcs, -40 and 85 C,
and 1.08 and 1.32 V. The configurations are sweeps/crossings.toml and
sweeps/crossings_bias_drawn.toml, written by sweeps/crossings.py. The
table gives the figures of the same benches on the current design at code
01, in full gain (``signoff sim sweeps/crossings.toml sp``, ``startup``
and ``enable power``, each with ``--corner <all 16> --samples 0``, and the
op run of section 5.3; names read as process, passives, temperature,
supply; the worse ramp for settling).

====================  =======  =======  =======  =======  =======  =======  =======
Crossing              S21      S11      S21      settle   gm3/Id   M1       follower
                      (dB)     (dB)     band     (us)     (1/V)    margin   gain
                                        (dB)                       (V)
====================  =======  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   12.73    -16.65   11.34    0.44     18.19    0.044    0.663
ss wcs -40 C 1.32 V   13.67    -14.00   12.57    0.27     17.40    0.092    0.698
ss wcs 85 C 1.08 V    13.54    -12.26   10.44    0.29     16.21    0.075    0.609
ss wcs 85 C 1.32 V    14.62    -12.90   11.83    0.23     15.64    0.125    0.645
ss bcs -40 C 1.08 V   11.43    -13.39   10.57    0.18     16.49    0.023    0.688
ss bcs -40 C 1.32 V   12.30    -11.06   11.63    0.06     15.78    0.081    0.720
ss bcs 85 C 1.08 V    12.72    -16.83   10.80    0.07     15.03    0.054    0.636
ss bcs 85 C 1.32 V    13.70    -15.73   12.05    0.00     14.46    0.114    0.669
ff wcs -40 C 1.08 V   13.31    -15.62   12.06    0.04     16.60    0.073    0.687
ff wcs -40 C 1.32 V   14.07    -13.48   13.02    0.03     15.97    0.119    0.715
ff wcs 85 C 1.08 V    14.35    -14.26   11.50    0.02     14.84    0.106    0.639
ff wcs 85 C 1.32 V    15.24    -15.59   12.55    0.00     14.32    0.151    0.668
ff bcs -40 C 1.08 V   11.91    -11.90   11.10    0.00     15.21    0.052    0.708
ff bcs -40 C 1.32 V   12.60    -10.28   11.91    0.00     14.63    0.106    0.734
ff bcs 85 C 1.08 V    13.35    -17.62   11.57    0.00     13.85    0.086    0.661
ff bcs 85 C 1.32 V    14.19    -16.01   12.54    0.00     13.33    0.140    0.688
====================  =======  =======  =======  =======  =======  =======  =======

S21 at 1 GHz holds 11.43 dB or more and S11 -10.28 dB or less at every
crossing, so the targets of 11 dB and -9 dB hold at every crossing. The
least S21 in the band is 10.44 dB or more, least at ss, wcs, 85 C, 1.08 V
(ss_hot), 0.06 dB under the 10.5 dB target set before the gain step, whose
full-gain cost there is 0.73 dB (section 13.2). The bias starts at every
crossing and at codes 00, 01 and 11, and settles 0.46 us after the 1 us
ramp at worst (ss, wcs, -40 C, 1.08 V, code 00). At the end codes
(``signoff sim sweeps/crossings.toml sp startup --corner <all 16> --at
code=0,3``) S21 is 11.28 dB or more (code 00, ss, bcs, -40 C, 1.08 V), the
least S21 in the band 10.16 dB or more (code 00, ss, wcs, 85 C, 1.08 V) and
S11 -10.15 dB or less (code 11).

Two operating-point misses are listed, not mended. M3's gm/Id falls to
13.33 at ff, bcs, 85 C, 1.32 V, and M1C sits 50 mV below saturation at ff,
wcs, 85 C, 1.32 V, because one VCAS serves both cascodes. Both grew with
the default code's 7.5% more current. S21 is 13.35 dB or more at the fast,
hot crossings. The follower's gain into the load at ss, wcs, 85 C, 1.08 V
is 0.605 at code 00 and 0.609 at code 01, under the follower_gain row's
0.62 since the gain step was drawn (section 13.2). ``make crossings`` exits
non-zero for the two misses, and for the off current at the four fast
crossings at 85 C in either step state (section 11.4). Since the power
bench carries the power-down rows, the run also prints the power rows,
which the specification states at tt alone: 11.1 to 33.1 mW over the
crossings and codes, over 20 mW at the fast, low-resistance ones, as at
ff_cold in the datasheet's power table.

5.2 Mismatch
------------

The rows s21_mismatch, s11_mismatch, p1db_mismatch, startup_mismatch,
nf_mismatch and s21_band_mismatch run 10 fixed-seed samples (section 2).
``make mismatch_split`` (sweeps/mismatch_split.py) runs the sp bench with
20 samples at ss_hot and at the slowest crossing for S21 (ss, bcs, -40 C,
1.08 V), both blocks extracted. It runs them first as ``signoff sim
--samples`` draws them (the kit's mismatch libraries for MOS, rsil and
MIM) and then with each source alone, the others turned off by the kit's
instance parameter mm_ok=0 in copies under build/. Turning one instance's
draw off changes the draws of those after it, so the runs hold different
samples and only their sigmas compare. It then prints the operating point
of every sample, and moves one device at a time by one sigma of each of
the kit's draws on the core's extraction with the bias schematic, whose
devices keep their names.

The table gives the least value and the sigma of the least S21 in the
band, in dB, from ``sweeps/mismatch_split.py -j 8`` on the netlist whose
bias fingers were still merged into one device each (before the change
below). The nominal band is 11.162 dB at ss_hot and 11.086 dB at the
crossing.

====================  ==========  ==========  ==========  ==========
Draws                 ss_hot      ss_hot      crossing    crossing
                      least       sigma       least       sigma
====================  ==========  ==========  ==========  ==========
all                   10.230      0.452       10.523      0.292
bias MOS and passive  10.630      0.244       10.769      0.158
core MOS and passive  10.774      0.163       10.830      0.120
MOS alone             10.566      0.349       10.754      0.237
rsil and MIM alone    11.147      0.005       11.081      0.005
====================  ==========  ==========  ==========  ==========

The bias's share is 1.54 times and the core's 1.36 times larger at ss_hot,
so the hot corner does not spread more because of one device. No device
sits at its edge either. The table below gives each sample at
ss_hot from the same run, least band first, with the voltage across RB
(mV, the reference current times RB), the drain currents of M1, M3, M5
and M6 (mA), the drop across RL, Z and OUT (V) and the saturation margins
Vds - Vdsat (V). In the worst sample (9) every current is low, the
reference by 11% and I3 by 16%, and its least margin is M1's 0.056 V
against 0.075 V nominal. In the best (8) every current is high and the
least margin is M1's 0.081 V. No device leaves saturation in any sample.

========  ======  ======  =====  ======  ======  ======  ======  =======  =====  =====  ======  =====  ======  =====  ======  =====
Sample    Band    S21     V(RB)  I1      I3      I5      I6      RL drop  Z      OUT    M1      M1C    M3      M4     M5      M7
========  ======  ======  =====  ======  ======  ======  ======  =======  =====  =====  ======  =====  ======  =====  ======  =====
nominal   11.162  13.902  94.6   3.718   2.446   1.053   4.070   0.434    0.646  0.517  0.075   0.170  0.113   0.198  0.221   0.336
9         10.230  13.202  83.9   3.263   2.065   0.861   3.792   0.377    0.703  0.524  0.056   0.189  0.099   0.279  0.174   0.345
11        10.283  13.183  89.7   3.497   2.208   0.940   3.318   0.396    0.684  0.537  0.069   0.176  0.114   0.241  0.187   0.364
12        10.405  13.316  88.5   3.420   2.111   0.913   3.672   0.374    0.706  0.519  0.050   0.196  0.098   0.282  0.166   0.342
17        10.583  13.434  89.5   3.525   2.184   0.960   3.849   0.382    0.698  0.524  0.067   0.178  0.111   0.259  0.174   0.345
15        10.690  13.521  91.1   3.574   2.258   1.000   3.833   0.392    0.688  0.525  0.071   0.176  0.117   0.241  0.182   0.347
20        10.844  13.663  92.5   3.596   2.261   0.982   4.030   0.400    0.680  0.519  0.062   0.181  0.105   0.245  0.189   0.338
18        10.855  13.695  90.0   3.597   2.218   0.977   4.327   0.387    0.693  0.511  0.050   0.193  0.098   0.266  0.176   0.327
2         10.982  13.745  94.8   3.819   2.374   1.053   3.859   0.413    0.667  0.521  0.075   0.171  0.121   0.212  0.199   0.342
7         11.070  13.843  97.6   3.777   2.359   1.049   4.197   0.409    0.671  0.520  0.083   0.158  0.129   0.210  0.195   0.337
16        11.078  13.850  93.0   3.650   2.295   1.013   4.358   0.401    0.679  0.514  0.073   0.171  0.121   0.226  0.191   0.329
10        11.175  13.917  95.9   3.706   2.514   1.051   3.835   0.457    0.623  0.519  0.068   0.180  0.102   0.184  0.242   0.340
5         11.218  13.973  94.6   3.655   2.434   1.041   4.299   0.435    0.645  0.515  0.067   0.179  0.104   0.206  0.222   0.331
13        11.275  14.022  94.8   3.689   2.598   1.062   3.937   0.480    0.600  0.521  0.073   0.171  0.104   0.155  0.265   0.341
14        11.284  14.036  89.4   3.543   2.548   1.024   4.055   0.476    0.604  0.516  0.071   0.173  0.098   0.166  0.264   0.335
19        11.304  14.009  97.1   3.791   2.455   1.080   4.275   0.429    0.651  0.514  0.074   0.170  0.115   0.200  0.216   0.330
3         11.473  14.130  96.9   3.856   2.547   1.115   4.166   0.447    0.633  0.510  0.082   0.163  0.116   0.179  0.232   0.327
1         11.484  14.163  99.8   3.962   2.453   1.129   4.678   0.413    0.667  0.505  0.080   0.161  0.125   0.206  0.197   0.317
6         11.540  14.258  95.4   3.790   2.589   1.082   4.487   0.471    0.609  0.506  0.075   0.167  0.112   0.156  0.256   0.321
4         11.700  14.350  94.8   3.789   2.780   1.151   4.315   0.508    0.572  0.515  0.084   0.159  0.104   0.122  0.293   0.331
8         11.781  14.410  101.1  4.036   2.850   1.199   4.292   0.516    0.564  0.514  0.081   0.162  0.105   0.112  0.296   0.330
9 less 8  -1.551  -1.207  -17.2  -0.772  -0.785  -0.338  -0.500  -0.139   0.139  0.010  -0.025  0.027  -0.006  0.168  -0.122  0.015
========  ======  ======  =====  ======  ======  ======  ======  =======  =====  =====  ======  =====  ======  =====  ======  =====

The currents spread alike at the two corners: sigma 4.55 and 4.74% across
RB, 8.72 and 8.54% in I3, 8.01 and 8.30% in I6, at ss_hot and at the
crossing. A least-squares fit of the 20 band figures on the four currents
(R squared 0.99 at both) gives the band 0.061 dB per percent of every
current together at ss_hot and 0.037 dB at the crossing. At ss_hot the
gm of every stage is least and the band's edge sits at the -3 dB
bandwidth (2.27 GHz), so the follower's current counts 0.019 dB per
percent there against 0.012 dB, and M5's +0.010 against -0.002 dB. The
same current spread therefore moves the band 1.65 times further at
ss_hot, close to the ratio of the sigmas (1.55).

The split by device gives the same picture. For one sigma of each draw the
band moves at ss_hot (and at the crossing) by 0.213 dB (0.133) for MN1,
0.165 (0.120) for M3R, 0.160 (0.087) for MN2, 0.133 (0.073) for MP1, 0.116
(0.088) for M3 and 0.093 (0.059) for M7R. The reference devices, which
move every current at once, gain the most at ss_hot. Most of the shares
of MN1, MN2, M3R and M3 come from the length draw, 2 nm once per instance
at L = 0.13 um whatever the area, and most of MP1's and M7R's from the
threshold draw, which area scales.

A merged device drew one length for all its fingers, while the layout
holds one gate a finger. The bias schematic now gives MN1 as two
instances of one finger, MN2 as four of four fingers and M3R as three of
one, and make extracted parts the drawn fingers on NR and BS the same way
(``layout/merge_fingers.py --split nr=4 --split bs=3``), so the signed
netlist holds the 40 devices that the schematic draws
(runs/attempts/s21_band_mismatch-4.md). Nothing else moves: the nominal
figures, the operating point and the power are those of section 4.

With 100 samples at ss_hot (``signoff sim signoff/lna.toml sp --corner
ss_hot --samples 100``, both blocks extracted) the sigma of the band falls
from 0.387 to 0.327 dB and that of S21 at 1 GHz from 0.307 to 0.260 dB. At
the crossing (``signoff sim sweeps/crossings.toml sp --corner
x_ss_bcs_cold_108 --samples 100``) the band's sigma is 0.215 dB and S21's
0.200 dB. The targets are judged in samples 1 to 20, which are those of
``--samples 20``. They give the band 10.187 dB at worst at ss_hot (11.162
dB nominal), the band 10.464 dB and S21 at 1 GHz 11.232 dB at worst at the
crossing (11.086 and 11.794 dB nominal), so all three targets (10.65,
10.65 and 11.3 dB) are missed and stay open in signoff/pending. The least
of a block of 20 fixed samples moves by up to 0.41 dB from one block to
the next at the same sigma (10.19, 10.56, 10.52, 10.60 and 10.58 dB at
ss_hot), and any change of the instances draws other samples, so 20
samples cannot rank a lever that moves the sigma by 0.06 dB. With the
sigma of 0.33 dB the least of 20 samples lies near 10.5 dB at ss_hot on
average.

The same split on the new netlist (``sweeps/mismatch_split.py -j 8``,
samples 1 to 20) gives the table below. The bias's share fell from 0.244
to 0.223 dB at ss_hot and MOS alone from 0.349 to 0.259 dB, within what
20 samples can tell apart. The split by device on the new bias schematic
puts the root sum of squares of the shares of the band at ss_hot at 0.328
dB, from 0.383 dB (the bias's from 0.362 to 0.303 dB), and the largest
shares left are MP1's threshold (0.133 dB), MN1A's and MN1B's (0.131 dB
each), M3's length (0.116 dB) and M7R's threshold (0.093 dB), which only
area or a lower sensitivity to the bias current can cut.

====================  ==========  ==========  ==========  ==========
Draws                 ss_hot      ss_hot      crossing    crossing
                      least       sigma       least       sigma
====================  ==========  ==========  ==========  ==========
all                   10.187      0.411       10.464      0.272
bias MOS and passive  10.906      0.223       10.887      0.155
core MOS and passive  10.774      0.163       10.830      0.120
MOS alone             10.833      0.259       10.883      0.173
rsil and MIM alone    11.147      0.005       11.081      0.005
====================  ==========  ==========  ==========  ==========

Three further levers were tried in copies. Every finger of MN1, MN2, MP4,
M4R and M3R as a device of its own (56 devices) gave the same sigma, 0.330
dB, but made a P1dB run 24% longer and one ``make signoff`` 19.3 min, too
long for CI (runs/attempts/s21_band_mismatch-1.md). Its samples 1 to 20
happened to give 10.622 dB at ss_hot and 10.694 and 11.442 dB at the
crossing. The core's M3 and M7 fingers kept apart as well left the sigma
at 0.381 dB in 20 samples and drew worse ones (10.249 dB at ss_hot,
runs/attempts/s21_band_mismatch-2.md). The replicas of the M3 and M7
paths at twice their area cut the sigma in 20 samples to 0.302 dB at
ss_hot and 0.199 dB at the crossing for 0.36 mW more at tt (19.18 mW), but
their least sample at ss_hot was 10.520 dB, and the change needs the
replica rows redrawn (runs/attempts/s21_band_mismatch-3.md). Earlier, with the bias
schematic, K of 32 in place of 8 and MN1, MN2 and their cascodes at twice
the width and length were tried. The first moved the reference toward
PTAT and lowered the crossing, and the second gave the same sigma and
lowered the crossing by 0.23 dB, so neither was taken (review of revision
5, P1). The reference's voltage across RB was not tried again on the drawn
bias, since K of 32 was its lever, and the pole at Z and FG was not tried
again after the bandwidth stretch attempts (signoff/pending). No device
sits at its edge at ss_hot, so no headroom lever applies there.

5.3 Headroom over the trim codes
--------------------------------

The op bench was run on the core's schematic with the drawn bias at the 16
crossings at codes 00, 01 and 11 (``signoff sim
sweeps/crossings_bias_drawn.toml op --corner <all 16> --at code=0,1,3``,
part of ``make crossings``) on the current design. The replicas of M4 in
the bias (M4C for VCAS and M4R for VBS) keep their sizes for M4 at 273 um
in 3.5 um fingers. M4 is now 160 um in 10 um fingers, whose lower
threshold leaves M3's Vds about 15 mV lower than matched replicas would.
Raising VCAS to restore it would take M1C further below saturation at the
fast, hot crossings. The first table gives the drop across RL and M4's
saturation margin, the second the margins of M3 and M5, and the third
those of M1 and M1C, all in volts.

====================  =======  =======  =======  =======  =======  =======
Crossing              RL drop  RL drop  RL drop  M4       M4       M4
                      00       01       11       00       01       11
====================  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   0.382    0.393    0.399    0.328    0.308    0.298
ss wcs -40 C 1.32 V   0.442    0.456    0.463    0.447    0.420    0.407
ss wcs 85 C 1.08 V    0.422    0.434    0.440    0.218    0.198    0.188
ss wcs 85 C 1.32 V    0.485    0.500    0.507    0.334    0.306    0.293
ss bcs -40 C 1.08 V   0.385    0.397    0.403    0.314    0.296    0.287
ss bcs -40 C 1.32 V   0.447    0.462    0.469    0.420    0.392    0.379
ss bcs 85 C 1.08 V    0.420    0.432    0.438    0.216    0.197    0.187
ss bcs 85 C 1.32 V    0.484    0.499    0.506    0.321    0.293    0.279
ff wcs -40 C 1.08 V   0.368    0.378    0.384    0.277    0.257    0.246
ff wcs -40 C 1.32 V   0.424    0.437    0.444    0.403    0.375    0.362
ff wcs 85 C 1.08 V    0.404    0.417    0.423    0.165    0.142    0.131
ff wcs 85 C 1.32 V    0.477    0.495    0.504    0.274    0.242    0.226
ff bcs -40 C 1.08 V   0.372    0.383    0.389    0.261    0.242    0.232
ff bcs -40 C 1.32 V   0.430    0.443    0.450    0.376    0.348    0.334
ff bcs 85 C 1.08 V    0.402    0.414    0.420    0.162    0.141    0.130
ff bcs 85 C 1.32 V    0.474    0.491    0.500    0.264    0.232    0.215
====================  =======  =======  =======  =======  =======  =======

====================  =======  =======  =======  =======  =======  =======
Crossing              M3       M3       M3       M5       M5       M5
                      00       01       11       00       01       11
====================  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   0.089    0.093    0.095    0.214    0.223    0.227
ss wcs -40 C 1.32 V   0.143    0.152    0.156    0.269    0.280    0.285
ss wcs 85 C 1.08 V    0.107    0.113    0.115    0.212    0.221    0.226
ss wcs 85 C 1.32 V    0.166    0.176    0.180    0.270    0.281    0.287
ss bcs -40 C 1.08 V   0.075    0.078    0.079    0.195    0.203    0.207
ss bcs -40 C 1.32 V   0.139    0.147    0.152    0.251    0.261    0.267
ss bcs 85 C 1.08 V    0.094    0.098    0.099    0.190    0.198    0.203
ss bcs 85 C 1.32 V    0.161    0.171    0.175    0.248    0.259    0.265
ff wcs -40 C 1.08 V   0.123    0.129    0.132    0.167    0.175    0.179
ff wcs -40 C 1.32 V   0.176    0.186    0.191    0.219    0.229    0.234
ff wcs 85 C 1.08 V    0.146    0.153    0.156    0.163    0.173    0.178
ff wcs 85 C 1.32 V    0.201    0.212    0.217    0.232    0.246    0.254
ff bcs -40 C 1.08 V   0.110    0.114    0.116    0.149    0.157    0.160
ff bcs -40 C 1.32 V   0.172    0.181    0.186    0.201    0.210    0.215
ff bcs 85 C 1.08 V    0.134    0.139    0.141    0.140    0.149    0.153
ff bcs 85 C 1.32 V    0.196    0.206    0.211    0.207    0.221    0.227
====================  =======  =======  =======  =======  =======  =======

====================  =======  =======  =======  =======  =======  =======
Crossing              M1       M1       M1       M1C      M1C      M1C
                      00       01       11       00       01       11
====================  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   0.040    0.044    0.046    0.321    0.316    0.314
ss wcs -40 C 1.32 V   0.083    0.092    0.096    0.274    0.264    0.260
ss wcs 85 C 1.08 V    0.069    0.075    0.077    0.175    0.170    0.167
ss wcs 85 C 1.32 V    0.115    0.125    0.130    0.127    0.117    0.112
ss bcs -40 C 1.08 V   0.020    0.023    0.024    0.340    0.337    0.336
ss bcs -40 C 1.32 V   0.073    0.081    0.085    0.282    0.273    0.269
ss bcs 85 C 1.08 V    0.050    0.054    0.055    0.199    0.196    0.195
ss bcs 85 C 1.32 V    0.105    0.114    0.119    0.142    0.132    0.128
ff wcs -40 C 1.08 V   0.067    0.073    0.076    0.166    0.160    0.157
ff wcs -40 C 1.32 V   0.109    0.119    0.123    0.120    0.110    0.104
ff wcs 85 C 1.08 V    0.099    0.106    0.109    0.007    -0.000   -0.003
ff wcs 85 C 1.32 V    0.141    0.151    0.156    -0.038   -0.050   -0.055
ff bcs -40 C 1.08 V   0.048    0.052    0.053    0.185    0.180    0.178
ff bcs -40 C 1.32 V   0.097    0.106    0.111    0.130    0.119    0.114
ff bcs 85 C 1.08 V    0.081    0.086    0.089    0.031    0.025    0.023
ff bcs 85 C 1.32 V    0.130    0.140    0.144    -0.023   -0.034   -0.039
====================  =======  =======  =======  =======  =======  =======

M3, M4 and M5 stay in saturation at every crossing and code. The RL drop
at code 11 is 0.438 V at ss, bcs, 85 C, 1.08 V, 0.440 V at ss_hot (ss, wcs,
85 C, 1.08 V) and 0.423 and 0.420 V at the fast, hot crossings at 1.08 V,
within the plan's 0.45 V. M4's margin is least at ff, bcs, 85 C, 1.08 V,
130 mV at code 11, and M3's at ss, bcs, -40 C, 1.08 V, 75 mV at code 00.
M1 keeps 20 mV or more (ss, bcs, -40 C, 1.08 V at code 00).

Two listed misses grow with the reference. M1C is below saturation at ff,
wcs, 85 C, 1.32 V at every code (-38, -50 and -55 mV at codes 00, 01 and
11), at ff, bcs, 85 C, 1.32 V at every code (-23, -34 and -39 mV), and at
ff, wcs, 85 C, 1.08 V at codes 01 and 11 (0.0 and -3 mV). M3's gm/Id is
below 14 at ff, bcs, 85 C, 1.32 V at every code (13.50, 13.33 and 13.24)
and at ff, bcs, 85 C, 1.08 V at codes 01 and 11 (13.85 and 13.77).
Against the tables of the schematic bias with its single reference
resistor, M4's margin rose by up to 15 mV at the bcs crossings at code 11,
where the top code now carries less current (section 12.1), and no other
margin or drop at codes 01 and 11 moved by more than 8 mV.

6. Layout
=========

layout/lna_core.py places the kit's PCells (nmos, pmos, rsil, cmim) and
draws straight routes, and ``make gds`` writes build/gds/lna_core.gds. The
bias is drawn the same way by layout/lna_bias.py (section 12.2), and both
scripts share their drawing helpers (layout/draw.py). The
cell is 231.6 um by 158.1 um. doc/lna_core_layout.png is drawn from it by
layout/plot_layout.py.

The transistors sit in one row of stacks along the VSS rail: M1 under M1C
under M2, M3 under M4, and M7 under M6, with M5 beside M2. M1 and M3 have two
dummy fingers at each end. Rf, Rc and RL are one array of 19 units in one
orientation with a dummy unit at each end. The bias strings Rb, Rp and Rg
stand beside it, and the MIMs (Cs and Cc as two 40 um by 80 um units each,
within the kit's largest MIM) fill the top. A ptap strip runs under the VSS
rail with ptap columns between the stacks.

M6 is drawn inside the kit's isolbox PCell (22.7 um by 16 um), an n-buried
layer under a p-well ringed by n-well. A ptap inside the box under M6's
source strap ties the p-well to OUT, and the ring is tied by Via1 to M6's
drain strap, which carries VDD to the rail, and is labelled VDD. Magic takes
the p-well inside the buried layer as a net of its own, so the extracted M6
has its body on OUT, and it writes about 1 fF of the well's junction. The
kit's isolbox subcircuit in lna.spice stands in for it (about 250 fF at tt
from OUT to VDD). signoff's LVS and extraction refuse an isolbox device in
the schematic, so lna_core's schematic gives M6 body OUT and no isolbox
(a 'tool:' row of the pending list quotes the refusal). LVS passes with the
ring floating or tied to OUT, so the rule script checks the ring and the
p-well (below). A one-device trial with one sg13_lv_nmos in a 12 um by
10 um isolbox, run through ``signoff extract`` and signoff's LVS before the
core was drawn, gave the same result. OUT stays below VDD through the
supply ramp at every corner and at codes 00, 01 and 11 (startup bench with
V(OUT) and V(VDD) saved, 1 and 100 us ramps), so the p-well to n-well
junction stays reverse-biased. The largest V(OUT) - V(VDD) over those 24
runs before the bias was drawn is +4 uV, at the first time step while both are
near zero, from a copy of the startup bench that saves the two nets.

M4 is 16 fingers of 10 um, the widest finger that the kit's model file
states as valid, and its and M5's Metal2 drain straps run in mid-row,
three vias high per finger, with the links to the Z bus starting there.
That took Z's total from 270 to 228 fF at ss_hot (wiring 74.8 to 61.7 fF,
M4's junction, overlap and fringe the rest).

The table gives the capacitance that Magic extracts on each RF net, summed
over its capacitors to every other net, from build/extracted/lna_core.spice
of ``make extracted`` on the current layout. It contains the coupling inside
the PCells' finger rows, which the schematic does not have (Z couples 20 fF
to SC inside M4's row and 18 fF to VDD inside M5's).

========  ===========  ===================
Net       Total (fF)   To VSS or VDD (fF)
========  ===========  ===================
G         63.4         36.0
Y         158.5        81.6
Y1        78.9         31.0
Z         62.4         33.7
YC        82.0         62.9
FG        57.8         43.8
GS        105.1        81.8
GP        53.5         41.6
SC        108.9        80.0
OUT       88.9         74.7
========  ===========  ===================

The Z bus runs on Metal5, 0.8 um wide, off the VBP bus's layer and away
from the VDD rail (runs/attempts/s21_band-4.md).

``signoff run signoff/lna_core.toml`` of ``make signoff`` passes DRC (the
kit's deck, zero errors) and LVS (a match, 16 ports), and catches the
planted layout fault layout_open (a missing via in M1's gate strap) by LVS.
Its core_s21 row, on Magic's per-finger netlist with the bias's schematic,
holds 12.91 dB at ff_cold and 13.97 dB at tt.

``make rules`` runs the project's own layout/rules.py on the drawn core and
finds no LU.b violation, no wide-metal spacing violation, one isolated
p-well, and no isolation ring or p-well on the wrong net. The script counts
two facing wide lines too, which the kit's deck passes, and an N+ area only
partly beyond 20 um of a tie, and a tie inside an isolated p-well does not
count as a substrate tie. A ring passes only when its net carries the VDD
label and the p-well only when its net carries the OUT label, and its tests
hold a tied, a floating and a mis-tied ring and a floating p-well. signoff
takes no figure from a command that reads no netlist, so the rows lu_b and
wide_space in lna_core.toml stand open with a 'tool:' reason and ``make
rules``, run by ``make test``, stands in.

7. Trim pins
============

Two static pins, TRIM1 and TRIM0, trim the reference current of the bias.
A pin tied to VDD is 1, and the default code 01 gives a reference 7.5% above
that of the untrimmed design. The reference resistor is RB, 20 rsil units
in series, with three trim pieces of the same unit below it: RT1 and RT2
(two units in parallel each) and RT3 (three in parallel). The sg13_lv_nmos
switch XMT0, driven by TRIM0, shorts RT2 and RT3, and XMT1, driven by
TRIM1, shorts RT1 and RT2, so two switches give four independent
resistances.
Each switch is 200 um wide and about 2.9 ohm on at tt (3.9 ohm at
ss_hot), and the unit's length was fitted at tt with that resistance
included. The reference
of this beta multiplier goes about as R^-1.17 at tt, not R^-2, because MN1
and MN2 run near weak inversion, so a step of 7.5% in current takes 6 to 7%
in resistance.

The rule as built is given in the table.

============  =================================================================
Item          Rule
============  =================================================================
pins          TRIM1 and TRIM0, static, tied to VDD or VSS
polarity      a pin tied to VDD is 1
default       code 01
range         code 00 is -4.4%, 10 is +1.0% and 11 is +2.2% of the reference at
              tt
headroom      the top code keeps the earlier top current, so the supply power
              at tt stays within 20 mW and the RL drop where it was
band          code 00 keeps the least S21 from 0.3 to 2.2 GHz above 10 dB at
              ss_hot, where it moves about 0.06 dB per percent of bias current
benches       every bench that holds the LNA takes the code as the parameter
              code (0 to 3, default 1) and ties each pin to {vdd} or 0
rows          startup_trim, s21_trim, s21_band_trim, s11_trim, nf_trim and
              p1db_trim at codes 00 and 11 at every corner, power_trim at tt
              at every code
============  =================================================================

The top code was +15% at first, which missed the power row and M4's
headroom (section 10.21). The default code was later raised by 7.5% for the
band at ss_hot (section 1), and the codes were spaced again: codes 10 and
11 add what the supply power at tt and the drop across RL leave, and code
00 takes off what the band at ss_hot leaves (section 10.45). The resistor
was then drawn from one unit, whose length (10.87 um) was fitted at tt to
the default code's reference (section 12.1). The table gives the reference
current (RB's current, section 4) of each code from ``signoff sim
sweeps/bias_drawn.toml op --corner tt,ss_hot,ss_cold,ff_cold --at
code=0,1,2,3`` on the drawn bias, and the supply power at tt from the
power_trim row of ``make signoff`` with all three blocks extracted.

====  ========  ========  ========  ========  ========  ========
Code  Iref tt   Iref      Iref      Iref      Step at   Power
      (uA)      ss_hot    ss_cold   ff_cold   tt (%)    at tt
                (uA)      (uA)      (uA)                (mW)
====  ========  ========  ========  ========  ========  ========
00    112.40    80.86     104.30    170.11    -4.41     18.07
01    117.59    84.47     109.13    178.20    +0.00     18.82
10    118.76    85.29     110.25    180.06    +0.99     18.99
11    120.22    86.31     111.64    182.38    +2.24     19.20
====  ========  ========  ========  ========  ========  ========

The steps at the other corners lie within 0.2 points of those at tt
(code 00 from -4.3 to -4.5%, code 11 from +2.2 to +2.4%).

The table gives the trim rows at each corner from ``make signoff``, with
all three blocks extracted. Settling is for the 1 us ramp, and the 100 us ramp
settles before its end at every corner and code.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
S21, code 00 (dB)          13.50    13.34    12.55    12.47
S21, code 11 (dB)          13.73    13.63    12.81    12.66
S21 band, code 00 (dB)     11.90    10.16    11.13    11.78
S21 band, code 11 (dB)     12.20    10.57    11.45    11.97
S11 worst, code 00 (dB)    -16.29   -11.91   -16.72   -10.53
S11 worst, code 11 (dB)    -16.19   -12.43   -16.62   -10.15
NF, code 00 (dB)           2.53     2.96     2.20     2.22
NF, code 11 (dB)           2.49     2.89     2.16     2.20
P1dB, code 00 (dBm)        -15.49   -18.40   -16.59   -11.34
P1dB, code 11 (dBm)        -15.40   -18.36   -16.41   -11.32
settle, code 00 (us)       0.00     0.31     0.46     0.00
settle, code 11 (us)       0.00     0.29     0.43     0.00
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
is caught in every ``signoff run signoff/lna.toml``. The bench now reads
the reference from V(NS) and checks its nets first (section 12.4), and the
slip is carried into the layout script too.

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
would make a new dangling node for a missing one. On the design before
the band was won back, shorting GS alone gave 14.3 dB at tt and GP alone
13.2 dB, so M5's own sensing counts (not run again on the current design).

8.4 Sensing device with half its fingers
----------------------------------------

The planted sense_finger_slip draws M3 with 28 of its 58 fingers in the
schematic and in the layout script, and its build remakes the extraction.
In a copy, the extracted netlist holds M3 as 28 fingers of 10 um, and S21
falls to between 9.25 dB (ff_cold) and 10.76 dB (faults check of ``make
signoff``, extracted core), so the s21 row fails at ff_cold. With the
design's higher gain the fault now fails only there.

8.5 Follower with its body on the substrate
-------------------------------------------

The planted follower_body_slip draws M6 on the plain substrate with its
body on VSS, in the schematic and in the layout script, with no isolbox,
p-well tap or ring. It is held to the follower_gain row of
lna_schematic.toml (the op bench's gain from FG into the 50 ohm load at
1 GHz, at least 0.62), which falls from 0.628 to 0.583 at ss_hot (faults
check of ``make signoff``, schematic). In a copy built with ``make
extracted``, every one of M6's 32 extracted fingers has its body on VSS,
S21 at 1 GHz at ss_hot falls by 0.70 dB, and ``make rules`` finds no
isolated p-well. LVS matches the patched layout to the patched schematic,
so only a figure catches it.

8.6 Gate inductor
-----------------

``make lg_sweep`` runs the sp bench at tt, ss_hot and ff_cold in a copy of
the design for each Lg, each with its own extraction. The table gives S21
at 1 GHz, the worst S11 and the least S21 from 0.3 to 2.2 GHz (dB,
extracted core, bias schematic, before the bias was drawn).

=======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Lg (nH)  S21     S11     band    S21     S11     band    S21     S11     band
         tt      tt      tt      ss_hot  ss_hot  ss_hot  ff_cld  ff_cld  ff_cld
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======
2.3      14.07   -16.27  12.63   13.88   -10.11  10.95   13.09   -9.82   12.51
2.6      14.03   -16.65  12.63   13.86   -11.15  11.02   13.04   -10.00  12.49
3.0      13.97   -16.35  12.60   13.84   -12.20  11.08   12.96   -10.23  12.35
3.4      13.91   -14.96  12.54   13.81   -12.26  11.10   12.88   -9.00   12.16
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======

A larger Lg lowers S11 at ss_hot, where the input resistance is highest,
and at ff_cold up to 3.0 nH, and raises the band at ss_hot a little. The
design takes 3.0 nH, where S11 is best at ff_cold. Beyond it S11 rises at
ff_cold and S21 falls there (``make lg_sweep`` before the bias was
drawn).

8.7 Model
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
from both extracted blocks. AC runs hold G, Y and Z
at AC ground through 1 F and drive one of them at a time, and the currents
in the holding sources give the matrix. Noise runs probe one node through
1 ohm with the other two held, and the follower's noise is read at the load
with Z held. M1, M3 and M5 are found by their nets as in the noise script,
and Rf, Rc and RL by following their rsil units from net to net. What else
reaches a node is that node's rest (match, gate, sense). Rf and Rc enter
the model as sources between their two nets. The same command then runs the
whole LNA's .noise and AC at 0.3, 1 and 2.2 GHz.

The cancellation condition gm3 Rc = 1 + Rf/Rs is printed as its ratio
(model_cancel_ratio), 0.78 at tt, 0.57 at ss_hot, 0.75 at ss_cold and 1.08
at ff_cold. It reads lower than the op bench's ratio (0.91 at tt), because
the model's gm3 is the transconductance from G into Z, after the Cs and Cp
dividers and M4, where the op bench adds the devices' own gm3 and gm5. The
table compares the model with the transistors at 1 GHz (model bench of
``make signoff``, both blocks extracted).

=========  ========  ========  =======  =========  =========  =======
Corner     NF model  NF tran.  gap      S21 model  S21 tran.  gap
=========  ========  ========  =======  =========  =========  =======
tt         2.505     2.495     0.010    14.09      13.97      0.12
ss_hot     2.921     2.908     0.012    14.06      13.90      0.16
ss_cold    2.180     2.166     0.015    13.14      13.06      0.08
ff_cold    2.210     2.204     0.006    12.99      12.91      0.08
=========  ========  ========  =======  =========  =========  =======

Across the band the model keeps the conductances of 1 GHz and scales every
susceptance with frequency, and it takes the follower's phase lead at 1 GHz
as the output coupling's high-pass. At 2.2 GHz it reads 0.5 to 1.2 dB more
S21 than the transistors (most at ss_hot) and up to 0.21 dB more or less
NF. The gap grew from 0.2 to 0.7 dB when the merged netlist got its fringe
back, because the fringe capacitors join each gate to its drain, and the
model, whose parameters are those of 1 GHz, does not follow the extra phase
of gm1 and gm3 at the top of the band. The model is held at 1 GHz, where
the gap is 0.16 dB at most. The noise budget at tt is 56% source, 13% M3,
9% Rf, 8% M5, 3% each for Lg's loss, Rc and the follower, 2% each for the
gate's rest and RL, 1% for the rest at Y and 0.6% M1.

The planted sense_finger_slip_model is the patch of sense_finger_slip
(M3 at 28 of 58 fingers, remade in the layout), held to the model's own
S21 row (model_s21, at least 10 dB). Over the four corners the model's S21
falls to 9.29 to 10.85 dB (least at ff_cold), against 9.25 to 10.76 dB on
the transistors, so the row fails at ff_cold (faults check of ``make
signoff``).

9. CPU time
===========

``bash .ci/run`` on a clean clone with an empty HOME took 21.8 min of wall
time (1306 s) on the current design, with 1100 s of lna.toml's rows and
163 s of its faults, past the 20 min that CI is to stay under. When the
gain step was first drawn it took 24.3 min (1455 s) and 26.2 min (1572 s)
in two runs of one design. The figures below are from the first of those.
lna.toml sets the wall time, with 1212 s of rows and 200 s of faults, and
its runs kept seven or eight of the eight cores busy from the first minute
to the last. Its rows ran 8760 s of benches: P1dB 4580 s in 44 runs (104 s
each), start-up 1220 s in 104, the tone gain from a cold start 786 s in 4,
sp 787 s in 68, noise 509 s in 26, enable 340 s in 49, power 231 s, the
step bench 214 s in 14 and step_settle 95 s in 2. The step's own rows and
configuration add about 1000 s of CPU (about 2 min of wall time): two P1dB
runs, the step bench, the settle runs, noise, sp and enable in the step,
lna_step.toml and the step_slip fault. The same benches ran slower on the
clean clone than in the ``make signoff`` of the same commit in the working
tree (P1dB 104 against 85 s a run, the cold start 196 against 161 s),
which itself took 23.1 min with 56 sp runs of other work beside it at its
start. The P1dB bench is the lever left: a sweep that ends at -10 dBm for
the mismatch rows, whose P1dB lies at -15.7 dBm or below, would save about
740 s of CPU; it was not tried, and CI's wall time stays on the pending
list.

One whole ``make signoff`` (``signoff run`` of the four configurations,
started together) took 17.0 min of wall time and 109 min of CPU on 8 cores
on the current design, with both blocks extracted, the trim rows, the
model bench, the band's mismatch row, the power-down rows and the eight
planted faults. lna.toml sets the wall time (13.6 min of rows and 3.4 min
of faults), and the three small configurations run beside it in about
2 min. ``make test`` runs the rule counts and pytest beside it. With MN1,
MN2 and M3R parted into their schematic instances (section 5.2) a P1dB run
takes 9% longer. With every finger of the bias's reference and replicas a
device of its own it took 24% longer, and ``make signoff`` 19.3 min and
125 min of CPU. Before that change it took 16.5 min and 106 min of CPU.
``bash .ci/run`` on a clean clone with an empty HOME, with the rule
counts and pytest beside the sign-off, took 14.9 min of wall time. The transient benches select KLU (section 10.38), without which one
P1dB run on the drawn bias took ten times as long. Before the bias was
drawn, with the configurations run one after another, it took 15.3 min and
100 min of CPU. Before the power-down mode it
took 12.4 min and 87 min of CPU; the enable bench's 40 mismatch runs take
about 12 s each on an idle core. Before the P1dB sweep was shortened it took
20.7 min and 146 min of CPU, and the P1dB bench dominated, with 42 runs of
100 to 270 s each under that load. Its sweep then went from -30 to -6 dBm
in 25 steps of 40 ns. It now takes the small-signal gain in the first step
at -30 dBm, jumps to -22 dBm, 3.6 dB below the lowest P1dB, and goes on in
1 dB steps to -6 dBm, 18 steps in all, and one run takes about 90 s on an
idle core. At the four corners the P1dB of the shorter sweep lies within
0.006 dB of the longer one's (``signoff sim signoff/lna.toml p1db``). A
25 ps time step in place of 20 ps saved only 10% and moved P1dB by
0.02 dB, so the step stays.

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

10.28 Supply power over the target after the body tie
  With M6's body on OUT and the default code raised by 7.5%, the supply
  power at tt was 19.07 mW, over the 19 mW target, because the follower
  drew about 1% more. M7 went from 270 to 260 um, which takes 4% off the
  follower's current through its replica ratio, and the power fell to
  18.81 mW for 0.06 dB of the band at ss_hot.

10.29 M4 at ten fingers and M5 at fourteen
  M4 at 203 um in 10 fingers ran into the VDD rail, and Magic ran for
  11 min on it before it was stopped. M5 in 14 fingers shorted GP to VSS in
  the drawing and was not extracted. M4 went to 16 fingers of 10 um, and M5
  kept its 10 fingers with its drain strap in mid-row.

10.30 Ring left floating passed LVS
  In the one-device trial and in the core, LVS matched with the isolbox's
  n-well ring floating and with it tied to OUT, since neither the ring nor
  the well junction is a device that LVS compares. The rule script now
  counts a ring that is not on VDD and a p-well that is not on OUT, with
  planted cases in its tests.

10.31 RL drop over 0.45 V at the top code
  After the default code was raised, the drop across RL at code 11 was
  0.459 V at ss, bcs, 85 C, 1.08 V, over the plan's 0.45 V at the hot
  1.08 V crossings, and 0.452 V there at code 01. Code 11 keeps the
  earlier top current, so the drop had been 0.456 V before. M5 went from
  110 to 116 um, whose 4% more current into Z takes that much off RL's
  share of M4's, and the drop at code 11 fell to 0.444 V for 0.04 dB of the
  band at ss_hot.

10.32 startup_slip no longer applied
  With MS2's gate moved from VSS to ENB, the planted startup_slip patch,
  whose context held MS2's old line, no longer applied to lna_bias.spice.
  It was written again against the bias with the mode, and ``patch
  --dry-run`` applies both it and enable_slip.

10.33 S22 of an LNA turned off in the datasheet
  The off_isolation row runs the sp bench with EN = 0, and the datasheet's
  table script took S22 from every sp run folder, so the greatest S22 read
  -0.01 dB, the reflection of the LNA turned off. The script now leaves out
  the runs with a pins code (folders *_pins_*), and its test case holds
  such a folder.

10.34 Contact ends of a segmented reference
  Drawn as 24 equal segments, the 241.2 um reference resistor reads 944
  ohm against 840 ohm as one device at tt (a one-resistor deck), because
  every rsil carries the kit's contact resistance at both ends (rzspec,
  about 2.3 ohm an end at 2 um). That would have lowered the reference by
  about 13%, since it goes about as R^-1.2. The schematic now lists every
  unit as it is drawn, and the unit's length was fitted again (section
  12.1).

10.35 Reference PMOS in narrow fingers
  A first unit plan split MP1 to MP6 into 2.75 um fingers for one mirror
  row. MP1's fingers then no longer matched M2's and M5's (11 and 11.6 um),
  and gm1 Rf fell by 2% at tt and 3% at ff_cold at the same reference (op
  bench). The mirror devices keep their 11 um fingers, and MP1 and MP2 are
  a matched pair side by side.

10.36 A lost label renames no net
  The first planted case for the startup bench's net check left out BP's
  label in the drawn bias. signoff's extraction names every net from the
  schematic once the match succeeds, so the net was still BP and the case
  passed. The planted case now renames BP in the schematic and the label
  (tests/faults/bias_net_renamed.patch), as a rename in the bias would.
  As a fault of lna.toml it was not counted as caught, because signoff's
  fault check asks a row to go from pass to fail, and the startup row
  then gives no value, an error that fails the run. The patch is instead
  applied by a test of post.settle to copies of the bias's schematic and
  layout script, whose net check then fails. In a copy with the patch and
  ``make extracted``, every startup run at tt failed with "lna_bias in the
  run's netlist has no net BP", and without the check the run after the
  1 us ramp read 0.04 us, a pass.

10.37 Settling row without its options
  The first bias_startup post line named a working-value file that the
  bench does not write and read a start-up column that the bench no longer
  has, so every run of bias_settle gave no value and signoff failed the
  row. It now names vns_work.txt and passes --no-leak.

10.38 Transient benches slow on the drawn bias
  The first ``make signoff`` with both blocks extracted took 820 to 920 s
  for one P1dB run, against about 100 s before, 62 s on average for an
  enable run, and 23.8 min before it stopped, because the enable bench at
  ff, bcs, 85 C, 1.32 V failed at the EN edge (timestep too small at D2).
  The time points and iterations of a P1dB run were the same with and
  without the bias's wiring capacitance (3625 points and 10,829 iterations
  over a tenth of the run); 665 capacitors that couple the resistor
  strings' inner nodes to each other and to the bus lines made each
  factorization of the default sparse solver about eight times dearer.
  The transient decks (startup, enable, power, function and p1db) now
  select KLU: a P1dB run takes 75 to 80 s, the failing enable run 6 s, and
  startup, enable, power and function at the four corners with every
  at-value give the default solver's figures to four decimals (against
  the runs of section 12.3 and the tone runs of the first ``make
  signoff``), as P1dB does within 0.002 dB on the
  schematic bias at tt and at codes 00 and 11. The noise bench and the
  model bench keep the default solver, since KLU breaks .noise.

10.39 Merged fingers drew one mismatch sample
  At ss_hot the least S21 in the band was 10.23 dB in the worst of 20
  samples, 0.93 dB under nominal. layout/merge_fingers.py had folded the
  sixteen fingers of MN2, the two of MN1 and the three of M3R each into one
  device, and the kit draws w and l once per instance with no area
  scaling, so each merged device moved the length of all its fingers as
  one. The gain at ss_hot, which moves 1.65 times further per percent of
  bias current than at the slow crossing, turned that into the spread
  (section 5.2). The bias schematic now gives MN1 and M3R as one instance
  a finger and MN2 as four instances, and make extracted parts the drawn
  fingers the same way, which cuts the band's sigma at ss_hot from 0.387
  to 0.327 dB in 100 samples. Every finger a device of its own gave the
  same sigma but took CI past 20 minutes.

10.40 Mismatch samples read in name order
  The first node table of sweeps/mismatch_split.py paired each sample's
  operating point with another sample's band, and its fit of the band on
  the currents gave R squared 0.06. collect() listed the sample folders in
  name order (1, 10, 11, ..., 2), which only the statistics had tolerated.
  It now returns them in the order of their seeds, and a test with eleven
  samples holds it there. The fit gives R squared 0.99.

10.41 Capacitor plates left out of the step's schematic
  The full-gain cost of the step was 0.383 dB at ss_hot and 2.2 GHz on the
  schematic and 0.726 dB with the block drawn, and s21_band_mismatch fell
  to 9.76 dB in sample 9 at ss_hot. The kit's cap_cmim leaves its plates'
  capacitance to the extraction, and each 50 pF capacitor is 35,000 um2 of
  Metal5 over the substrate, about 280 fF on A and on B. The plates are now
  in the sizing runs, but neither their side nor the switches' sizes take
  the cost back (section 13.2), and the band's margin in mismatch stays
  open in signoff/pending.

10.42 Step followed the follower's output resistance
  The first notes of lna_step held that a matched pi's step does not
  follow the follower's output resistance. It does once rsil moves every
  arm, because the pi is then no longer matched and the follower drives it
  from 10 to 22 ohm, not from 50 ohm: the step ran from 11.24 dB at
  ff_cold to 12.56 dB at ss_hot in the first sizing. The notes now say so,
  and the step is centred at tt inside its window.

10.43 Sizing copies simulated the drawn step
  Once lna_step had its layout key in signoff/lna.toml, the copies of
  sweeps/step_sizing.py simulated its extraction whatever their edits, and
  two variants printed the same figures. The script now takes lna_step's
  [[cell]] entry out of the copy's lna.toml and fails when it has none.

10.44 Picture key lines overlapped on the wide step
  The key of doc/lna_step_layout.png printed its lines over one another,
  because layout/plot_layout.py spaced them by a fixed 7 um while the font
  grows in um on a wide cell. The spacing now grows with the glyph height,
  and the bias picture comes out byte for byte as before.

10.45 Code 00 lost the band at ss_hot
  At code 00 the least S21 from 0.3 to 2.2 GHz was 9.98 dB at ss_hot,
  because code 00 sat 7.1% below the default and the band edge there moves
  about 0.06 dB per percent of bias current. The trim rows held S21 at
  1 GHz only. RT2 is now two units in parallel, which puts code 00 at
  -4.4%, and s21_band_trim holds the band at the end codes.

11. Power-down mode
===================

11.1 Circuit
------------

Two static pins, EN and ENB, come after TRIM1 and TRIM0 in the ports of
lna and lna_bias. EN = 1 with ENB = 0 runs the LNA as before, and EN = 0
with ENB = 1 turns it off. Both are driven from outside, since an inverter
inside would be logic, which the specification excludes. The mode lives in
lna_bias alone, and the core has no switch. The table gives each device of
the mode (spice/lna_bias.spice).

=======  ===========  =====  =========  ==============================================
Device   Node         Gate   Off level  What it turns off
=======  ===========  =====  =========  ==============================================
MEP      BP           EN     VDD        MP1 to MP6; VBP follows through RFP: M2, M5
MER      NR           ENB    VSS        MN1, MN2, and the start-up's sense MS3
MEC      VC           ENB    VSS        MC1, MC2, MS4
MES      SU           ENB    VSS        the start-up device MS1
MEN      VBN          ENB    VSS        M7 (and its replica M7R through RFN)
MEB      VBS          ENB    VSS        M3 (and the replica M3R through RFS)
MEA      VCAS         ENB    VSS        M4 and M1C (and the replica M4C through RFC)
MS2      SU pull-up   ENB    cut        the start-up's pull-up, so SU's clamp draws nothing
MP8      VC trickle   ENB    cut        the 1 uA trickle into VC, so MEC draws nothing
=======  ===========  =====  =========  ==============================================

Each clamp is an sg13_lv device of 1 um at the core's length: 0.7 kOhm
(NMOS) and 1.9 kOhm (PMOS) on at tt, and 30 to 50 pA off at tt, 2 to 4 nA
at ff, 85 C, with 1.2 or 1.32 V across (a one-device deck of each on the
kit's models). No node that a clamp holds has a current source left in the
off mode, so no clamp fights a device, and each empties its filter (8 to
17 pF behind 2 kOhm) in tens of ns. MS2 and MP8 had their gates on VSS;
with the gates on ENB, which is at VSS while the LNA runs, they work as
before.

11.2 Benches and rows
---------------------

Every bench that holds the LNA drives EN and ENB from the parameter pins,
a code from 0 to 3 with EN its high bit, as it drives the trim pins from
code: 2 runs the LNA (the default), 1 turns it off, 0 and 3 tie both pins
to one level. The model bench takes code 2 alone and fails on another,
since its model is of the running LNA. One bench is new, and the power
bench reads the current of the LNA turned off too.

* benches/enable.sp starts from the working point with EN = 1, lets EN fall
  and ENB rise at 1 us with 100 ps edges, and prints the supply current
  15 us later (off_current_ua). Its second run starts from the operating
  point with EN = 0 and the supply up, raises EN at 100 ns, and writes
  V(NS), the top of the reference resistor, which post.settle judges
  against its working value from an operating point with EN = 1
  (settle_us, 5% band).
* benches/power.sp ramps the supply from zero with the pins tied to rails
  (uic) and prints the supply power and current averaged over the 1 us
  that ends tread after the ramp (4.9 us by default, so 4 to 5 us for the
  power rows as before). The power-down rows set tread to 15 us: with EN
  low (pins code 1) after a 1 and a 100 us ramp for off_ramp, with
  EN = ENB (codes 0 and 3) for pins_illegal.

The rows of lna.toml for the mode are off_current (at most 1 uA at the
four corners), off_current_hot (at most 5 uA at ff_cold taken to 85 C,
which is ff, bcs, 85 C, 1.32 V), enable_settle and enable_settle_mismatch
(at most 5 us at the four corners and in 10 samples at each), off_isolation
(sp bench at pins code 1, S21 at 1 GHz at most -20 dB), off_ramp (at most
1 uA after a 1 and a 100 us ramp with EN tied low) and pins_illegal (at
most 2 mA with both pins low and both high). Every other row runs with
EN = 1 and ENB = 0, and the startup rows with both pins tied to rails
through the ramp.

11.3 Figures at the corners
---------------------------

The table gives the mode's figures from ``make signoff`` on the current
design (all three blocks extracted, code 01, full gain but for the line of
the step). The mismatch line is the worst of 10 samples at each corner,
and the isolation the worse of the two step states.

==============================  =======  =======  =======  =======
Figure                          tt       ss_hot   ss_cold  ff_cold
==============================  =======  =======  =======  =======
off current (uA)                0.150    0.194    0.107    0.101
off current in the step (uA)    0.083    0.108    0.026    0.039
off current at 85 C (uA)                                   1.558
enable time (us)                0.55     0.84     0.98     0.33
enable time, mismatch (us)      0.63     0.98     1.43     0.37
off isolation S21 (dB)          -37.6    -39.7    -37.4    -36.1
off from a 1 us ramp (uA)       0.161    0.218    0.117    0.106
off from a 100 us ramp (uA)     0.120    0.151    0.086    0.084
EN = ENB = 0 (mA)               0.307    0.158    0.112    0.498
EN = ENB = 1 (uA)               0.53     0.65     0.13     0.39
==============================  =======  =======  =======  =======

Every row of the mode holds. From a zero start the off current reads up to
0.22 uA (ss_hot, 1 us ramp), a little more than after EN falls on a running
LNA (0.19 uA at most, at ss_hot). With both pins low the PMOS clamp holds
BP at VDD while the ungated start-up pulls it down, and the LNA draws up to
0.50 mA with no gain; with both high every bias line but BP is clamped low,
and the current is leakage.

The planted fault enable_slip (tests/faults/enable_slip.patch) puts MS2's
gate back on VSS and leaves SU unclamped, so with EN = 0 MS1 pulls BP
against MEP. 15 us after EN falls the supply then carries 0.72 to 2.25 mA
at the four corners, and off_current fails (faults check of ``make
signoff``). With the bias drawn, the patch carries the same slip into the
layout script (section 12.4).

11.4 Crossings
--------------

The table gives the mode's figures at the 16 crossings from the enable,
power and sp benches of ``make crossings`` (``signoff sim
sweeps/crossings.toml enable power`` and ``sp``, ``--corner <all 16>
--samples 0``) on the current design (all three blocks extracted, code 01,
full gain but for the column of the step). The off current from power-up
is the worse of the 1 and 100 us ramps, and the isolation the worse of the
two step states.

====================  =======  =======  =======  =======  =======  =======  =======
Crossing              off      off in   enable   off      isolat.  EN=ENB   EN=ENB
                      (uA)     step     (us)     from     (dB)     =0       =1
                               (uA)              ramp              (mA)     (uA)
                                                 (uA)
====================  =======  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   0.107    0.026    0.98     0.117    -37.4    0.112    0.13
ss wcs -40 C 1.32 V   0.105    0.006    0.76     0.119    -37.3    0.281    0.17
ss wcs 85 C 1.08 V    0.194    0.108    0.84     0.218    -39.7    0.158    0.65
ss wcs 85 C 1.32 V    0.197    0.072    0.78     0.226    -39.6    0.307    0.72
ss bcs -40 C 1.08 V   0.084    0.040    0.72     0.088    -36.8    0.118    0.10
ss bcs -40 C 1.32 V   0.083    0.010    0.51     0.089    -36.7    0.291    0.14
ss bcs 85 C 1.08 V    0.157    0.114    0.62     0.168    -38.4    0.162    0.53
ss bcs 85 C 1.32 V    0.160    0.085    0.52     0.173    -38.3    0.305    0.59
ff wcs -40 C 1.08 V   0.127    0.061    0.58     0.137    -36.8    0.282    0.37
ff wcs -40 C 1.32 V   0.127    0.031    0.46     0.140    -36.7    0.497    0.48
ff wcs 85 C 1.08 V    1.422    1.402    0.57     1.380    -39.1    0.347    2.59
ff wcs 85 C 1.32 V    1.567    1.549    0.48     1.524    -39.1    0.626    2.89
ff bcs -40 C 1.08 V   0.100    0.066    0.42     0.104    -36.2    0.279    0.32
ff bcs -40 C 1.32 V   0.101    0.039    0.33     0.106    -36.1    0.498    0.39
ff bcs 85 C 1.08 V    1.410    1.405    0.41     1.359    -37.8    0.348    2.53
ff bcs 85 C 1.32 V    1.558    1.554    0.34     1.505    -37.8    0.630    2.84
====================  =======  =======  =======  =======  =======  =======  =======

The enable time, the isolation and the current with EN = ENB hold their
rows at every crossing. The off current holds 1 uA at the 12 crossings that
are cold or slow (0.197 uA at most after EN falls, 0.226 uA from power-up
and 0.114 uA in the step), and reads 1.41 to 1.57 uA at the four fast
crossings at 85 C after EN falls, 1.40 to 1.55 uA there in the step and
1.36 to 1.52 uA from power-up. There the plan holds it to 5 uA
(off_current_hot, 1.56 uA at ff, bcs, 85 C, 1.32 V), since the core's
devices leak with their gates at a rail and the core has no switch; against
the 1 uA of off_current those four are listed on the pending list with
their figures. The crossings configuration also runs the enable bench at
85 C at every crossing, for off_current_hot, which repeats the hot
crossings' figures.

11.5 The running LNA
--------------------

The core has no switch, so no figure of the running LNA should move. sp
and noise at the four corners (``signoff sim signoff/lna.toml sp noise
--corner tt,ss_hot,ss_cold,ff_cold``, extracted core) give the figures of
the design before the mode within 0.0001 dB (against the values of the last
``make signoff`` before it): S21 at 1 GHz 13.973,
13.838, 13.002 and 12.960 dB, least S21 in the band 12.598, 11.077, 11.826
and 12.346 dB, worst S11 -16.349, -12.202, -16.795 and -10.227 dB, NF at
1 GHz 2.495, 2.923, 2.175 and 2.197 dB, NF over the band 2.882, 3.437,
2.566 and 2.631 dB, and the reference current on the schematic (op bench)
119.10, 82.09, 100.82 and 187.81 uA. The start-up moves a little, since
the clamps add their junctions to NR, VC, SU and BP: settling after the
1 us ramp is 0.60 us at ss_cold (0.59 before) and 0.66 us at code 00 there
(0.65), and at ff, wcs, 85 C, 1.08 V it went from 0.14 to 0.06 us (a copy
of the design before the mode, run at three crossings). At ff, wcs, 85 C
sp moved by 0.001 dB at most.

12. Drawn bias
==============

12.1 Circuit as drawn
---------------------

layout/lna_bias.py draws lna_bias as its schematic gives it, and the
schematic changed in one place for it. Each rsil unit carries its contact
resistance at both ends (section 10.34), so the reference resistor and its
trim pieces are now one unit, 2 um by 10.87 um, repeated in one
orientation: RB is 20 units in series, RT1 and RT2 two in parallel each
and RT3 three in parallel. RCAS is 36 units of 1 um by 25 um (6.50 kOhm, the
earlier 950 um resistor within 0.4%), and each filter resistor 11 such
units (about 2 kOhm). The schematic lists every unit, and the unit's length
was fitted at tt to the earlier reference at code 01 with the switches'
on-resistance included. The transistors keep their sizes and fingers
(section 10.35).

The table gives the reference current (RB's current, section 4) at the
default code before and after the change, from the op bench with MN2's
drain current probed on a copy of the design before it, and from
``signoff sim sweeps/bias_drawn.toml op --corner tt,ss_hot,ss_cold,ff_cold
--at code=0,1,2,3`` on the drawn bias. The schematic gives the same
figures to the digits shown. Section 7 gives every code.

====  ===============  ===============  ===============  ===============
Code  tt (uA)          ss_hot (uA)      ss_cold (uA)     ff_cold (uA)
      before, now      before, now      before, now      before, now
====  ===============  ===============  ===============  ===============
01    117.55, 117.59   83.25, 84.47     107.46, 109.13   181.72, 178.20
====  ===============  ===============  ===============  ===============

The contact ends have a corner spread of their own, so the reference now
spans 84.5 to 178.2 uA at code 01 in place of 83.3 to 181.7 uA, 1.5% more
at the slow corners and 2% less at ff_cold.

12.2 Layout
-----------

layout/lna_bias.py places the kit's PCells and draws straight routes with
the helpers that it shares with the core's script (layout/draw.py), and
``make gds`` writes build/gds/lna_bias.gds. The cell is 389.0 um by
115.0 um (44,735 um2), of which the five MIMs take 63%.
doc/lna_bias_layout.png is drawn from it by layout/plot_layout.py.

The five MIMs stand in one row above a strip of devices, with the VSS
rail along the bottom and the VDD rail under the MIMs. The table gives the
matching as drawn.

==================  ==========================================================
Devices             Arrangement
==================  ==========================================================
MN1, MN2            2-finger units in one row, D B B B B A B B B B D (A = MN1,
                    B = MN2, D = dummy), common centre
MC1, MC2            the same order in the row beside it, so D1 and D2 run
                    straight between the rows
MP1, MP2            11 um single fingers side by side in one orientation,
                    between two dummies; MP3 to MP6 continue the PMOS row
M4C, M4R, M3R, M7R  each under the PMOS that feeds it, with a dummy finger on
                    each side
RB, RT1 to RT3      one array of 27 units of 2 um by 10.87 um in one
                    orientation, a dummy unit on VSS at each end; MT0 beside
                    it and MT1 above its trim end
RCAS, RF*           meanders of equal 1 um by 25 um units joined at
                    alternate ends
CFP1, CFP2, CFN,    MIM units of 75 um, the kit's largest
CFC, CFS
==================  ==========================================================

Every port and the inner nets BP, NR, SU, NS, VC, BC, BS, BN, D1, D2, T1,
T2, T3, NC and NB are labelled on metal in the top cell. Substrate ties
run along the VSS rail and beside the device rows, and VSS is the only net
that taps the substrate.

12.3 Extraction
---------------

Magic's netlist of the bias (``signoff extract signoff/lna_bias.toml
lna_bias``) holds 123 MOS fingers (18 of them dummies), 109 rsil units, the
5 MIMs and 942 fF of wiring capacitance in 994 capacitors. ``make
extracted`` merges the parallel fingers into 40 MOS devices, with the
fringe of the merged fingers added back as 20 capacitors, as for the core,
and lna.toml simulates both blocks from their merged netlists. MN1, MN2
and M3R are parted into the instances of the schematic (section 5.2), and
every other device into one; the first merge gave 34 devices. lna_bias.toml
simulates Magic's per-finger netlist.

The merged bias was compared with the per-finger one before its figures
were taken: sp, noise, startup, enable and power at the four corners with
every at-value of lna.toml, once with the merged bias and once with
Magic's (``signoff sim signoff/lna.toml sp noise startup enable power``
in a copy whose lna_bias entry names no extracted netlist). Every figure
agrees within 0.0003, but for bias settling after the 1 us ramp, which
differs by 0.003 us at ss_hot and 0.07 us at ss_cold at code 00.

Drawing the bias moved nothing at DC, since the extraction adds
capacitance and no resistance, and the sizes are the schematic's: the
reference, VBP, VBN, VCAS and VBS agree with the schematic bias to six
figures at the four corners (startup bench working values; VBP 0.576,
0.466, 0.402 and 0.682 V, VBN 0.590, 0.582, 0.657 and 0.611 V, VCAS 0.902,
0.860, 0.878 and 0.950 V, VBS 0.484, 0.485, 0.569 and 0.494 V at tt,
ss_hot, ss_cold and ff_cold). Against the schematic bias, with the core
extracted in both, S21 at 1 GHz moved by +0.001 dB, the least S21 in the
band by +0.001 dB, S11 by +0.005 dB at most, NF at 1 GHz by -0.0001 dB and
NF over the band by -0.001 dB at most, and bias settling after the 1 us
ramp from 0.39 to 0.44 us at ss_cold and from 0.30 to 0.29 us at ss_hot
(``signoff sim signoff/lna.toml sp noise startup`` on both).

12.4 Benches, rows and faults
-----------------------------

The drawn bias has no device names, so the startup bench reads the
reference as V(NS), the top of the reference resistor, against its
working value from an operating point at the end supply, and writes VBP,
VBN, VCAS, VBS and SU beside it. Its post script first reads the run's
netlist and fails unless lna_bias holds the nets BP, NR, SU and NS, because
the bench's leakage on a missing net would make a new node and no error.
The start-up device's own current has no net, so startup_leak moved to
lna_schematic.toml with the earlier bench (benches/startup_leak.sp), which
reads it by device probe on the schematic.

signoff/lna_bias.toml judges the drawn bias on Magic's per-finger netlist,
loaded by the core's schematic: DRC, LVS, extraction, the locked row
bias_settle (the reference within 5% and VBP, VBN, VCAS and VBS each within
2% of its working value, after a 1 and a 100 us ramp), the rule script's
rows, and the planted layout fault bias_layout_open (the Via1 from NS to
RB1 left out), which LVS catches. startup_slip and enable_slip now patch
the layout script with the schematic, and are built by ``make extracted``.
A new planted case, bias_net_renamed, renames BP in the schematic and its
label, and a test of post.settle applies it (section 10.36).

12.5 Sign-off
-------------

``make signoff`` runs signoff/lna_bias.toml beside the other three
configurations. On the drawn bias it passes the lock check, DRC (the kit's
deck, no error), LVS (147 devices and 10 ports match) and the extraction
(942 fF of wiring capacitance), and its planted layout fault
bias_layout_open fails LVS. The locked row bias_settle holds at the four
corners on Magic's per-finger bias, 0.66 us at worst (ss_cold, 1 us ramp;
0.18, 0.56 and 0.02 us at tt, ss_hot and ff_cold). The rows lu_b and
wide_space stand open with a 'tool:' reason as the core's do, and ``make
rules`` finds no LU.b or wide-metal spacing violation and no isolated well
on the bias, so the run ends at SIGNOFF OPEN. lna.toml, which now simulates
both blocks from their merged extractions, ends at SIGNOFF PASS with all
37 items and its five planted faults, startup_slip and enable_slip among
them with the slips carried into the layout script. lna_core.toml and
lna_schematic.toml end as before, OPEN on the core's two rule rows and
PASS.

13. Gain step
=============

13.1 Circuit
------------

lna_step (spice/lna_step.spice) holds the output coupling and a matched
12 dB pi of rsil. Cout (CA, six 75 um MIM units, about 50 pF) couples OUT
to the inner node A, the pi runs from A to B, and a second capacitor of the
same size (CB) couples B to RFOUT. Both bottom plates are on the inner
nodes. With STEP = 0 and STEPB = 1 the bypass MB shorts the series arm and
both shunt switches are off (full gain); with STEP = 1 and STEPB = 0 MB is
off and the shunt arms go to VSS (the step). A string of five rsil units
(about 7 kOhm) holds B, and through the series arm A, at VSS, so every
switch that is on sees Vgs = VDD and RFOUT has no DC path into the IP. The
pins come from outside as EN and ENB do, because the IP holds no logic.

The table gives the devices. Every arm is built from one rsil unit, so the
ratio of the arms holds when rsil's sheet resistance moves.

=============  ===========================================  ==================
Device         Size                                         Value at tt
=============  ===========================================  ==================
CA, CB         six cap_cmim 75 um by 75 um each             about 50 pF each
Series arm     five rsil units of 4 um by 10.4 um           about 102 ohm
Shunt arms     four of the same units each                  about 82 ohm
MB             sg13_lv, 600 um in 10 um fingers             about 0.7 ohm on
MSA, MSB       sg13_lv, 70 um in 10 um fingers              about 6 ohm on
Gate strings   seven rsil units of 0.5 um by 100 um each    about 9.7 kOhm
Pull-down      five of the same units                       about 7 kOhm
=============  ===========================================  ==================

The pi is matched to 50 ohm at tt, so the follower sees about 50 ohm in
both states. The step still follows rsil's absolute value against the
outer 50 ohm, because the follower's output resistance (10 to 22 ohm) is
far below 50 ohm: scaling every arm by 0.68 or 1.35 moves an ideal pi's
step by 0.3 dB between 50 ohm ports but by 0.8 to 1.0 dB behind 15 ohm.
An unmatched pi tuned for the least spread over the corners gave no better
than the matched one, so the step is centred at tt and spans the window.

13.2 Sizing
-----------

Each sizing was run with ``sweeps/step_sizing.py`` in a copy, with the sp
bench in both states at the four corners, against the LNA without the step
(the former Cout of three units), both other blocks extracted and
lna_step schematic. Every variant and its figures are recorded in
runs/attempts/step_sizing-1.md to -4.md. The bypass trades its
on-resistance, which sets the cost at 0.3 GHz, against its junction and
overlap capacitance on A and B, which sets the rise to 2.2 GHz: at ss_hot
1200 um cost 0.468 dB at 2.2 GHz, 800 um 0.397 dB and 400 um 0.420 dB.
Smaller shunt switches cost less in full gain but widen the step's spread,
because their on-resistance falls with rsil at ff_cold (50 um gave 11.11 dB
there). A decomposition at the first sizing put 0.15 dB of the cost at
ss_hot and 2.2 GHz on the capacitors, off arms and pull-down, 0.11 dB on
MB's on-resistance and 0.14 dB on its capacitance. At ss_hot MB's
on-resistance is about twice that at tt, and the off switches' leakage at
ff_cold is a few nA (the off current rows below hold it).

The full-gain cost of the sizing taken is given by corner and frequency
in the table, on the schematic and with the drawn block (the sp bench at
the four corners with lna_step from its merged extraction, against the
same reference).

==========  ======================  ======================  ======================
Corner      0.3 GHz (dB)            1 GHz (dB)              2.2 GHz (dB)
            schematic, extracted    schematic, extracted    schematic, extracted
==========  ======================  ======================  ======================
tt          0.201, 0.272            0.222, 0.317            0.278, 0.494
ss_hot      0.229, 0.290            0.259, 0.365            0.383, 0.726
ss_cold     0.214, 0.278            0.237, 0.332            0.306, 0.548
ff_cold     0.193, 0.277            0.210, 0.310            0.233, 0.386
==========  ======================  ======================  ======================

On the schematic the cost stays under the 0.4 dB budget at every corner and
frequency. The drawn block misses it at ss_hot, ss_cold and tt at the top
of the band, because each 50 pF capacitor puts about 280 fF of Metal5 over
the substrate on its inner node (278 fF on A and 283 fF on B in Magic's
extraction), which the schematic does not hold (section 10.41). With the
plates added to the schematic the cost is 0.657 dB at ss_hot, and neither
turning the capacitors over nor resizing the switches takes back more than
0.02 dB (runs/attempts/s21_band_mismatch-5.md to -7.md).

13.3 Layout
-----------

layout/lna_step.py draws the block on the helpers of layout/draw.py, and
``make gds`` writes build/gds/lna_step.gds. The cell is 542.4 um by
154.2 um (83,638 um2). Each capacitor is a block of three by two MIMs on
one Metal5 plane and one TopMetal1 plane, CA on the left and CB on the
right. The strip between them holds, from the bottom, the VSS rail with
its substrate tie, MSA, MB and MSB, the row of the thirteen arm units with
a dummy at each end, all in one orientation, and the 26 long units of the
gate strings and the pull-down. A and B reach their plates on wide Metal5,
and the five pins are labelled on TopMetal1. doc/lna_step_layout.png is
drawn from the GDS by layout/plot_layout.py.

.. image:: lna_step_layout.png

13.4 Benches, rows and faults
-----------------------------

Every bench drives STEP and STEPB from one parameter, atten, as pins drives
EN and ENB: 1 is full gain and the default, 2 the step, 0 and 3 tie both
pins to one level. Every row that existed runs in full gain. The step bench
(benches/step.sp, post.step) runs the sp sweeps in both states and gives
the step, its flatness and the step state's match and stability. The
step_settle bench starts a -30 dBm tone at 1 GHz from the operating point,
swaps the pins at 50 ns and runs to 0.5 us, one way a run (way 0 to the
step, way 1 back), and post.gain_settle reads the gain cycle by cycle. The
noise, p1db, sp and enable benches give step_nf, step_p1db, step_illegal,
off_isolation in both states and off_current_step. The model bench runs in
full gain only.

signoff/lna_step.toml judges the block alone: DRC, LVS (54 devices and 5
ports, the arm dummies shorted to VSS and left out by LVS), Magic's
extraction, the row step_block_db (the block between 50 ohm ports, Magic's
per-finger netlist) and the fault step_via_open, a missing Via1 under a
shunt arm, which fails LVS. The fault step_slip puts MB's gate string on
STEP in the schematic and the layout, and the s21 row catches it: MB then
switches with the shunt switches, so in full gain all three are off and
the series arm alone costs about 8 dB (13.66 to 5.51 dB at tt).

13.5 Figures
------------

``make signoff`` on the current design ends lna.toml at SIGNOFF PASS with
its 52 items met and its six planted faults caught, and lna_step.toml at
SIGNOFF PASS. lna_schematic.toml ends at SIGNOFF OPEN on follower_gain
(0.609 at ss_hot) with follower_gain_out (0.636) met and the fault
follower_body_slip, aimed at it, caught. lna_core.toml and lna_bias.toml
end at SIGNOFF OPEN on their 'tool:' rule rows. The table gives the step's
figures by corner from that run (all three blocks extracted, code 01).

.. include:: datasheet_step.rst

Every row of the step holds at the four corners. The step is 12.06 dB at
tt and runs from 11.21 dB at ff_cold to 12.65 dB at ss_hot, and its ten
samples at ss_hot lie from 12.61 to 12.70 dB, since the arms share one
unit and the switches' draws move it little. The step is flat within
0.38 dB, worst at ss_hot, where the bottom plates load B in the step. S22
in the step is -10.17 dB at ss_hot against -10 dB, the thinnest margin of
the step, and -14.30 dB there on the schematic without the plates. The
noise figure in the step is 5.83 dB at worst (ss_hot, 2.2 GHz), the
input P1dB -17.11 dBm at ss_hot, and the gain settles within 12 ns of the
swap to the step and 5 ns back (tt). With STEP = STEPB the LNA stays
unconditionally stable (K of 39.7 or more, abs(delta) 0.970 at most). The
block alone between 50 ohm ports steps 11.70 to 12.06 dB on Magic's
per-finger netlist (lna_step.toml), where its step varies little with
rsil because a matched pi scaled by k sits near its least loss. The merged
and per-finger step netlists agree within 0.0001 dB in step_db and in S21
at 2.2 GHz at ss_hot (``signoff sim sweeps/step_per_finger.toml step``).

13.6 Crossings and mismatch
---------------------------

At the sixteen crossings (``signoff sim sweeps/crossings.toml step``, the
step bench of ``make crossings``, the three blocks extracted) the step
runs from 11.10 dB (ff, bcs, -40 C, 1.32 V) to 12.91 dB (ff, wcs, 85 C,
1.32 V), inside 11 to 13 dB, and S22 in the step is -10.17 dB at worst
(ss, wcs, 85 C, 1.08 V). The rest of ``make crossings`` was run with the
step drawn bench by bench (sections 5.1, 5.3 and 11.4).

In full gain the step costs the band at ss_hot 0.73 dB, so the band's
margin in mismatch falls under its targets. With 20 samples as ``signoff
sim --samples 20`` draws them, the least S21 in the band is 9.77 dB at
ss_hot (sample 12, 10.44 dB nominal) and 10.13 dB at ss, bcs, -40 C,
1.08 V (10.57 dB nominal), against the 10.25 dB that the step was to
leave, and S21 at 1 GHz at that crossing is 11.04 dB at worst. With 100
samples at ss_hot (``signoff sim signoff/lna.toml sp --corner ss_hot
--samples 100``) the band's mean is 10.38 dB and its sigma 0.33 dB, and
15 samples fall under 10 dB. In the ten samples of s21_band_mismatch the
least is 10.04 dB (sample 8 at ss_hot), so that row holds, but only on
its draw: seven of the ten blocks of ten samples in the 100 hold one under
10 dB. The three attempts of runs/attempts/s21_band_mismatch-5.md to -7.md
found no sizing or orientation of the step that takes back more than
0.02 dB, and the pending list carries the band's margin with its figures.


14. Open points
===============

Every open point is on the pending list, which CI prints. The least S21
from 0.3 to 2.2 GHz holds 10 dB at every corner and code and in the ten
mismatch samples of s21_band_mismatch, but 15 of 100 samples at ss_hot
fall under 10 dB, and the follower's gain through the step misses its row
at ss_hot (0.609 against 0.62); both come from the step's full-gain cost,
mostly the bottom plates of its capacitors (section 13.2). The band's
margin in 20 samples misses its targets with and without the step. The
-3 dB bandwidth at ss_hot is 2.17 GHz against the stretch row's 2.5 GHz.
M3's gm/Id and M1C's margin miss at fast and hot crossings. The rule rows
lu_b and wide_space of the core and the bias stand open because signoff
cannot take their figures, and signoff refuses the isolbox device, for
which lna.spice carries the kit's model. The off current reads 1.41 to
1.57 uA at the four fast crossings at 85 C against off_current's 1 uA, and
1.40 to 1.55 uA there in the step (section 11.4). The model over the band
and with the step is not built yet.
