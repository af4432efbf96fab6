* ----------------------------------------------------------------------------
* lna_sense.spice    sensing cascode
* ----------------------------------------------------------------------------
.subckt lna_sense G Z VSS VBS VCAS

* input coupling and gate bias
XCS G GS cap_cmim w=40u l=40u
XRB GS VBS VSS rsil w=1u l=700u

* sensing device
XM3 SC GS VSS VSS sg13_lv_nmos w=435u l=0.13u ng=58

* cascode
XM4 Z VCAS SC VSS sg13_lv_nmos w=273u l=0.13u ng=58

.ends lna_sense
