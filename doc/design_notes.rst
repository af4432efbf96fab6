..
   ----------------------------------------------------------------------------
   design_notes.rst    first-cut records, design failures and open points
   ----------------------------------------------------------------------------

=================
LNA design notes
=================

1. First cut
============

The first cut is the whole LNA as transistors on the schematic: the
shunt-feedback matching stage, the sensing cascode, the combiner with its
follower, the beta-multiplier bias with start-up and replicas, and the lumped
gate inductor. Every MOS is sg13_lv, every resistor rsil and every capacitor
cap_cmim. Each RF node carries an estimated wire load, written beside it with
the route it stands for. Junction areas are left to the kit's MOS
subcircuits, which compute as, ad, ps and pd from w and ng with shared
diffusions when they are given as zero. The simulated netlists show them
(M1 has as = 79 um2 and ad = 76 um2).

Unless a line says otherwise, every figure here is from the schematic and was
made by ``signoff sim signoff/lna.toml BENCH --corner CORNER``, one bench at one
corner, with the bench's name given beside the figure.

The plan set targets for the first cut at tt. The table compares them with
the runs.

================  ============  ========  ==========  ==============
Figure            Target at tt  tt        Bench       State
================  ============  ========  ==========  ==============
S21 at 1 GHz      13 dB         11.76 dB  sp          missed
S11 to 2.2 GHz    -10 dB        -11.19 dB sp          met
NF at 1 GHz       3.3 dB        3.26 dB   noise       met
input P1dB        -20 dBm       -12.57    p1db        met
supply power      18 mW         17.92 mW  power       met
start-up          5 us          0.19 us   startup     met
function gain     10 dB         11.73 dB  function    met
================  ============  ========  ==========  ==============

The S21 target of 13 dB is missed by 1.2 dB, and the plan's 11.5 dB at every
corner is missed at ss_hot (10.87 dB), ss_cold (10.33 dB) and ff_cold
(11.46 dB). The specification's 10 dB holds at every corner. Section 8 lists
the causes found on the way, and the pending list carries the miss.

2. Results at the corners
=========================

The table gives each bench's figures at the four corners. The noise and P1dB
mismatch columns are the worst of 10 fixed-seed samples.

=====================  =======  =======  =======  =======  ==========
Figure                 tt       ss_hot   ss_cold  ff_cold  Bench
=====================  =======  =======  =======  =======  ==========
S21 (dB)               11.76    10.87    10.33    11.46    sp
S11 worst (dB)         -11.19   -9.83    -12.46   -8.93    sp
K least                50.2     55.5     47.8     45.7     sp
delta greatest         0.990    0.982    0.988    0.995    sp
-3 dB bandwidth (GHz)  2.04     1.79     2.14     2.47     sp
NF (dB)                3.26     3.98     2.89     2.73     noise
NF, mismatch (dB)      3.37     4.14     3.05     2.79     noise
M1 share (%)           0.018    0.143    0.036    0.348    noise
cancel_db (dB)         18.9     10.8     17.9     5.2      noise
P1dB (dBm)             -12.57   -15.26   -14.81   -9.58    p1db
P1dB, mismatch (dBm)   -12.98   -15.71   -15.61   -10.10   p1db
settle, 1 us (us)      0.19     0.61     0.66     0        startup
settle, 100 us (us)    0        0        0        0        startup
function gain (dB)     11.73    10.83    10.30    11.45    function
power (mW)             17.92    10.21    10.93    32.55    power
=====================  =======  =======  =======  =======  ==========

A settling time of 0 means that the reference was within 5% of its working
value when the ramp ended. The start-up device's current at the end of every
run is at most 0.0016% of the reference. The power row is stated at tt only,
and ff_cold's 32.55 mW follows from its 1.32 V supply and fast devices.

In the P1dB mismatch runs the small-signal gain g0_db of the worst ss_cold
sample is 9.46 dB, below the 10 dB of the S21 row, which is run without
mismatch. This is on the pending list until the corners and mismatch are
closed.

The cancellation is deepest at tt, where Rc was set, and is 5.2 dB at
ff_cold, where gm3 Rc exceeds 1 + Rf/Rs. M1's share stays below 0.4% at
every corner, because the feedback already keeps its noise low at the input.

3. Operating point
==================

