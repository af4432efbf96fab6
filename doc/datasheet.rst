..
   ----------------------------------------------------------------------------
   datasheet.rst    datasheet of the wideband noise-canceling LNA
   ----------------------------------------------------------------------------

=====================================================
koupled-cancel-lna: wideband noise-canceling LNA
=====================================================

1. Description
==============

koupled-cancel-lna is a low-noise amplifier for 0.3 to 2.2 GHz on IHP
SG13G2, for the front end of a multi-standard receiver. It gives about
13.7 dB of power gain and a noise figure of 2.49 dB at 1 GHz from a 1.2 V
supply at 18.8 mW, and at least 10.4 dB of gain over the band at every
corner (typical figures of section 4, extracted layout). The input is matched
to 50 ohm. The output is a source follower that drives a 50 ohm load from
about 15 ohm (10 to 22 ohm over the corners), so it is not matched to it
(section 5). The IP is built from sg13_lv MOS devices, rsil resistors and
cap_cmim capacitors. The gate inductor Lg (3.0 nH, Q of 8 at 1 GHz) is a
lumped model outside the drawn blocks, so an inductor of that value and Q
must be provided between the input coupling and the core.

The matching stage is a common-source device M1 under its cascode M1C with
the feedback resistor Rf from its drain Y to its gate G. It sets the 50 ohm
input, and the gate inductor Lg tunes out the capacitance at G up to
2.2 GHz. M1's channel noise appears in phase at G and Y, while the signal is
in antiphase. A cascode stage (M3 under M4) and the bleed device M5 sense
v(G), and the branch Cc and Rc carries v(Y) into the summing node Z, so M1's
noise cancels at Z while the signal adds (Bruccoleri, Klumperink and Nauta,
"Wide-band CMOS low-noise amplifier exploiting thermal noise canceling",
Section II). A source follower M6 drives the 50 ohm load. It sits in an
isolated p-well with its body on its source, so body effect takes none of
its gain. A beta multiplier
with its own start-up biases all three stages, and two static pins trim its
reference current. Two more static pins, EN and its complement ENB, turn
the LNA off to its leakage, 0.19 uA or less at the four corners, and back
on within 1.2 us (section 11). A gain step at the output, a matched 12 dB
pi of rsil between two coupling capacitors, lowers the gain by 11 to 13 dB
on two more static pins, STEP and STEPB, while the input match and the
LNA's own linearity stay as they are (section 12).

The block diagram shows the signal path and the bias lines.

::

   RFIN -- Cin -- X -- Lg -- G --+-- Cs -- M3 under M4 ------------------+
                                 +-- Cp -- M5 (from VDD) ----------------+
                                 +-- Rf -- Y (M1C over M1, M2) -- Cc -- Rc --> Z -- RL to VDD
                                                                              |
                                                         Cf -- M6 follower, M7 sink
                                                                              |
                                                           OUT -- Cout -- A -- pi (MB bypass) -- B -- second capacitor -- RFOUT

   lna_bias (TRIM1, TRIM0, EN, ENB): beta multiplier, start-up, replicas -> VBP, VBS, VCAS, VBN;
                                     EN = 0, ENB = 1 clamps every bias line to its off level

2. Pins
=======

The IP has ten pins, listed in the table.

=======  =========  ===================================================================
Pin      Type       Function
=======  =========  ===================================================================
RFIN     RF input   50 ohm input, AC-coupled on chip (Cin, about 34 pF)
RFOUT    RF output  output into 50 ohm, AC-coupled on chip (two 50 pF capacitors in series)
VDD      supply     1.08 to 1.32 V
VSS      ground     substrate and ground
TRIM1    static     bias trim, high bit, tied to VDD (1) or VSS (0)
TRIM0    static     bias trim, low bit, tied to VDD (1) or VSS (0)
EN       static     enable, 1 (VDD) runs the LNA, 0 (VSS) turns it off; ENB must be its complement
ENB      static     complement of EN, 0 (VSS) runs the LNA, 1 (VDD) turns it off
STEP     static     gain step, 0 (VSS) full gain, 1 (VDD) the 12 dB step; STEPB must be its complement
STEPB    static     complement of STEP, 1 (VDD) full gain, 0 (VSS) the step
=======  =========  ===================================================================

3. Operating conditions
=======================

The IP is specified over the conditions in the table. The figures of
section 4 are taken at four corners that span them, named below, and the
design notes give the crossings between them.

