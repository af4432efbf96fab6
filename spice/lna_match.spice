* ----------------------------------------------------------------------------
* lna_match.spice    shunt-feedback matching stage
* ----------------------------------------------------------------------------
.subckt lna_match G Y VDD VSS VBP

* matching device
* 5 mA at L = 0.13 um for gm1 of about 60 mS, 10 um fingers
XM1 Y G VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40

* current-source load
* L = 0.2 um for output resistance; width keeps its Vdsat near 0.2 V at ss_cold
XM2 Y VBP VDD VDD sg13_lv_pmos w=506u l=0.20u ng=46

* feedback resistor
* 70 squares, about 490 ohm, sets Rf/Rs near 10 for the match
XRF Y G VSS rsil w=2u l=140u

* wire loads, removed once extracted
* G: 120 um strap from the pad side to M1, M3's coupling cap and Rf
* Y: 100 um from M1's drain row to M2, Rf and the combiner's Cc
CWG G VSS 30f
CWY Y VSS 25f

.ends lna_match
