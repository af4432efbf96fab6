* lna_core, extracted by Magic
.subckt lna_core G OUT VDD VSS VBP VBN VCAS VBS Y Z SC GS YC FG Y1 GP
X0 VDD VBP Y VDD sg13_lv_pmos ad=99.44p pd=546.08u as=96.14p ps=523.48u w=506u ng=46 l=0.2u pre_layout=0
CX0_fringe_drain VBP VDD 4.95e-14
X1 SC GS VSS VSS sg13_lv_nmos ad=110.2p pd=602.04u as=110.2p ps=602.04u w=580u ng=58 l=0.13u pre_layout=0
X5 SC VCAS Z VSS sg13_lv_nmos ad=39.62p pd=232.64u as=38.57p ps=225.04u w=203u ng=58 l=0.13u pre_layout=0
X6 OUT VBN VSS VSS sg13_lv_nmos ad=51.3p pd=290.52u as=52.8p ps=301.12u w=270u ng=54 l=0.13u pre_layout=0
X8 VDD FG OUT OUT sg13_lv_nmos ad=51.68p pd=284.16u as=53.72p ps=298.24u w=272u ng=32 l=0.13u pre_layout=0
X12 Y VCAS Y1 VSS sg13_lv_nmos ad=57p pd=315.2u as=59.25p ps=330.8u w=300u ng=40 l=0.13u pre_layout=0
X14 VSS G Y1 VSS sg13_lv_nmos ad=38p pd=215.2u as=38p ps=215.2u w=200u
+ ng=40 l=0.13u pre_layout=0
X24 VDD GP Z VDD sg13_lv_pmos ad=24.2p pd=136.4u as=20.9p ps=113.8u w=110u ng=10 l=0.13u pre_layout=0
X27 VSS VSS VSS VSS sg13_lv_nmos ad=9.1p pd=51.82u as=822.59p ps=1773u w=40u ng=4 l=0.13u pre_layout=0
X46 net_23_56 net_26_45_65 VSS rsil l=10u w=2u mm_ok=1
X74 Y YC cap_cmim l=80u w=40u
.ends lna_core
