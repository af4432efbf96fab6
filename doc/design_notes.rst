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
(160 um in 10 um fingers). The bleed device M5 at Z (110 um at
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
default code 7.5% higher        gm over the fixed capacitance at ss_hot,
                                within 19 mW at tt
M6 body on OUT, 272 um          no body effect in the follower, and less
                                capacitance at FG
M7 at 260 um                    4% less follower current, for 19 mW at tt
M4 at 160 um in 10 um fingers   42 fF less at Z, with M3's Vds held by the
                                wider fingers' lower threshold
==============================  ===============================================

The last seven changes were made once the extraction kept every finger's
capacitance (section 3). They lift the least S21 in the band at ss_hot from
8.84 to 11.11 dB on that netlist (runs/attempts/s21_band-6.md gives each
step). The last four follow the review of the honest extraction, which
found the band edge at Z and FG and the follower's body effect (section
2.2).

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

The table gives each figure at the four corners from ``make signoff``
(``signoff run`` of the three configurations) on the current design at
code 01, with the core simulated from the merged netlist that keeps every
finger's capacitance (section 3). The mismatch rows hold the worst of 10
fixed-seed samples of the same run. The least S21 in the band over the
mismatch samples is read from the post.log of the same sp runs.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
S21 at 1 GHz (dB)          13.01    12.78    12.12    12.09
S21, mismatch (dB)         12.68    12.40    11.79
S21 0.3 to 2.2 GHz (dB)    11.34    9.62     10.68    11.38
S21 band, mismatch (dB)    10.91    9.09     10.23    11.08
S11 worst (dB)             -15.81   -10.99   -16.27   -10.63
S11, mismatch (dB)         -15.60   -10.38            -10.24
S22 worst (dB)             -4.05    -5.85    -4.70    -2.70
K least                    28.8     30.9     27.2     26.7
delta greatest             0.980    0.966    0.974    0.989
-3 dB bandwidth (GHz)      2.65     2.16     2.73     3.33
NF (dB)                    2.55     3.02     2.23     2.22
NF, mismatch (dB)          2.64
M1 share (%)               0.43     0.91     0.53     0.46
cancel_db (dB)             13.75    9.67     12.79    14.15
P1dB (dBm)                 -14.19   -16.96   -15.46   -10.47
P1dB, mismatch (dBm)       -14.55   -17.48   -16.05
settle, 1 us ramp (us)     0.19     0.55     0.65     0.03
settle, mismatch (us)      0.26     0.75     2.03     0.04
function gain (dB)         12.98    12.74    12.09    12.08
power (mW)                 17.67
=========================  =======  =======  =======  =======

Every row of the specification holds at every corner and in every mismatch
sample. The 100 us ramp settles before the ramp ends in every case, and the
start-up device's current at the end is at most 0.0018% of the reference.
M1's share and cancel_db at ss_hot, ss_cold and ff_cold are from the noise
runs of the same sign-off, where only nf and the share at tt are rows. The
P1dB figures are from the bench's sweep of 25 steps, which the shortened
sweep of 18 steps reproduces within 0.01 dB at the four corners (section 9).

Two stretch rows miss at ss_hot. The least S21 in the band is 9.62 dB
against 10 dB, and the -3 dB bandwidth is 2.16 GHz against 2.5 GHz. Both
were met on the netlist signed before, which dropped part of every device's
gate capacitance (section 10.24). The band is set at ss_hot by the poles at
Y and Z, where gm is least against a capacitance that the corner does not
lower. Five attempts at it are recorded in runs/attempts/s21_band-1.md to
-5.md, and two of them are kept (section 1). S22 is no row, and is -2.7 dB
at worst because the follower's output resistance is below 50 ohm at
ff_cold.