The op bench prints the bias point, the saturation margins (Vds less the
model's vdss) and the stage gains at 1 GHz with the 50 ohm source and load in
place. The table gives its figures.

=====================  =======  =======  =======  =======
Figure                 tt       ss_hot   ss_cold  ff_cold
=====================  =======  =======  =======  =======
I1 (mA)                5.13     3.32     3.66     8.40
gm1 (mS)               63.1     44.0     55.0     94.8
I3 (mA)                3.35     2.17     2.37     5.48
gm3 (mS)               48.3     33.4     42.1     72.7
gm3/Id (1/V)           14.4     15.4     17.8     13.3
I5 (mA)                1.05     0.68     0.72     1.70
I6 (mA)                6.01     3.68     3.78     10.06
Y (V)                  0.523    0.513    0.585    0.545
Z (V)                  0.749    0.691    0.790    0.815
RL drop (V)            0.451    0.389    0.290    0.505
OUT (V)                0.610    0.515    0.455    0.697
M2 margin (V)          0.450    0.346    0.318    0.539
M3 margin (V)          0.153    0.109    0.077    0.193
M4 margin (V)          0.275    0.266    0.459    0.291
M5 margin (V)          0.225    0.169    0.114    0.272
M7 margin (V)          0.424    0.339    0.305    0.494
A1 = v(Y)/v(G)         6.89     5.87     6.37     7.98
follower gain          0.659    0.598    0.638    0.716
=====================  =======  =======  =======  =======

M3 reaches a gm/Id of 14 or more at tt and both slow corners, and 13.3 at
ff_cold, where its density is highest. The m3_gm_id row holds the plan's 14
at every corner, and ff_cold is on the pending list. The follower's gain into
the 50 ohm load is 0.60 to 0.72, at or above the 0.62 budgeted except at
ss_hot.

4. Gate inductor
================

Lg was swept by ``make lg_sweep``, which runs the sp bench at tt and ss_hot
in a copy of the design for each value. The table gives S21 and the worst S11
from 0.3 to 2.2 GHz.

=======  ==========  ==========  ==============  ==============
Lg (nH)  S21 tt      S11 tt      S21 ss_hot      S11 ss_hot
=======  ==========  ==========  ==============  ==============
1.2      11.75 dB    -10.93 dB   10.84 dB        -9.55 dB
1.5      11.76 dB    -11.08 dB   10.86 dB        -9.78 dB
1.7      11.76 dB    -11.19 dB   10.87 dB        -9.83 dB
2.0      11.77 dB    -11.34 dB   10.89 dB        -9.89 dB
=======  ==========  ==========  ==============  ==============

With Rf returned from Y to G, a larger Lg improves S11 slightly and S21 does
not move, so the match no longer degrades near 2.2 GHz as it did with the
feedback returned to X. The design keeps 1.7 nH, which leaves room for the
capacitance that extraction adds at G.

5. Start-up, noise and compression checks
=========================================

5.1 Start-up
------------

The startup bench holds the zero state with bench-only leakage on the bias
nets and judges settling against the working value forced by .nodeset. With
the start-up device's drain moved to the cascode-gate net (the planted
startup_slip, run in a copy), the reference never starts: the bench prints
the run's length, 16 us at the 1 us ramp and 115 us at the 100 us ramp, at
all four corners, and the startup row fails.

5.2 Resistor noise
------------------

The rsil_noise bench drives one rsil of M3's gate-bias size from a noiseless
transconductor and compares its output noise with 4kTR at the same
temperature. The ratio is 1.000 at tt, so rsil makes its thermal noise in
.noise and the noise figures above count every resistor.

5.3 Noise share by connectivity
-------------------------------

The noise script reads the expanded netlist of the run and takes every MOS
with its gate on G and either diffusion on Y. It fails unless their widths
add up to M1's 400 um. Its tests cover fingers written with drain and source
swapped, half the fingers missing, and fingers on the wrong gate net.

5.4 Sensing device with half its fingers
----------------------------------------

With M3 at 29 of its 58 fingers (the planted sense_finger_slip, run in a
copy), S21 falls to 8.30 dB at tt, 7.36 dB at ss_hot, 6.75 dB at ss_cold and
8.05 dB at ff_cold, so the s21 row fails at every corner.

5.5 Compression
---------------

P1dB is -15.26 dBm at ss_hot and -14.81 dBm at ss_cold, 6.7 dB or more above
the specification's -22 dBm. At ff_cold the gain falls only 0.83 dB by
-10 dBm, so the sweep runs to -2 dBm.

6. Trim pins
============