======================  ==================================================
Condition               Range
======================  ==================================================
Supply VDD              1.08 to 1.32 V
Temperature             -40 to 85 C
Source and load         50 ohm
Band                    0.3 to 2.2 GHz
Trim code               00 to 11, static (default 01)
Power-down pins         EN = 1 and ENB = 0 to run, EN = 0 and ENB = 1 off
Gain-step pins          STEP = 0 and STEPB = 1 full gain, STEP = 1 and STEPB = 0 the step
======================  ==================================================

The corners are tt (1.2 V, 27 C), ss_hot (slow MOS with the high passive
corner, 1.08 V, 85 C), ss_cold (the same at -40 C) and ff_cold (fast MOS
with the low passive corner, 1.32 V, -40 C).

4. Electrical characteristics
=============================

The table gives the least, typical and greatest value of each figure over
the corners that its rows run at and, where a row runs them, ten
fixed-seed mismatch samples. Typical is the tt corner without mismatch at
code 01. A figure run at tt alone is marked typical only, and one run at
one other condition alone gives that value as least and greatest. Supply
power is taken from the power bench at the four corners at code 01. The figures
come from ``signoff run signoff/lna.toml``, which simulates the three drawn
blocks from their extractions with parallel fingers merged and every
capacitance kept (Lg and Cin stay schematic), in full gain, except core_s21 and
the bias settling of every line from ``signoff run signoff/lna_core.toml``
and ``signoff run signoff/lna_bias.toml`` on Magic's per-finger
extractions, and the operating-point figures and the start-up current from
``signoff run signoff/lna_schematic.toml`` on the schematic. The last column says which netlist, or the model, made
each figure.

.. include:: datasheet_characteristics.rst

Every limit of the specification is met at every corner: S21 at least
10 dB, S11 at most -8 dB, noise figure at most 5 dB, input P1dB at least
-22 dBm, Rollett K above 1 with abs(delta) below 1, start-up from a zero
state, M1's share of the output noise at most 25% and supply power at most
20 mW at tt.

The supply power follows the reference current, which goes as about the
-1.2th power of the rsil sheet resistance, so it spans a factor of three
over the corners. The table gives it at every corner and trim code (power
bench, extracted layout, ``make datasheet``). A supply must be sized for the
ff_cold column.

.. include:: datasheet_power.rst

5. S-parameters
===============

S21, S11 and S22 from 10 MHz to 10 GHz at the four corners are drawn in the
plots (sp bench, extracted layout, ``make plots``).

.. image:: lna_s21.png
.. image:: lna_s11.png
.. image:: lna_s22.png

The output is the source of the follower M6, AC-coupled through the gain
step in full gain. Its resistance is about 15 ohm at tt (10 ohm at ff_cold,
22 ohm at ss_hot) with the reactance of the two coupling capacitors in
series at the bottom of the band, so S22 in the
band is only -2.9 to -6.6 dB over the corners and mismatch samples
(section 4). The follower drives a 50 ohm load
and is not matched to it. A following stage that needs a match must
provide it.

