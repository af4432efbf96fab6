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
       Vds. It reaches gm/Id 14.4 at tt, 15.4 at ss_hot and 17.8 at ss_cold,
       and 13.3 at ff_cold, which is still open.
     - s21 row at every corner; op bench and the m3_gm_id row; design notes,
       section 3
   * - R2
     - With Rf returned to the input, Lg raises v(G)/v(X) near 2.2 GHz and
       S11 there reaches -7.6 dB.
     - serious
     - Rf runs from Y to G and Lg sits between X and G.
     - s11 row at every corner; Lg sweep in the design notes, section 4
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
     - noise bench on the schematic; its tests with swapped and missing
       fingers. The extracted core is not drawn yet.
   * - R5
     - Halving M3 moves M1's noise share only from 0% to 1.6%, so the share
       row cannot catch sense_finger_slip.
     - serious
     - The fault is caught by the s21 row, and the noise bench also prints
       cancel_db. The model's S21 row is not built yet.
     - fault sense_finger_slip (S21 falls to 6.8 to 8.3 dB at the four
       corners); nf_mismatch row
   * - R6
     - With rsil's temperature coefficient the RL drop reaches 0.54 V at
       ss_hot, and Z's trough at the input P1dB falls below the cascode's
       need.
     - moderate
     - RL is smaller and the bleed device M5 carries part of I3. The RL drop
       is 0.39 V at ss_hot.
     - p1db row at ss_hot; the crossing at fast-hot 1.08 V is not run yet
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
     - s21 row; op bench (follower_gain), design notes, section 3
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
     - CPU time of each bench in the design notes, section 7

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
     - The pins are defined in the design notes, section 6, with their range
       in the headroom table. They are not built yet.
     - trim_pins on the pending list
