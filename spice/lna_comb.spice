* ----------------------------------------------------------------------------
* lna_comb.spice    current combiner and output follower
* ----------------------------------------------------------------------------
.subckt lna_comb G Y Z YC FG OUT VDD VSS VBP VBN GP

* feed-forward branch from Y
* two units, about 9.6 pF, so the branch is resistive down to 300 MHz
XCC1 Y YC cap_cmim w=40u l=80u
XCC2 Y YC cap_cmim w=40u l=80u
* three matched units, 119 ohm, near (1 + Rf/Rs)/(gm3 + gm5) at tt
XRC1 YC RC1 VSS rsil w=2u l=10u
XRC2 RC1 RC2 VSS rsil w=2u l=10u
XRC3 RC2 Z VSS rsil w=2u l=10u

* load at Z
* six matched units, 237 ohm, RL drop near 0.4 V at tt
XRL1 VDD RL1 VSS rsil w=2u l=10u
XRL2 RL1 RL2 VSS rsil w=2u l=10u
XRL3 RL2 RL3 VSS rsil w=2u l=10u
XRL4 RL3 RL4 VSS rsil w=2u l=10u
XRL5 RL4 RL5 VSS rsil w=2u l=10u
XRL6 RL5 Z VSS rsil w=2u l=10u
* Bleed device, AC-coupled from G. It carries 1.5 mA so that RL can be
* larger, and its gm adds to gm3 in phase, so its noise is no longer waste.
* Its Cgd sits between GP and Z, which swing in antiphase, so it loads G
* about nine times over. The shortest channel keeps its current at tt with
* a third less width, which lifts the top of the band by about 0.7 dB.
* At 116 um its current takes enough of M4's off RL to hold the RL drop at
* the top trim code within 0.45 V at the hot, low-supply crossings.
XM5 Z GP VDD VDD sg13_lv_pmos w=116u l=0.13u ng=10
XCP G GP cap_cmim w=60u l=60u
* ten bias units, 3.7 kOhm from the filtered VBP
XRP1 VBP RP1 VSS rsil w=0.5u l=25u
XRP2 RP1 RP2 VSS rsil w=0.5u l=25u
XRP3 RP2 RP3 VSS rsil w=0.5u l=25u
XRP4 RP3 RP4 VSS rsil w=0.5u l=25u
XRP5 RP4 RP5 VSS rsil w=0.5u l=25u
XRP6 RP5 RP6 VSS rsil w=0.5u l=25u
XRP7 RP6 RP7 VSS rsil w=0.5u l=25u
XRP8 RP7 RP8 VSS rsil w=0.5u l=25u
XRP9 RP8 RP9 VSS rsil w=0.5u l=25u
XRP10 RP9 GP VSS rsil w=0.5u l=25u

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
* Body on OUT, drawn in an isolated p-well (the kit's isolbox), so that no
* body effect takes gain. Without gmb it needs less width for the same gain,
* and its gate capacitance loads FG, which with Z sets the band edge, so it
* is 272 um. The box's junction is simulated in lna.spice, since the
* extraction and LVS take no isolbox device.
XM6 VDD FG OUT OUT sg13_lv_nmos w=272u l=0.13u ng=32
* Sinks about 5.8 mA. OUT sits 20 to 40 mV higher with M6's body on OUT,
* so M7 keeps its margin at 260 um, and the 4% less current holds the
* supply power under 19 mW at tt at the default code.
XM7 OUT VBN VSS VSS sg13_lv_nmos w=260u l=0.13u ng=52

.ends lna_comb
