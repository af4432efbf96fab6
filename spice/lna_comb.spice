* ----------------------------------------------------------------------------
* lna_comb.spice    current combiner and output follower
* ----------------------------------------------------------------------------
.subckt lna_comb Y Z OUT VDD VSS VBP VBN

* feed-forward branch from Y
XCC Y YC cap_cmim w=80u l=80u
XRC YC Z VSS rsil w=2u l=70u

* load at Z
XRL VDD Z VSS rsil w=2u l=55u
XM5 Z VBP VDD VDD sg13_lv_pmos w=110u l=0.20u ng=10

* follower, gate biased at the supply
XCF Z FG cap_cmim w=60u l=60u
XRG VDD FG VSS rsil w=1u l=1400u
XM6 VDD FG OUT VSS sg13_lv_nmos w=400u l=0.13u ng=40
XM7 OUT VBN VSS VSS sg13_lv_nmos w=270u l=0.13u ng=54

.ends lna_comb