cancel_db compares M1's noise at the output with the sensing path working
and with both sensing gates AC-shorted (section 8.3). M1 is cancelled by
10 to 14 dB, least at ss_hot, where gm3 and gm5 are lowest against the
fixed Rc (cancellation ratio 0.63, section 4).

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
devices, and it keeps all wiring capacitors (1027 fF). signoff checks that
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
S21 at 1 GHz, schematic     13.34    13.38    12.40    12.29  
S21 at 1 GHz, signed        13.01    12.79    12.12    12.09  
S21 at 1 GHz, per finger    13.01    12.78    12.12    12.09  
S21 band, schematic         12.24    11.42    11.50    11.60  
S21 band, signed            11.34    9.62     10.68    11.38  
S21 band, per finger        11.33    9.62     10.68    11.38  
S11 worst, schematic        -14.82   -12.44   -15.17   -8.92  
S11 worst, signed           -15.81   -10.99   -16.27   -10.63 
S11 worst, per finger       -15.80   -10.99   -16.25   -10.63 
NF, schematic               2.51     2.94     2.19     2.20   
NF, signed                  2.55     3.02     2.23     2.22   
NF, per finger              2.55     3.02     2.23     2.22   
==========================  =======  =======  =======  =======

The signed netlist and Magic's per-finger netlist agree within 0.01 dB in
S21 at 1 GHz and in the least S21 in the band, and within 0.01 dB in NF.
The wiring and the coupling inside the finger rows cost 0.3 to 0.6 dB of
S21 at 1 GHz and 0.5 to 1.8 dB of the least S21 in the band, most at
ss_hot. The largest parts are in the devices themselves: inside M4's finger
row Z couples 34 fF to SC, M5's row 17 fF to VDD, and Cf's bottom plate
puts 45 fF on FG (section 6).

4. Operating point
==================

The op bench runs on the schematic in signoff/lna_schematic.toml, because
the extracted core has no device names. It prints the reference current
(MN1's drain current), the saturation margins (Vds less the model's vdss)
and the gm R products, with the rsil unit read at the same corner. The
cancellation ratio is (gm3 + gm5) Rc over 1 + Rf/Rs. The table is from
``signoff sim signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold``
at code 01 on the current design, whose op figures are those of the
lna_schematic.toml run of ``make signoff``.

=====================  =======  =======  =======  =======
Figure                 tt       ss_hot   ss_cold  ff_cold
=====================  =======  =======  =======  =======
Iref (uA)              110.78   76.48    93.52    174.23
I1 (mA)                4.97     3.42     4.15     7.82
I3 (mA)                3.26     2.23     2.72     5.14
I5 (mA)                1.48     0.89     0.93     2.44
I6 (mA)                5.92     3.84     4.37     9.55
gm3/Id (1/V)           15.82    16.60    18.73    14.90
rsil unit (ohm)        39.2     52.0     34.9     27.2
gm1 Rf                 18.9     18.4     15.9     18.7
gm3 RL                 12.1     11.6     10.7     12.5
cancellation ratio     0.86     0.63     0.81     1.22
A1 = v(Y)/v(G)         7.91     6.90     6.91     8.55
v(Z)/v(G)              8.06     7.11     7.26     8.72
follower gain          0.650    0.594    0.645    0.707
Y (V)                  0.617    0.611    0.686    0.638
Z (V)                  0.781    0.663    0.706    0.879
RL drop (V)            0.419    0.417    0.374    0.441
M1 margin (V)          0.084    0.065    0.037    0.093
M1C margin (V)         0.150    0.178    0.324    0.134
M2 margin (V)          0.357    0.244    0.206    0.452
M3 margin (V)          0.134    0.097    0.079    0.165
M4 margin (V)          0.324    0.243    0.358    0.384
M5 margin (V)          0.201    0.210    0.210    0.213
M7 margin (V)          0.409    0.318    0.274    0.483
=====================  =======  =======  =======  =======

With the cascoded reference the gm R products stay within 8% of tt at
ss_hot and ff_cold. At ss_cold they fall by 12 to 16%, which the bias does
not hold, and S21 there is 12.12 dB. M5 at L = 0.13 um carries about the
same current as before at tt and 28% less at ss_cold, so the drop across RL
rises by 0.07 V there and stays within the plan's 0.45 V at every corner.

5. Crossings and mismatch
=========================

