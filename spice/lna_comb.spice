* ----------------------------------------------------------------------------
* lna_comb.spice    current combiner and output follower
* ----------------------------------------------------------------------------
.subckt lna_comb Y Z OUT VDD VSS VBP VBN

* feed-forward branch from Y
* about 9.6 pF, so the branch is resistive down to 300 MHz
XCC Y YC cap_cmim w=80u l=80u
* 35 squares, about 245 ohm, set for the deepest cancellation at tt
XRC YC Z VSS rsil w=2u l=70u

* load at Z
* 27.5 squares, about 190 ohm, RL drop near 0.45 V at tt
XRL VDD Z VSS rsil w=2u l=55u
* bleeds about 1 mA so that RL can be larger for the same drop
XM5 Z VBP VDD VDD sg13_lv_pmos w=110u l=0.20u ng=10

* follower, gate biased at the supply
* about 5.4 pF into 9.8 kOhm, corner near 3 MHz
XCF Z FG cap_cmim w=60u l=60u
XRG VDD FG VSS rsil w=1u l=1400u
* 400 um for a follower gain near 0.66 into 50 ohm at tt, above the 0.62 budgeted
XM6 VDD FG OUT VSS sg13_lv_nmos w=400u l=0.13u ng=40
* sinks about 6 mA, keeps 0.1 V above its Vdsat at OUT
XM7 OUT VBN VSS VSS sg13_lv_nmos w=270u l=0.13u ng=54

* wire loads, removed once extracted
* Z: 150 um joining Rc, RL, M4, M5 and Cf
* YC, FG: short links between a capacitor and its resistor
* OUT: 100 um from M6 and M7 to the core edge
CWZ  Z   VSS 35f
CWYC YC  VSS 20f
CWFG FG  VSS 20f
CWO  OUT VSS 25f

.ends lna_comb