The gain falls toward the top of the band, where the pole at the summing
node Z and the follower's gate FG lies, so the least S21 from 0.3 to
2.2 GHz is taken at 2.2 GHz. The IP holds 10 dB of gain over the band at
every corner and in each of the ten fixed-seed mismatch samples at tt,
ss_hot and ss_cold. The table gives it at each corner (``make signoff``,
extracted layout with every finger's capacitance, code 01). The mismatch
column is the worst of the ten samples of the same run. In 100 samples at
ss_hot the least S21 in the band has a sigma of 0.33 dB and 15 samples
fall under 10 dB, so the band's margin in mismatch is on the pending list
(design notes, section 13.6).

=========  =========  ============  =============  ==========
Corner     S21 1 GHz  Least S21 in  Least S21,     -3 dB
           (dB)       band (dB)     mismatch (dB)  band (GHz)
=========  =========  ============  =============  ==========
tt         13.66      12.11         11.82          2.69
ss_hot     13.54      10.44         10.04          2.17
ss_cold    12.73      11.34         11.01          2.74
ff_cold    12.60      11.91         11.72          3.37
=========  =========  ============  =============  ==========

Rollett K from 10 MHz to 10 GHz is drawn at the four corners. The LNA is
unconditionally stable over that range.

.. image:: lna_stability.png

``make touchstone`` writes one S2P file per corner (build/touchstone/lna_tt.s2p
and so on, 50 ohm reference, 10 MHz to 10 GHz) from the sp bench on the
extracted layout.

6. Noise
========

The noise figure at the four corners is drawn from 0.1 to 4.5 GHz (noise
bench, extracted layout, source at 290 K).

.. image:: lna_nf.png

At 1 GHz and tt the output noise is shared as in the table, from the model
bench of ``signoff run signoff/lna.toml`` (section 9). M1's own channel
noise is mostly cancelled and is below 1% of the total at every corner.
With both sensing gates AC-shorted after their coupling capacitors, M1's
noise at the output rises by 14.6 dB at tt and by 10.7 dB at ss_hot, which
is the depth of the cancellation (noise bench, extracted layout). The noise
figure over the band is 3.43 dB at worst, at 2.2 GHz at ss_hot.

==========================  =========
Source                      Share (%)
==========================  =========
source resistance           56
M3                          13
Rf                          9
M5                          8
Lg's loss                   3
Rc                          3
follower                    2
rest at G                   2
RL                          2
rest at Y (M2, M1C)         1
M1                          0.6
rest at Z (M4, Rb, Rp)      0.5
==========================  =========

7. Large signal and start-up
============================

The P1dB sweep at tt is drawn for a 1 GHz tone from -30 to -6 dBm (p1db
bench, extracted layout).

.. image:: lna_p1db.png

The bias starts from a zero state on a 1 us supply ramp at tt as drawn
(startup bench, extracted layout). The plot gives the reference, read as
V(NS) across the reference resistor, and the four bias lines as shares of
their working values. The start-up device turns off once the reference
runs: its current at the end is 0.0016% of the reference at most
(startup_leak, on the schematic, since the drawn bias has no net for it).

.. image:: lna_startup.png

8. Trim codes
=============

TRIM1 and TRIM0 switch segments of the reference resistor of the bias with
sg13_lv switches. A pin tied to VDD is 1. The pins are static, and the
start-up was run with them tied to VDD or VSS, so that they ramp with the
supply. The reference current, and with it every stage's current, follows
the code as in the table (tt, op bench on the core's schematic with the
drawn bias; the reference is the current through the reference resistor).

====  ===============  ==================  =========
Code  Reference (uA)   Step from 01 (%)    Use
====  ===============  ==================  =========
00    112.4            -4.4                less power
01    117.6            0                   default
10    118.8            +1.0
11    120.2            +2.2                most gain
====  ===============  ==================  =========

The steps above the default are small because the top code is held by the
supply power at tt (20 mW) and by the drop across the load RL at the hot,
low-supply crossings. The step below it is held by the least S21 in the
band at ss_hot.

The rows of the specification, and the least S21 from 0.3 to 2.2 GHz,
hold at codes 00, 01 and 11 at every corner, and the power row at every
code. The table gives the figures at the end codes 00 and 11 over the four
corners, and power at tt at every code (``signoff run signoff/lna.toml``,
extracted layout).

.. include:: datasheet_trim.rst

9. Model
========

model/lna_model.py predicts the noise figure and S21 from the cancellation
condition gm3 Rc = 1 + Rf/Rs. It writes Kirchhoff's current law at G, Y and
Z with the source network at G and the follower's gain into 50 ohm, and
takes each block's admittances, transconductances and noise from block
simulations of the same corner on the extracted layout (the model bench). Its
noise figure at 1 GHz lies within 0.5 dB of the transistors' at every
corner, which a row of the specification holds (model_agreement, section
4). Its S21 is held to 10 dB in a row of the project's own (model_s21), and
the planted fault that halves M3 takes it to 9.26 dB at ff_cold.
Over the band it keeps the conductances of 1 GHz and scales each
susceptance with frequency. The table compares it with the transistors at
0.3, 1 and 2.2 GHz at each corner (model bench of ``signoff run
signoff/lna.toml``, extracted layout). This comparison is a record and no
row.

.. include:: datasheet_model.rst

At 2.2 GHz the model reads 0.5 to 1.2 dB more S21 than the transistors,
most at ss_hot, because the transconductances lose part of their
conductance and gain phase there and the model keeps the values of 1 GHz.

10. Layout
==========

The three blocks are drawn from the kit's PCells. The table gives their
sizes. Each passes the kit's DRC with no error and matches its schematic in
LVS (``signoff run`` of signoff/lna_core.toml, signoff/lna_bias.toml and
signoff/lna_step.toml). The gate inductor and Cin are placed outside
them.

========  ==================================================  ============  ===========
Block     Contents                                            Size (um)     Area (mm2)
========  ==================================================  ============  ===========
lna_core  matching stage, sensing cascode and combiner        231.6, 158.1  0.037
lna_bias  beta multiplier, trim, start-up, replicas, filters  389.0, 115.0  0.045
lna_step  Cout, 12 dB pi and switches, second capacitor       542.4, 154.2  0.084
========  ==================================================  ============  ===========

The follower M6 is drawn in the kit's isolated p-well (22.7 um by 16 um),
whose ring must stay on VDD. The five 75 um filter capacitors take 63% of
the bias block. The pictures are drawn from the GDS by
layout/plot_layout.py (``make plots``).

.. image:: lna_core_layout.png

.. image:: lna_bias_layout.png

.. image:: lna_step_layout.png

11. Power-down mode
===================

EN and ENB are static pins, driven from outside as the trim pins are,
since the IP holds no logic and so no inverter. EN = 1 with ENB = 0 runs
the LNA, and every figure of sections 4 to 10 is taken so. EN = 0 with
ENB = 1 turns it off: sg13_lv clamps in the bias drive BP and VBP to VDD
and VBN, VBS, VCAS, the reference's gates and the start-up node to VSS,
and the start-up's pull-up and the trickle into the cascode gate are cut.
The core has no switch, so every core device is off with its gate at a
rail, and the supply current is the core's own leakage.

The table gives the mode's figures over the four corners (``signoff run
signoff/lna.toml``, extracted layout, code 01). The off
current is read 15 us after EN falls on a running LNA (enable bench); from
power-up with EN tied low it is read 14 to 15 us after the supply ramp
(power bench). The enable time is the time from EN's rising edge, with the
supply up, until the reference current, read as the voltage across the
reference resistor, stays within 5% of its working value, over the four
corners and ten fixed-seed mismatch samples at each. The isolation is S21
at 1 GHz with EN = 0, in full gain and in the step.