5.1 Crossings
-------------

``make crossings`` runs sp and startup on the extracted core and op on the
schematic at every combination of MOS ss and ff, passives wcs and bcs,
-40 and 85 C, and 1.08 and 1.32 V. The configurations are
sweeps/crossings.toml and sweeps/crossings_schematic.toml, written by
sweeps/crossings.py. The table gives the figures of that run on the current
design at code 01 (names read as process, passives, temperature, supply;
the worse ramp for settling).

====================  =======  =======  =======  =======  =======  =======
Crossing              S21      S11      S21      settle   gm3/Id   M1     
                      (dB)     (dB)     band     (us)     (1/V)    margin 
                                        (dB)                       (V)    
====================  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   12.12    -16.27   10.68    0.65     18.73    0.037  
ss wcs -40 C 1.32 V   13.03    -14.32   11.82    0.41     17.93    0.077  
ss wcs 85 C 1.08 V    12.79    -10.99   9.62     0.55     16.60    0.065  
ss wcs 85 C 1.32 V    13.81    -11.66   10.86    0.46     16.03    0.108  
ss bcs -40 C 1.08 V   11.01    -13.78   10.19    0.29     16.82    0.019  
ss bcs -40 C 1.32 V   11.83    -11.44   11.17    0.15     16.11    0.070  
ss bcs 85 C 1.08 V    12.23    -15.52   10.29    0.20     15.28    0.048  
ss bcs 85 C 1.32 V    13.16    -15.10   11.42    0.14     14.71    0.101  
ff wcs -40 C 1.08 V   12.67    -16.09   11.31    0.23     17.05    0.063  
ff wcs -40 C 1.32 V   13.40    -14.07   12.22    0.16     16.41    0.103  
ff wcs 85 C 1.08 V    13.58    -13.07   10.60    0.20     15.17    0.094  
ff wcs 85 C 1.32 V    14.43    -13.91   11.59    0.20     14.68    0.134  
ff bcs -40 C 1.08 V   11.44    -12.22   10.62    0.04     15.49    0.046  
ff bcs -40 C 1.32 V   12.09    -10.63   11.38    0.03     14.90    0.093  
ff bcs 85 C 1.08 V    12.83    -17.51   10.98    0.03     14.06    0.079  
ff bcs 85 C 1.32 V    13.62    -16.67   11.87    0.05     13.56    0.126  
====================  =======  =======  =======  =======  =======  =======

S21 at 1 GHz holds 11.01 dB or more and S11 -10.63 dB or less at every
crossing. The least S21 in the band is 9.62 dB at ss_hot itself and
10.19 dB or more at every other crossing. The bias starts at every crossing
and at codes 00, 01 and 11, and settles 0.72 us after the 1 us ramp at worst
(ss, wcs, -40 C, 1.08 V, code 00) with its start-up current at most 0.038%
of the reference at the end. At the end codes the same run gives S21 of
10.72 dB or more (code 00) and S11 of -10.16 dB or less. Two operating-point
misses are listed, not mended. M3's gm/Id falls to 13.56 at fast and hot
with the low passives, and M1C sits 31 mV below saturation at fast, hot and
1.32 V, because one VCAS serves both cascodes (section 5.3 gives both at
the end codes). S21 is 13.62 dB or more at the two fast, hot crossings at
1.32 V. ``make crossings`` exits non-zero for the gm/Id miss.

5.2 Mismatch
------------

The rows s21_mismatch, s11_mismatch, p1db_mismatch, startup_mismatch and
nf_mismatch run 10 fixed-seed samples (section 2). At the slowest crossing
for S21 (ss, bcs, -40 C, 1.08 V) and at ss_hot, ``signoff sim
sweeps/crossings.toml sp --corner x_ss_bcs_cold_108,x_ss_wcs_hot_108`` ran
10 samples each. At the crossing S21 at 1 GHz spans 10.72 to 11.34 dB
(sigma 0.24 dB) and the least S21 in the band 9.85 to 10.54 dB. At ss_hot
the band spans 9.09 to 10.17 dB (sigma 0.40 dB). S21 at 1 GHz thus misses
the 11 dB target in some samples at that crossing, while it keeps 0.7 dB
above the s21 row's 10 dB.

