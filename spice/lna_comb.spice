* ----------------------------------------------------------------------------
* lna_comb.spice    current combiner and output follower
* ----------------------------------------------------------------------------
.subckt lna_comb Y Z YC FG OUT VDD VSS VBP VBN

* feed-forward branch from Y
* about 9.6 pF, so the branch is resistive down to 300 MHz
XCC Y YC cap_cmim w=80u l=80u
* six matched units, 237 ohm, set for the deepest cancellation at tt
XRC1 YC RC1 VSS rsil w=2u l=10u
XRC2 RC1 RC2 VSS rsil w=2u l=10u
XRC3 RC2 RC3 VSS rsil w=2u l=10u
XRC4 RC3 RC4 VSS rsil w=2u l=10u
XRC5 RC4 RC5 VSS rsil w=2u l=10u
XRC6 RC5 Z VSS rsil w=2u l=10u

* load at Z
* five matched units, 198 ohm, RL drop near 0.45 V at tt
XRL1 VDD RL1 VSS rsil w=2u l=10u
XRL2 RL1 RL2 VSS rsil w=2u l=10u
XRL3 RL2 RL3 VSS rsil w=2u l=10u
XRL4 RL3 RL4 VSS rsil w=2u l=10u
XRL5 RL4 Z VSS rsil w=2u l=10u
* bleeds about 1 mA so that RL can be larger for the same drop
XM5 Z VBP VDD VDD sg13_lv_pmos w=110u l=0.20u ng=10

* follower, gate biased at the supply
* about 5.4 pF into 14 bias units (5.2 kOhm), corner near 6 MHz
XCF Z FG cap_cmim w=60u l=60u
XRG1 VDD RG1 VSS rsil w=0.5u l=25u
XRG2 RG1 RG2 VSS rsil w=0.5u l=25u
XRG3 RG2 RG3 VSS rsil w=0.5u l=25u
XRG4 RG3 RG4 VSS rsil w=0.5u l=25u
XRG5 RG4 RG5 VSS rsil w=0.5u l=25u
XRG6 RG5 RG6 VSS rsil w=0.5u l=25u
XRG7 RG6 RG7 VSS rsil w=0.5u l=25u
XRG8 RG7 RG8 VSS rsil w=0.5u l=25u
XRG9 RG8 RG9 VSS rsil w=0.5u l=25u
XRG10 RG9 RG10 VSS rsil w=0.5u l=25u
XRG11 RG10 RG11 VSS rsil w=0.5u l=25u
XRG12 RG11 RG12 VSS rsil w=0.5u l=25u
XRG13 RG12 RG13 VSS rsil w=0.5u l=25u
XRG14 RG13 FG VSS rsil w=0.5u l=25u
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