.. include:: datasheet_power_down.rst

The off current is greatest at 85 C with fast MOS: 1.56 uA at ff, bcs,
85 C, 1.32 V (off_current_hot, at most 5 uA), where the core's devices
leak most with their gates at a rail. At the four corners it is 0.19 uA
or less in full gain and 0.11 uA or less in the step. At the sixteen
crossings of the ranges it is 1.41 to 1.57 uA at the four with fast MOS at
85 C, in either step state, and 0.20 uA or less at the others (enable
bench of ``make crossings``, extracted layout, code 01). The supply is
sized for 1.6 uA in the off mode at 85 C plus the gate leakage of the
static pins held at VDD.

EN = ENB is not a mode of the IP. With both pins low the PMOS clamp holds
BP at VDD while the start-up device pulls it down, and the LNA draws
0.11 to 0.50 mA at the four corners (0.63 mA at most at the crossings),
with no gain. With both pins high every bias line but BP is clamped low,
and it draws 0.6 uA or less at the four corners (2.9 uA at most at the
crossings). Neither state is a specified mode; the pins_illegal row
holds the supply current to 2 mA in both.

12. Gain step
=============

STEP and STEPB are static pins, driven from outside as EN and ENB are.
STEP = 0 with STEPB = 1 gives full gain, in which every figure of sections
4 to 11 is taken. STEP = 1 with STEPB = 0 puts a matched 12 dB pi of rsil
between the two output coupling capacitors, so the gain falls by the step
while the input match, the noise of the LNA itself and its compression at
the input stay as they are. Both states draw the same supply current,
since the switches' gates draw only leakage.

============  =====  =====  ==============================================
State         STEP   STEPB  Signal path
============  =====  =====  ==============================================
Full gain     0      1      bypass MB on, shunt arms off
Step          1      0      MB off, both shunt arms to VSS
============  =====  =====  ==============================================

The step's arms follow rsil's sheet resistance against the outer 50 ohm,
so the step is centred at tt and moves by corner. The table gives the
step's figures at the four corners (``signoff run signoff/lna.toml``,
extracted layout, code 01). The step is S21 at 1 GHz in full gain less S21
in the step, and the flatness is the step over the band less the step at
1 GHz. The settling time runs from the swap of the pins until the gain of
a 1 GHz tone stays within 0.5 dB of its final value, each way.

.. include:: datasheet_step.rst

The step moves with rsil by corner, from 11.10 to 12.91 dB over the
sixteen crossings of the ranges, and by 0.09 dB over ten mismatch samples
at ss_hot. In the step the noise figure is the LNA's plus the pi's loss
over the LNA's gain, at most 5.83 dB over the band, and S11 is that of full
gain. S22 in the step is -10.2 dB at worst (ss_hot). The full gain pays
for the step: the least S21 in the band falls by 0.49 dB at tt and
0.73 dB at ss_hot (design notes, section 13.2).

S21 in both states is drawn at the four corners (step bench, extracted
layout, ``make plots``). ``make touchstone`` writes one Touchstone file of
each state at each corner (build/touchstone/lna_CORNER_full.s2p and
lna_CORNER_step.s2p).

.. image:: lna_step_s21.png

STEP = STEPB is not a state of the IP. With both pins low, MB and the shunt
switches are all off and the series arm stays in the path; with both high
all three are on. The LNA stays unconditionally stable in both (Rollett K
and abs(delta) in the table).