5.3 Headroom over the trim codes
--------------------------------

The op bench was run on the schematic at the 16 crossings at codes 00, 01
and 11 (``signoff sim sweeps/crossings_schematic.toml op --corner <all 16>
--at code=0,1,3``) on the current design. The replicas of M4 in the bias
(M4C for VCAS and M4R for VBS) keep their sizes for M4 at 273 um, so the
narrower M4 runs denser and M3's Vds is about 20 mV lower than it would be
with matched replicas. Raising VCAS to restore it would take M1C further
below saturation at the fast, hot crossings. The first table gives the drop
across RL and M4's saturation margin, the second the margins of M3 and M5,
and the third those of M1 and M1C, all in volts.

====================  =======  =======  =======  =======  =======  =======
Crossing              RL drop  RL drop  RL drop  M4       M4       M4     
                      00       01       11       00       01       11     
====================  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   0.353    0.374    0.402    0.393    0.358    0.313  
ss wcs -40 C 1.32 V   0.410    0.435    0.467    0.526    0.480    0.421  
ss wcs 85 C 1.08 V    0.396    0.417    0.445    0.279    0.243    0.197  
ss wcs 85 C 1.32 V    0.455    0.480    0.513    0.409    0.362    0.301  
ss bcs -40 C 1.08 V   0.365    0.388    0.417    0.366    0.330    0.286  
ss bcs -40 C 1.32 V   0.425    0.452    0.488    0.486    0.436    0.372  
ss bcs 85 C 1.08 V    0.403    0.426    0.456    0.263    0.226    0.182  
ss bcs 85 C 1.32 V    0.464    0.492    0.528    0.382    0.331    0.267  
ff wcs -40 C 1.08 V   0.348    0.367    0.393    0.337    0.300    0.252  
ff wcs -40 C 1.32 V   0.401    0.424    0.455    0.474    0.427    0.367  
ff wcs 85 C 1.08 V    0.385    0.407    0.437    0.222    0.181    0.130  
ff wcs 85 C 1.32 V    0.449    0.479    0.520    0.347    0.294    0.223  
ff bcs -40 C 1.08 V   0.360    0.382    0.409    0.308    0.269    0.222  
ff bcs -40 C 1.32 V   0.415    0.441    0.474    0.436    0.384    0.319  
ff bcs 85 C 1.08 V    0.392    0.416    0.445    0.204    0.164    0.115  
ff bcs 85 C 1.32 V    0.457    0.489    0.531    0.323    0.266    0.192  
====================  =======  =======  =======  =======  =======  =======

====================  =======  =======  =======  =======  =======  =======
Crossing              M3       M3       M3       M5       M5       M5     
                      00       01       11       00       01       11     
====================  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   0.070    0.079    0.089    0.194    0.210    0.230  
ss wcs -40 C 1.32 V   0.115    0.130    0.150    0.246    0.265    0.290  
ss wcs 85 C 1.08 V    0.086    0.097    0.110    0.193    0.210    0.232  
ss wcs 85 C 1.32 V    0.136    0.153    0.175    0.248    0.268    0.295  
ss bcs -40 C 1.08 V   0.062    0.068    0.074    0.184    0.199    0.220  
ss bcs -40 C 1.32 V   0.115    0.131    0.150    0.237    0.257    0.282  
ss bcs 85 C 1.08 V    0.079    0.087    0.095    0.180    0.197    0.218  
ss bcs 85 C 1.32 V    0.136    0.153    0.175    0.236    0.257    0.284  
ff wcs -40 C 1.08 V   0.102    0.114    0.128    0.156    0.170    0.189  
ff wcs -40 C 1.32 V   0.148    0.166    0.188    0.205    0.222    0.245  
ff wcs 85 C 1.08 V    0.124    0.138    0.153    0.152    0.169    0.192  
ff wcs 85 C 1.32 V    0.173    0.191    0.214    0.212    0.236    0.270  
ff bcs -40 C 1.08 V   0.095    0.105    0.114    0.145    0.160    0.179  
ff bcs -40 C 1.32 V   0.147    0.165    0.187    0.195    0.213    0.237  
ff bcs 85 C 1.08 V    0.117    0.129    0.140    0.138    0.155    0.176  
ff bcs 85 C 1.32 V    0.171    0.190    0.213    0.198    0.223    0.256  
====================  =======  =======  =======  =======  =======  =======

