..
   ----------------------------------------------------------------------------
   design_review.rst    findings of the plan reviews and their cover
   ----------------------------------------------------------------------------

=============================
LNA design review: findings
=============================

1. Plan review
==============

The plan was reviewed by reading it against the requirements and by
single-device runs on the kit's models, before any LNA netlist existed. The
table gives each failing case found, its severity, the fix carried by the
design and the test or run that covers it. A name in the last column is a row
or fault of ``signoff/lna.toml`` or a record in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M3 on M1's gate voltage runs at a gm/Id near 12, so gm3 RL and S21 fall
       by about 1.7 dB.
     - serious
     - M3 is AC-coupled through Cs and biased from VBS by a replica at its real
       Vds, and is 580 um wide. It reaches gm/Id 14.8 to 18.6 at the four
       corners, and 13.5 at the crossing ff, bcs, 85 C, 1.32 V, which is
       listed.
     - s21 row at every corner; op bench and the m3_gm_id row of
       lna_schematic.toml; crossing record, design notes, section 5
   * - R2
     - With Rf returned to the input, Lg raises v(G)/v(X) near 2.2 GHz and
       S11 there reaches -7.6 dB.
     - serious
     - Rf runs from Y to G and Lg sits between X and G.
     - s11 and s11_mismatch rows; Lg sweep in the design notes, section 8.6
   * - R3
     - The startup bench passed with no start-up, because ngspice escapes the
       zero state by itself and settling was judged against the run's end.
     - serious
     - Settling is judged against the .nodeset working value, bench-only
       leakage holds the zero state, and the start-up's own current is held
       to 1% of the reference.
     - startup row at both ramps and every corner; startup_leak row; fault
       startup_slip
   * - R4
     - M1 was found by instance name, which an extracted core does not keep.
     - serious
     - The noise script finds M1's fingers by their nets in the simulated
       netlist.
     - noise bench on the extracted core (nf, noise_share, nf_mismatch rows);
       its tests with swapped and missing fingers
   * - R5
     - Halving M3 moves M1's noise share only from 0% to 1.6%, so the share
       row cannot catch sense_finger_slip.
     - serious
     - The fault is caught by the s21 row, and the noise bench also prints
       cancel_db. The same patch is held to the model's own S21 row
       (model_s21) as sense_finger_slip_model, so the model moves with it.
     - faults sense_finger_slip (S21 falls to 8.03 to 9.35 dB at the four
       corners on the extracted core) and sense_finger_slip_model (the
       model's S21 falls to 8.04 to 9.38 dB); nf_mismatch row
   * - R6
     - With rsil's temperature coefficient the RL drop reaches 0.54 V at
       ss_hot, and Z's trough at the input P1dB falls below the cascode's
       need.
     - moderate
     - The bleed device M5 carries part of I3. The RL drop is 0.39 V at
       ss_hot and 0.47 V at ff_cold.
     - p1db and p1db_mismatch rows at ss_hot; op bench at every crossing,
       design notes, section 5
   * - R7
     - At ss_cold Y's swing at the input P1dB pushes M2 out of saturation, and
       A1 and the match compress together.
     - moderate
     - M2 is sized for a saturation voltage near 0.2 V at ss_cold.
     - p1db row at ss_cold
   * - R8
     - The follower gives 0.60 to 0.62 into 50 ohm at 4.5 mA, not 0.65.
     - moderate
     - M6 carries 6 mA and the budget takes 0.62.
     - s21 row; op bench (follower_gain), design notes, section 4
   * - R9
     - A long-channel reference moves gm R by 0.88 to 1.11 across corners,
       about 1.1 dB of S21.
     - moderate
     - The reference NMOS devices use the core's channel length, and K = 8.
     - s21 row at every corner
   * - R10
     - The function bench takes 100 to 150 s of CPU a corner, not 60 s.
     - moderate
     - The tone starts after the bias settles and the run ends at 2.2 us.
     - CPU time in the design notes, section 9

2. Second review
================

A second reading of the plan and the specification found three further
cases. The table gives the state of each in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - I3 and I5 come from unrelated replicas, so a mismatch sample can move
       Z out of its headroom at the input P1dB while the only mismatch row is
       on small-signal noise.
     - moderate
     - A mismatch row on the P1dB at tt and the low-supply corners. The first
       cut passes it with P1dB 6.3 dB or more above the limit.
     - p1db_mismatch row
   * - S2
     - An extractor that names source and drain by position writes every
       second finger of M1 with drain VSS and source Y, so a drain-only search
       counts half of M1's noise.
     - serious
     - The noise script takes every MOS with its gate on G and either
       diffusion on Y, and fails unless their widths add up to M1's schematic
       width.
     - tests of the noise script with swapped fingers and with half the
       fingers missing
   * - S3
     - The trim pins have no count, polarity, default or range, and every
       bench runs one setting, so a setting that raises the reference can
       push M3 and M4 out of saturation unseen.
     - moderate
     - TRIM1 and TRIM0 switch pieces of the reference resistor, from -7.5%
       to +10% of the reference at tt (design notes, section 7), and every
       bench takes the code as a parameter.
     - startup_trim, s21_trim, s11_trim, nf_trim and p1db_trim rows at codes
       00 and 11 at every corner; power_trim at every code; op at the
       crossings at codes 00 and 11 (design notes, section 5.3)

3. Review of the first cut
==========================

The first cut was read and simulated at the four corners, at crossings of
the specification's ranges and over mismatch, with the project's benches
and with decks of the review's own. The table gives each finding, the fix
now in the design and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - S21 over 20 mismatch samples at ss_cold falls to 9.49 dB (sigma
       0.38 dB), and no row runs S21 over mismatch. The replicas are 1/54
       to 1/58 of the core devices.
     - serious
     - The sensing replica is 1/19 of M3 and M4 in three core fingers, and
       the gain has 2.5 dB more margin. S21 sigma is 0.23 to 0.27 dB, and the worst
       sample is 12.21 dB on the extracted core.
     - s21_mismatch row (10 samples at tt, ss_hot and ss_cold)
   * - F2
     - The constant-gm reference does not hold the gm R products, so S21
       is 10.33 dB at ss_cold and below 10 dB at a crossing.
     - serious
     - The reference's NMOS are cascoded, so its current no longer follows
       the supply, and M1's cascode and M5's drive from G add gain. The op
       bench prints gm1 Rf, gm3 RL and the cancellation ratio, which stay
       within 8% of tt at ss_hot and ff_cold and 16% at ss_cold. S21 is
       11.50 dB or more at every crossing on the extracted core at code 01,
       and 11.20 dB or more at code 00.
     - op bench; crossing record, design notes, section 5; s21 row
   * - F3
     - 0.33 dB of S21 margin at ss_cold leaves no room for extraction.
     - serious
     - 11.53 dB or more at every corner and crossing on the schematic with
       wire loads before drawing. On the extracted core S21 is 12.64 dB at
       worst.
     - s21 and s21_mismatch rows on the extracted core; core_s21 row
   * - F4
     - S21 falls to 6.34 dB at 2.2 GHz at ss_hot, from the pole at Y, the Cf
       divider and the follower.
     - moderate
     - M1's cascode lifts A1 and moves the pole at Y up, and M4 and M6 were
       narrowed to take capacitance off Z and FG. The band's least S21 is
       11.41 dB at ss_hot on the extracted core, and the -3 dB bandwidth
       2.53 GHz (runs/attempts/bandwidth_stretch-1.md and -2.md).
     - s21_band and bandwidth_stretch stretch rows (both met)
   * - F5
     - S22 is -3.5 to -4.7 dB in the band and printed nowhere.
     - moderate
     - The sp script prints s22_db, the worst S22 from 0.3 to 2.2 GHz. The
       follower's output resistance is below 50 ohm, and the datasheet
       states S22 with its least, typical and greatest value over the
       corners and mismatch samples, and warns that a following stage must
       provide the output match.
     - sp bench output; datasheet, sections 4 and 5
   * - F6
     - Extraction renames and flattens, so the op bench's device probes and
       the noise bench's probe at the sensing drain stop working.
     - serious
     - Every inner net a bench reaches is a port of lna_core, labelled in the
       layout. Device figures moved to lna_schematic.toml, which simulates the
       schematic and says so.
     - signoff run signoff/lna.toml on the extracted core, every row

4. Review of the plan for the drawn core
========================================

The plan for the drawn core was reviewed with trial runs on copies (a flat
stand-in for the extracted core, and a shortened bias resistor for the top
trim code).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - sense_finger_slip edits only the schematic, so on the extracted core
       S21 does not move and the fault is not caught.
     - serious
     - The patch draws M3 with 28 of 58 fingers in the schematic and in the
       layout script, and its build remakes the extraction. A copy's
       extracted netlist holds M3 as 28 fingers of 10 um.
     - faults check of signoff/lna.toml; design notes, section 8.4
   * - G2
     - On the flat core the noise bench's probe lands on a new dangling node
       and prints cancel_db of 0 dB, and the op bench's probes stop the run.
     - serious
     - The probed nets are ports of lna_core. The noise script fails when a
       cut net is no MOS gate (K2), and the op bench runs on the schematic.
     - noise bench on the extracted core; tests of the noise script
   * - G3
     - The model's block figures cannot come from sub-blocks or device names
       on the flat core.
     - serious
     - The model bench measures the core's admittances at G, Y and Z and
       the noise into each by AC and .noise runs at lna_core's own nets on
       the netlist that the configuration simulates, and groups device
       noise by connectivity (M1, M3, M5 by their nets, Rf, Rc and RL by
       following their rsil units). The model's NF is within 0.007 dB of
       the transistors' at every corner on the extracted core.
     - model_agreement row at every corner; tests of the model and its
       bench; design notes, section 8.7
   * - G4
     - A per-finger netlist took the P1dB bench from 40 s to 560 s and would
       put CI near 50 minutes.
     - serious
     - The extraction with parallel fingers merged and every capacitance
       kept is signed off through ``extracted``. The P1dB sweep runs from
       -30 to -6 dBm with a 20 ps step. A whole run of the three
       configurations took 10.5 min.
     - CI wall time in the closing record; design notes, section 9
   * - G5
     - The top trim code at +15% gives 20.6 mW at tt and takes M4's margin
       below zero at fast-hot 1.08 V.
     - moderate
     - Code 11 is +10% of the reference: 19.56 mW at tt, and M4 keeps 58 mV
       at that crossing with M4 at 203 um (design notes, sections 5.3 and
       10.21).
     - power_trim row; op at the crossings at codes 00 and 11 (design notes,
       section 5.3)

5. Review of revision 4
=======================

The change of topology (M1's cascode, M5 driven from G, the cascoded
reference, the wider M3 and the new resistor counts) was reviewed before the
core was drawn, by one reviewer given only the requirements and the changed
plan, with trial runs on a copy at the corners, the crossings and several
mismatch seeds.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The start-up lets go in a near-zero state: at ss_cold, 100 us ramp,
       3 of 10 samples hold the reference at 0.7 to 0.94 uA with VC at
       0.39 V, enough for MS4 to release. The same happens at the cold 1.08 V
       crossings.
     - serious
     - A trickle of about 1 uA into VC (MP8) keeps the cascodes on while the
       reference is off. Seeds 1, 4 and 5 at the cold crossings and 10
       samples at every corner now start within 2.04 us.
     - startup_mismatch row (10 samples at every corner, both ramps);
       design notes, section 5.2
   * - H2
     - S11 reaches -8.69 dB in mismatch samples at ff_cold (nominal
       -9.37 dB), at the 0.3 GHz edge.
     - moderate
     - Lg was raised to 2.6 nH, which gave S11 margin at ss_hot and ff_cold
       on both extractions, and is 3.0 nH since M5 was shortened (K1).
     - s11_mismatch row (10 samples at tt, ss_hot and ff_cold); Lg sweep,
       design notes, section 8.6
   * - H3
     - S21 is 10.85 dB in one sample at ss, bcs, -40 C, 1.08 V, from M3's
       1/58 replica.
     - moderate
     - The replica is 1/19 in three core fingers with MP4 sized to match.
       Seeds 1, 4 and 5 there give 11.32 dB or more on the extracted core.
     - s21_mismatch row; design notes, section 5.2
   * - H4
     - M3's gm/Id is 13.46 at ff, bcs, 85 C, 1.32 V and 13.95 at 1.08 V.
     - moderate
     - None. Widening M3 further adds capacitance at G and costs S11.
     - crossing record; listed on the pending list
   * - H5
     - One VCAS cannot suit M1 and M1C at every crossing: M1 is below
       saturation at ss_cold in some samples, and M1C at ff, hot, 1.32 V.
     - minor
     - M1C is 300 um, which leaves M1 37 mV or more at the four corners and
       19 mV or more at every crossing. M1C's 31 mV deficit at fast and hot
       stays, and S21 is 14.4 dB or more there.
     - m1_margin row of lna_schematic.toml; crossing record; M1C's margin
       listed on the pending list
   * - H6
     - The reference still moves 12 to 15% between 1.08 and 1.32 V, because
       the PMOS mirror is not cascoded.
     - minor
     - None. No row fails, and S21 moves by about 1 dB between the two
       supplies at the crossings.
     - crossing record, design notes, section 5

The reviewer also checked and found sound: S21, S11, NF, P1dB, start-up,
stability and power at the nominal corners and crossings, the cancellation
with M5 driven from G (Rp gives 0.8% and M5 7.7% of the output noise at tt),
and a single equilibrium of the bias loop at every nominal case.

6. Review of the extracted sign-off
===================================

The signed-off design was read and simulated again with the project's
benches and with decks of the review's own: ngspice's own ``sp`` analysis on
the signed netlist, on Magic's per-finger netlist and on a merged netlist
with the kit's pre-layout overlap kept, at the four corners and five
crossings, a single-device deck for gate capacitance, supply dips on the
start-up bench and the noise bench's per-device listing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The signed netlist drops part of every device's gate capacitance.
       Magic writes pre_layout=0, which shortens the kit's overlap by 9 nm a
       side, and extracts almost none of what that leaves out (4.8 fF between
       G and Y1). A 200 um, 40-finger device at a 0.55 V gate has Cgg of
       162 fF as merged, 236 fF as the kit's device and 240 fF as 40
       one-finger devices. S21 at 1 GHz reads 0.4 to 0.9 dB high, and the
       least S21 in the band at ss_hot 2.4 dB high.
     - serious
     - The merge keeps pre_layout as extracted and adds the fringe of the
       merged fingers as gate-drain and gate-source capacitors, so a merged
       device carries the capacitance of its one-finger copies. Every figure,
       table and plot was made again on that netlist. M5 was shortened and
       Lg raised to 3.0 nH, which won back 0.7 dB of the band at ss_hot. The
       band still misses 10 dB at ss_hot (9.62 dB) after five recorded attempts.
     - merge_cgg and merge_cgd rows (device_cap bench) and the planted fault
       lost_fringe; tests of the merge script; core_s21 against s21 at every
       corner; design notes, sections 3 and 11; s21_band on the pending list
   * - K2
     - cancel_db AC-shorts the sensing drain SC. That removes M3's current
       but not M5's, and turns M4 into a common-gate stage with its source
       grounded, so the figure measures neither the cancellation nor the
       circuit.
     - moderate
     - The uncancelled run AC-shorts both sensing gates, GS after Cs and GP
       after Cp, so every load stays. GP is a port of lna_core, labelled in
       the layout. The noise script fails unless every cut net is a MOS
       gate.
     - noise bench; tests of the noise script with known depths
   * - K3
     - Tables in the design notes predate the narrowing of M4 and M6 and say
       so below them.
     - minor
     - Every table of the design notes was made again on the current design
       and names its run.
     - design notes
   * - K4
     - S22 is -2.75 dB at worst in the band (ff_cold), because the follower's
       output resistance is well below 50 ohm.
     - minor
     - None now. A matched output costs about 4 dB of gain with this
       follower.
     - datasheet, section 5

The review also found these sound: S21 and S11 by ngspice's ``sp`` analysis
agree with the project's to 0.01 dB, M1 gives 0.4% of the output noise at
tt, a pad and bond wire move S21 and S11 by less than 0.35 dB, supply dips
to 0, 0.3 and 0.6 V recover at every corner, and the 1 GHz tone from a cold
start is clean.

7. Review of the honest extraction
==================================

The design signed on the netlist that keeps every finger's capacitance was
read and simulated again: ngspice's own ``sp`` analysis on the signed and on
Magic's per-finger netlist at the four corners and five crossings, 20
mismatch samples at two crossings, ``.noise`` across the band, capacitance
taken off one core net at a time, the follower's bulk moved to its source,
and the power bench at every corner and code.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The band edge at ss_hot is the pole at Z and FG, joined by Cf, not
       the pole at Y. 30 fF off FG raises the least S21 in the band by
       0.20 dB and off Z by 0.17 dB, against 0.04 to 0.05 dB off Y, G, GP
       or GS. Body effect takes about an eighth of the follower's gain.
     - serious
     - M6 in an isolated p-well with its body on OUT and narrowed to
       272 um, M7 at 260 um, M4 at 160 um in 10 um fingers with short drain
       straps (42 fF off Z), and every current 7.5% higher at the default
       code. The least S21 in the band at ss_hot went from 9.62 to
       11.08 dB.
     - s21_band row, binding; follower_gain row with the planted fault
       follower_body_slip; ``make sensitivity`` in the design notes,
       section 2.2
   * - N2
     - The reference goes as about R^-1.2 of rsil, so supply power at code
       01 spans 10.7 mW (ss_hot) to 30.9 mW (ff_cold), 34.0 mW at code 11,
       while the datasheet gives tt alone.
     - serious
     - The reference keeps its slope (P1). The datasheet gives the supply
       power at every corner and code from the power bench.
     - power and power_trim rows; datasheet, section 4
   * - N3
     - At ss, bcs, -40 C, 1.08 V, 20 samples gave S21 at 1 GHz down to
       10.28 dB, and the band at ss_hot spans 8.39 to 10.17 dB.
     - serious
     - The spread was split by source with ``make mismatch_split``. It
       comes from the small bias devices (the reference pair and the
       replicas of M3 and M7), not from the core. The two trials that cut
       it moved the reference toward PTAT and gave nothing at the slow,
       cold crossing, so they were not taken. The higher gain puts the
       least of 20 samples above 11 dB.
     - s21_mismatch and s21_band_mismatch rows; the 20-sample run in the
       design notes, section 5.2
   * - N4
     - The datasheet calls the output 50 ohm while S22 is -2.5 dB at worst.
     - moderate
     - The datasheet gives the output as a follower that drives a 50 ohm
       load, with its resistance and S22, and claims no output match.
     - datasheet, sections 1 and 5
   * - N5
     - Only NF at 1 GHz is a row, although the IP is described with its
       noise figure over the band (3.58 dB at 2.2 GHz at ss_hot).
     - moderate
     - A row of the project's own, nf_band.
     - nf_band row (noise bench)

The review also found that the remark of K1 on the fringe term was wrong:
the device_cap bench shows that restoring the merged fingers' fringe gives
239.7 fF against 239.5 fF for the 40 one-finger devices.

8. Review of revision 5
=======================

The plan for the band (revision 5) was reviewed before any change, by one
reviewer given only the requirements, the plan and the circuit as built,
with trial runs on copies of the signed netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A reference that tracks rsil less steeply moves current away from
       the case that binds S21 at 1 GHz: at the same typical current, S21
       at ss, bcs, -40 C, 1.08 V falls from 11.01 to 10.64 dB.
     - serious
     - The reference keeps its slope. The mismatch split's two trials on
       the reference were judged at that crossing first and not taken.
     - s21 rows; ``make crossings``; design notes, section 5
   * - P2
     - signoff's LVS and extraction refuse the kit's isolbox device in a
       schematic, and LVS passes with the ring floating.
     - serious
     - lna_core's schematic gives M6 body OUT with no isolbox, lna.spice
       carries the kit's isolbox model with the drawn size, a 'tool:' row
       on the pending list quotes the refusal, and the rule script counts
       a ring that is not on VDD and a p-well that is not on OUT.
     - LVS of lna_core; ``make rules`` with its tests (tied, floating and
       mis-tied ring)
   * - P3
     - A flatter reference raises the drop across RL at code 11 past
       0.45 V at the hot 1.08 V crossings.
     - moderate
     - The reference keeps its slope, and code 11 keeps the earlier top
       current. With the default code raised, the drop at code 11 reached
       0.459 V at ss, bcs, 85 C, 1.08 V, and M5 was widened to 116 um, which
       takes part of M4's current off RL (0.444 V).
     - op bench at the crossings at code 11 (design notes, sections 5.3
       and 10.31)
   * - P4
     - Cf's bottom plate on Z instead of FG is worth only 0.05 dB.
     - moderate
     - Not moved. Only the narrower M6 and the finger rows at Z are
       credited, each measured.
     - runs/attempts/s21_band-6.md
   * - P5
     - The 20-sample target at the slow crossing depends on how the
       samples are drawn (10.84 dB with MOS mismatch alone, 10.28 dB with
       MOS, rsil and MIM).
     - moderate
     - Judged as ``signoff sim --samples`` draws. The split shows rsil
       and MIM adding 0.005 dB of sigma, so the difference was another
       random stream.
     - the 20-sample run in the design notes, section 5.2

9. Review of the plan for the power-down mode and the drawn bias
================================================================

Section 12 of the plan (revision 4) was reviewed by one reviewer with the
requirements, the plan and the circuit, with trial runs on copies: the
merged extracted core with ideal off levels on the bias lines, a
one-finger split of the bias and the start-up bench on a flat bias. L1,
L4 and L5 belong to the power-down mode, and L2 and L3 to the drawn bias.
Both are built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With every core gate at its off level, the core alone leaks 1.31 uA
       at ff, bcs, 85 C, 1.32 V (M7, M1C and M4), so 1 uA cannot hold there
       without a core change, and from a zero start Cout still charges
       through M6.
     - serious
     - The off current is read 15 us after EN falls on a running LNA, held
       to 1 uA at the four corners and to 5 uA at ff, bcs, 85 C, 1.32 V.
       As built it is 0.007 to 0.056 uA at the four corners and 1.56 uA
       hot (schematic bias, extracted core).
     - off_current and off_current_hot rows (enable bench); off_ramp row
       (power bench); datasheet, section 11; the four ff, 85 C crossings
       (1.40 to 1.56 uA) on the pending list
   * - L2
     - The start-up bench reads the reference and the start-up current
       through device probes in lna_bias, which stop every run on a flat
       extracted bias, and a bench-only leakage on a missing net silently
       makes a new node.
     - serious
     - The startup bench reads the reference as V(NS), the top of the
       reference resistor, against its working value, and its post script
       fails unless lna_bias in the run's netlist holds BP, NR, SU and NS.
       startup_leak moved to lna_schematic.toml with the probe bench
       (benches/startup_leak.sp).
     - startup, startup_mismatch and startup_trim rows on the drawn bias;
       bias_settle in lna_bias.toml; fault startup_slip (schematic and
       layout); post.settle tests with a missing net, and one that applies
       the planted rename of BP (tests/faults/bias_net_renamed.patch) to
       the bias's schematic and layout script
   * - L3
     - Magic's per-finger bias makes a p1db run 63% longer, which would
       put CI near 22 minutes.
     - serious
     - lna.toml simulates the bias from the project's merged extraction
       (34 MOS devices in place of 123 fingers at first, 40 since MN1,
       MN2 and M3R are parted into the schematic's instances), and only lna_bias.toml
       the per-finger netlist. The merged and per-finger bias agree within
       0.0003 in every figure of sp, noise, enable and power at the four
       corners (design notes, section 12.3).
     - wall time of ``make signoff``, 16.5 min on 8 cores (design notes,
       section 9), and of CI in the closing record
   * - L4
     - An inverter inside lna_bias for ENB is logic, which the
       specification excludes.
     - serious
     - EN and ENB are both static pins from outside, as TRIM1 and TRIM0
       are, and the IP holds no gate. With EN = ENB the supply current is
       0.04 uA to 0.63 mA over the four corners and 16 crossings.
     - pins_illegal row (power bench, both pins low and both high)
   * - L5
     - The first plan's enable_slip had no current path, so it would not
       have been caught.
     - serious
     - The start-up is held off by clamping SU (MES) and cutting its
       pull-up (MS2's gate on ENB). enable_slip leaves both ungated, so MS1
       pulls BP against its PMOS clamp: 0.72 to 2.25 mA at the four
       corners 15 us after EN falls.
     - fault enable_slip, caught by the off_current row

10. Review of the whole specification built
===========================================

The landed design, with both blocks drawn, was read and simulated on a
clean clone by one reviewer. Q1, Q2, Q3 and Q5 are covered here. Q4
belongs to the model over the band and with the gain step, which is not
built yet (model_band in signoff/pending), so its fix is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The band's margin in mismatch at ss_hot is 0.23 dB (10.23 dB in the
       worst of 20 samples), too thin to pay for the gain step.
     - serious
     - The cause was found: the gain at ss_hot moves 0.061 dB per percent
       of every bias current against 0.037 dB at the slow crossing, and the
       merged bias drew one length for all fingers of MN1, MN2 and M3R.
       Those devices are now parted into instances of one or four fingers
       in the schematic and the merge, which cuts the band's sigma at
       ss_hot from 0.387 to 0.327 dB (100 samples). Samples 1 to 20 of the
       new netlist give 10.19 dB at ss_hot and 10.46 dB at ss, bcs, -40 C,
       1.08 V, so the 10.65 dB targets are missed after four attempts and
       stay in signoff/pending.
     - s21_band_mismatch; the 20- and 100-sample runs and ``make
       mismatch_split`` (design notes, section 5.2);
       runs/attempts/s21_band_mismatch-1.md to -4.md
   * - Q2
     - A shunt-only gain step follows the follower's output resistance and
       Cout.
     - serious
     - lna_step is a matched 12 dB pi of rsil with an NMOS bypass between
       Cout and a second capacitor, so the follower sees about 50 ohm in
       both states. Its step still follows rsil against the outer 50 ohm
       through the follower's 10 to 22 ohm, 11.21 to 12.65 dB over the
       corners and flat within 0.38 dB (design notes, section 13).
     - step_db, step_db_typical, step_db_mismatch and step_flat at every
       corner; the step at the 16 crossings (``make crossings``)
   * - Q3
     - The datasheet's characteristics gave the supply power as 18.82 mW
       least, typical and greatest, while it runs from 11.52 to 32.38 mW
       over the corners.
     - moderate
     - Each line gives least and greatest over the corners that its rows
       ran at. A line run at one corner says so in its condition and leaves
       least and greatest empty. Supply power takes the power bench's runs
       at code 01 at the four corners.
     - doc/datasheet_tables.py and tests/test_datasheet_tables.py (one
       corner, four corners in both orders, missing runs)
   * - Q4
     - The model reads 0.5 to 1.2 dB more S21 at 2.2 GHz than the
       transistors.
     - moderate
     - Open: a model within 0.5 dB over the band and with the gain step
       (architecture section 14.3). The model bench runs in full gain.
     - not built yet (model_band in signoff/pending)
   * - Q5
     - The bias layout's picture printed every device label at one scale,
       so the reference's labels overlapped.
     - minor
     - The picture labels ports and device groups over the whole cell and
       adds the dense strip five times enlarged with every device name, a
       key of the groups, and a check in layout/plot_layout.py that stops
       when two labels would overlap.
     - doc/lna_bias_layout.png (``make plots``)

11. Review of the plan for the margin and the gain step (revision 6)
====================================================================

One reviewer read architecture section 14 and the project as built and
probed a 12 dB pi on the schematic. S3 and S4 belong to the margin and are
covered here with the margin, and S1, S2, S5 and S6 with the gain step.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The step follows rsil's absolute value against 50 ohm (10.88 to
       12.35 dB over the corners in the probe).
     - serious
     - The step is centred at tt (12.06 dB) and spans 11.21 dB at ff_cold
       to 12.65 dB at ss_hot, 11.10 to 12.91 dB at the crossings and 12.70
       to 12.77 dB in ten samples at ss_hot (the schematic step), inside
       11 to 13 dB. The datasheet gives it by corner.
     - step_db at the four corners and in 10 samples at ss_hot
       (step_db_mismatch), step_db_typical at tt, the step at the 16
       crossings (``make crossings``)
   * - S2
     - A second 25 pF capacitor costs 1 to 1.6 dB at 0.3 GHz.
     - serious
     - Cout and the second capacitor are six 75 um units each, about
       50 pF. The step is flat within 0.38 dB and S22 in the step is
       -10.17 dB at worst (ss_hot). Their bottom plates, about 280 fF on
       each inner node, take the full-gain cost at ss_hot and 2.2 GHz from
       0.38 dB on the schematic to 0.73 dB drawn, past the 0.4 dB budget,
       and s21_band_mismatch stays open (design notes, sections 10.41 and
       13.2).
     - s21_band at ff_cold, step_flat, step_s22; the full-gain cost table
       (design notes, section 13.2); runs/attempts/step_sizing-1.md to -4.md
       and s21_band_mismatch-5.md to -7.md
   * - S3
     - The 12 dB pi costs 0.39 to 0.41 dB, so the margin must hold 0.4 dB
       lower.
     - serious
     - Targets of 10.65 dB in each of 20 samples at ss_hot and at ss, bcs,
       -40 C, 1.08 V without the step. Neither is met (10.19 and 10.46 dB),
       which signoff/pending states with the sigma behind them. With the
       step drawn in full gain the same samples give 9.43 and 9.93 dB
       against 10.25 dB, and s21_band_mismatch itself misses (9.76 dB in
       sample 9 at ss_hot), because the step costs 0.73 dB at ss_hot and
       2.2 GHz on the extraction; both stay in signoff/pending.
     - the 20-sample runs before and after the step (design notes,
       sections 5.2 and 13); s21_band_mismatch
   * - S4
     - A replica split into copies is folded back into one mismatch draw
       by layout/merge_fingers.py, and the replica lever costs power.
     - serious as a trap
     - layout/merge_fingers.py takes ``--split NET=COUNT`` and parts each
       device on that gate into that many devices of equal fingers, and
       make extracted parts MN1, MN2 and M3R as the bias schematic's
       instances are. It fails when a listed net is the gate of no MOS or
       the fingers do not part equally. The replicas at twice their area,
       which cost 0.36 mW at tt (19.18 mW), were tried and not taken.
     - tests/test_merge_fingers.py; the 20-sample runs on the signed
       netlist; power; runs/attempts/s21_band_mismatch-3.md
   * - S5
     - A settle run of both step directions at 1 GHz would take CI past
       20 minutes, and K alone judged stability.
     - moderate
     - step_settle runs each way from the operating point in its own run
       of 0.5 us, the two side by side (12 and 5 ns at tt, 40 s of CPU
       each). step_stability_delta and step_illegal_delta judge abs(Delta)
       beside K.
     - step_settle, step_stability, step_stability_delta, step_illegal,
       step_illegal_delta; CI wall time in the closing record (design
       notes, section 9)
   * - S6
     - The pins GS and GSB would clash with the sensing stage's gate node.
     - serious
     - The pins are STEP and STEPB, after ENB in lna.spice.
     - the sp bench in full gain (s21 at every corner); LVS of lna_step

12. Review of the trim codes over the band
==========================================

The landed design was simulated at the end trim codes over the band, with
the three drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Code 00 gives the band 9.98 dB at ss_hot.
     - moderate
     - RT2 is two units in parallel, so code 00 is -4.4%: 10.16 dB.
     - s21_band_trim at codes 00 and 11
