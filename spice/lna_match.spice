* ----------------------------------------------------------------------------
* lna_match.spice    shunt-feedback matching stage
* ----------------------------------------------------------------------------
.subckt lna_match G Y VDD VSS VBP

* matching device
XM1 Y G VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40

* current-source load
XM2 Y VBP VDD VDD sg13_lv_pmos w=506u l=0.20u ng=46

* feedback resistor
XRF Y G VSS rsil w=2u l=140u

.ends lna_match