====================  =======  =======  =======  =======  =======  =======
Crossing              M1       M1       M1       M1C      M1C      M1C    
                      00       01       11       00       01       11     
====================  =======  =======  =======  =======  =======  =======
ss wcs -40 C 1.08 V   0.029    0.037    0.047    0.333    0.324    0.313  
ss wcs -40 C 1.32 V   0.063    0.077    0.096    0.296    0.280    0.260  
ss wcs 85 C 1.08 V    0.054    0.065    0.078    0.189    0.178    0.166  
ss wcs 85 C 1.32 V    0.091    0.108    0.130    0.151    0.134    0.112  
ss bcs -40 C 1.08 V   0.013    0.019    0.024    0.348    0.341    0.335  
ss bcs -40 C 1.32 V   0.055    0.070    0.088    0.302    0.286    0.265  
ss bcs 85 C 1.08 V    0.040    0.048    0.056    0.209    0.201    0.194  
ss bcs 85 C 1.32 V    0.084    0.101    0.122    0.163    0.146    0.124  
ff wcs -40 C 1.08 V   0.052    0.063    0.076    0.183    0.171    0.156  
ff wcs -40 C 1.32 V   0.087    0.103    0.124    0.146    0.128    0.104  
ff wcs 85 C 1.08 V    0.081    0.094    0.110    0.025    0.012    -0.004 
ff wcs 85 C 1.32 V    0.116    0.134    0.156    -0.012   -0.031   -0.055 
ff bcs -40 C 1.08 V   0.037    0.046    0.054    0.197    0.187    0.177  
ff bcs -40 C 1.32 V   0.077    0.093    0.114    0.153    0.134    0.110  
ff bcs 85 C 1.08 V    0.068    0.079    0.090    0.045    0.033    0.021  
ff bcs 85 C 1.32 V    0.107    0.126    0.148    0.002    -0.019   -0.043 
====================  =======  =======  =======  =======  =======  =======

M3, M4 and M5 stay in saturation at every crossing and code. The RL drop at
ss_hot (ss, wcs, 85 C, 1.08 V) is 0.445 V at code 11, and at the fast, hot
crossings at 1.08 V it is 0.437 and 0.445 V there, within the plan's
0.45 V. M4's margin is least at ff, bcs, 85 C, 1.08 V, 115 mV at code 11,
and M3's at ss, bcs, -40 C, 1.08 V, 62 mV at code 00. M1 keeps 13 mV or
more (ss, bcs, -40 C, 1.08 V at code 00).

Two listed misses grow with the reference. M1C is below saturation at ff,
wcs, 85 C, 1.32 V at every code (-12, -31 and -55 mV at codes 00, 01 and
11), at ff, bcs, 85 C, 1.32 V at codes 01 and 11 (-19 and -43 mV), and at
ff, wcs, 85 C, 1.08 V at code 11 (-4 mV). M3's gm/Id is below 14 at ff,
bcs, 85 C, 1.32 V at every code (13.88, 13.56 and 13.17) and at ff, bcs,
85 C, 1.08 V at code 11 (13.71).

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

The table gives the capacitance that Magic extracts on each RF net, summed
over its capacitors to every other net, from build/extracted/lna_core.spice
of ``make extracted`` on the current layout. It contains the coupling inside
the PCells' finger rows, which the schematic does not have (Z couples 34 fF
to SC inside M4's row and 17 fF to VDD inside M5's).