The trim pins are not built yet. They will follow this rule, and the
headroom table of section 3 gets a column for each end setting.

============  =================================================================
Item          Rule
============  =================================================================
pins          TRIM1 and TRIM0, static, tied to VDD or VSS
polarity      a pin tied to VDD is 1
default       code 01, the nominal reference of this first cut
range         code 00 is -7.5%, 10 is +7.5% and 11 is +15% of the reference
headroom      the RL drop at ss_hot at code 11 stays at 0.45 V or less
benches       startup, sp (S21 and S11), noise and p1db at codes 00 and 11 at
              every corner
============  =================================================================

The range stops at +15% because the RL drop at ss_hot is 0.39 V at the
default, and 0.45 V is the plan's limit there. Start-up is run at code 00
because the reference is weakest there.

7. CPU time
===========

The table gives the time of each bench at one corner from the runs above, as
printed by ``time`` on 8 cores. Mismatch samples run in parallel.

==========  ============================  ===============================
Bench       Wall time                     Notes
==========  ============================  ===============================
sp          1.2 to 1.7 s
noise       1.9 s                         7 s of CPU with 10 samples
p1db        33 to 37 s (sweep to -10      9 min of CPU and 1.6 min of wall
            dBm), 95 to 101 s with 10     time with the sweep to -2 dBm
            samples
startup     3.8 to 6.1 s                  both ramps
function    34 to 38 s                    the plan allowed 150 s
power       1.1 to 1.7 s
==========  ============================  ===============================

The whole of CI (``bash .ci/run`` in a clean clone, with ``signoff run
signoff/lna.toml`` and its two planted faults) took 4.5 min of wall time and
30 min of CPU.

8. Design failures
==================

Each failure met while building the first cut is listed with its cause and
fix.

8.1 Bias lines carried RF
  S21 was 8.3 dB at tt. RF on the gates of M2 and M5 reached VBP through
  their gate-drain capacitance and moved both load currents with the signal.
  Each bias line got an RC filter (about 2 kOhm) with a cap_cmim decoupling
  capacitor at the core, and S21 rose to 10.8 dB.

8.2 Bleed device noise
  With a larger bleed current M5 gave about 11% of the output noise, because
  its channel noise enters Z directly and is not canceled. The bleed was cut
  to about 1 mA at tt.

8.3 M1's output resistance limits A1
  At L = 0.13 um, M1's output resistance in parallel with M2 and Rf holds A1
  near 6.9 at tt, against about 9 in the plan. This is the main part of the
  1.2 dB S21 shortfall. Rc was set for the deepest cancellation at this A1.

8.4 Cs divider
  With Cs at 40 um by 40 um, M3's gate saw 0.75 of v(G). Cs became 80 um by
  80 um (about 9.6 pF), ten times M3's input capacitance, which gave about
  1 dB of S21.

8.5 Beta multiplier at ss_cold
  With K = 4, gm R of the reference fell to 0.83 of its tt value at ss_cold,
  because MN2 runs at a low Vds and DIBL moves its current. S21 was 9.03 dB
  there. K = 8 lowers that error, and gave 0.45 dB.

8.6 M3's Vds at ss_cold
  M3 kept only 20 mV above saturation at ss_cold. The cascode-gate replica
  resistor went from 700 um to 950 um of length, which raised VCAS. The margin
  is now 77 mV and S21 rose 0.14 dB.

8.7 Start-up bench read 0 V at its operating point
  The startup deck's .nodeset operating point took the supply's PWL value at
  time zero, which is 0 V, so the working value was wrong. The supply got its
  final value as its dc value, which the transient with uic does not use.

8.8 Ramp with a unit suffix
  The settling script failed to read the ramp given as "1u". It now reads
  SPICE numbers with their suffixes, and a test covers it.

8.9 P1dB sweep too short at ff_cold
  The sweep ended at -10 dBm, where ff_cold had compressed 0.83 dB, so the
  script correctly gave no value. The sweep now ends at -2 dBm.

8.10 Start-up leak row without ramps
  The startup_leak row at first had no ramp list, so the bench ran once more
  without a ramp and its script failed. The row now names both ramps, as the
  startup row does.

9. Open points
==============

Every open point is on the pending list, which CI prints. The drawn core and
its analog configuration, the layout fault, the rule script, the model with
its bench and its S21 row, the trim pins and the datasheet are not built yet.
The crossings (fast and hot at 1.08 V, slow transistors against fast
passives) have not been run.