========  ===========  ===================
Net       Total (fF)   To VSS or VDD (fF)
========  ===========  ===================
G         63.4         36.0
Y         158.5        81.6
Y1        78.9         31.0
Z         74.8         35.5
YC        82.0         62.9
FG        60.7         52.4
GS        106.4        81.2
GP        53.6         41.4
SC        121.2        80.7
OUT       94.1         84.8
========  ===========  ===================

The Z bus runs on Metal5, 0.8 um wide, off the VBP bus's layer and away
from the VDD rail, and the Metal2 drain straps stop below the gate straps,
which took Z from 82.1 to 74.8 fF (runs/attempts/s21_band-4.md).

``signoff run signoff/lna_core.toml`` of ``make signoff`` passes DRC (the
kit's deck, zero errors) and LVS (a match, 16 ports), and catches the
planted layout fault layout_open (a missing via in M1's gate strap) by LVS.
Its core_s21 row, on Magic's per-finger netlist, holds 12.09 dB at ff_cold
and 13.01 dB at tt.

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
01    922.8     110.78    76.48     93.52     174.23    0         17.67
10    867.5     119.09    82.08     100.80    187.78    +7.50     18.94
11    850.7     121.86    83.90     103.18    192.43    +10.00    19.36
====  ========  ========  ========  ========  ========  ========  ========

The steps at the other corners lie within 0.5 points of those at tt. The
reference currents were made again on the current design (``signoff sim
signoff/lna_schematic.toml op --corner tt,ss_hot,ss_cold,ff_cold --at
code=0,1,2,3``) and equal the earlier ones, because the bias has not
changed. The power column is from the power_trim row of ``make signoff``.
At code 01 the reference resistance lies within 0.14% of the untrimmed
design's at every corner.

The table gives the trim rows at each corner from ``make signoff``, with
the core extracted. Settling is for the 1 us ramp, and the 100 us ramp
settles before its end at every corner and code.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
S21, code 00 (dB)          12.70    12.40    11.79    11.85
S21, code 11 (dB)          13.37    13.23    12.51    12.37
S11 worst, code 00 (dB)    -15.71   -10.47   -16.18   -11.07
S11 worst, code 11 (dB)    -15.80   -11.68   -16.26   -10.16
NF, code 00 (dB)           2.62     3.12     2.30     2.26
NF, code 11 (dB)           2.48     2.91     2.16     2.19
P1dB, code 00 (dBm)        -14.28   -17.01   -15.67   -10.46
P1dB, code 11 (dBm)        -14.25   -16.98   -15.22   -10.63
settle, code 00 (us)       0.22     0.62     0.72     0.04
settle, code 11 (us)       0.14     0.47     0.57     0.01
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
falls to between 8.65 dB (ff_cold) and 9.85 dB (faults check of ``make
signoff``, extracted core), so the s21 row fails at every corner.

8.5 Gate inductor
-----------------

``make lg_sweep`` runs the sp bench at tt, ss_hot and ff_cold in a copy of
the design for each Lg, each with its own extraction. The table gives S21
at 1 GHz, the worst S11 and the least S21 from 0.3 to 2.2 GHz (dB,
extracted core, current design).

=======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Lg (nH)  S21     S11     band    S21     S11     band    S21     S11     band
         tt      tt      tt      ss_hot  ss_hot  ss_hot  ff_cld  ff_cld  ff_cld
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======
2.3      13.10   -17.28  11.33   12.82   -9.32   9.47    12.22   -10.19  11.62
2.6      13.06   -17.10  11.35   12.81   -10.26  9.55    12.17   -10.38  11.53
3.0      13.01   -15.81  11.34   12.79   -10.99  9.62    12.09   -10.63  11.38
3.4      12.95   -14.65  11.30   12.76   -11.12  9.66    12.01   -9.83   11.22
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======

A larger Lg lowers S11 at ss_hot, where the input resistance is highest,
and at ff_cold up to 3.0 nH, and raises the band at ss_hot a little. The
design takes 3.0 nH, where S11 is best at ff_cold. Beyond it S11 rises at
ff_cold and S21 falls there.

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
(model_cancel_ratio), 0.73 at tt, 0.53 at ss_hot, 0.69 at ss_cold and 1.03
at ff_cold. It reads lower than the op bench's ratio (0.86 at tt), because
the model's gm3 is the transconductance from G into Z, after the Cs and Cp
dividers and M4, where the op bench adds the devices' own gm3 and gm5. The
table compares the model with the transistors at 1 GHz (model bench of
``make signoff``, extracted core).

=========  ========  ========  =======  =========  =========  =======
Corner     NF model  NF tran.  gap      S21 model  S21 tran.  gap
=========  ========  ========  =======  =========  =========  =======
tt         2.561     2.551     0.009    13.12      13.01      0.11
ss_hot     3.027     3.018     0.009    12.93      12.78      0.14
ss_cold    2.247     2.234     0.014    12.20      12.12      0.08
ff_cold    2.229     2.222     0.007    12.17      12.09      0.08
=========  ========  ========  =======  =========  =========  =======

Across the band the model keeps the conductances of 1 GHz and scales every
susceptance with frequency, and it takes the follower's phase lead at 1 GHz
as the output coupling's high-pass. At 2.2 GHz it reads 0.5 to 1.2 dB more
S21 than the transistors (most at ss_hot) and up to 0.27 dB less NF. The
gap grew from 0.2 to 0.7 dB when the merged netlist got its fringe back,
because the fringe capacitors join each gate to its drain, and the model,
whose parameters are those of 1 GHz, does not follow the extra phase of
gm1 and gm3 at the top of the band. The model is held at 1 GHz, where the
gap is 0.14 dB at most. The noise budget at tt is 55% source, 13% M3, 9%
Rf, 8% M5, 3% each for Lg's loss, the follower and Rc, 2% each for the
gate's rest and RL, 1% for the rest at Y and 0.7% M1.

The planted sense_finger_slip_model is the patch of sense_finger_slip
(M3 at 28 of 58 fingers, remade in the layout), held to the model's own
S21 row (model_s21, at least 10 dB). Over the four corners the model's S21
falls to 8.68 to 9.94 dB (worst at ff_cold), against 8.65 to 9.85 dB on the
transistors, so the row fails at every corner (faults check of ``make
signoff``).

9. CPU time
===========

One whole ``make signoff`` (``signoff run`` of the three configurations)
took 20.7 min of wall time and 146 min of CPU on 8 cores, with the trim
rows, the model bench and the four planted faults of lna.toml. The P1dB
bench dominated, with 42 runs of 100 to 270 s each under that load (118 min
of the CPU). Its sweep then went from -30 to -6 dBm in 25 steps of 40 ns.
It now takes the small-signal gain in the first step at -30 dBm, jumps to
-22 dBm, 3.6 dB below the lowest P1dB, and goes on in 1 dB steps to -6 dBm,
18 steps in all. At the four corners the P1dB of the shorter sweep lies
within 0.006 dB of the longer one's (``signoff sim signoff/lna.toml p1db``),
and a run takes about 28% less time. A 25 ps time step in place of 20 ps
saved only 10% and moved P1dB by 0.02 dB, so the step stays.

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

Every open point is on the pending list, which CI prints. The least S21
from 0.3 to 2.2 GHz is 9.62 dB at ss_hot, below the stretch row's 10 dB and
the 10.5 dB target at every corner, crossing and mismatch sample, and the
-3 dB bandwidth at ss_hot is 2.16 GHz against the stretch row's 2.5 GHz.
Five attempts are recorded (runs/attempts/s21_band-1.md to -5.md). The
band at ss_hot is set by gm over the capacitance of the devices, their
finger rows and the wiring, which costs 1.8 dB there against the
schematic. S21 at 1 GHz is 11.01 dB at ss, bcs, -40 C, 1.08 V and 10.72 dB
in the worst of 10 samples there, against the 11 dB target. M3's gm/Id and
M1C's margin miss at fast and hot crossings (worse at trim code 11). The
rule rows lu_b and wide_space stand open because signoff cannot take their
figures. The bias generator is not drawn yet.
