* ----------------------------------------------------------------------------
* lna_sense.spice    sensing cascode
* ----------------------------------------------------------------------------
.subckt lna_sense G Z VSS VBS VCAS

* input coupling and gate bias
* about 9.6 pF, ten times M3's input capacitance, so M3 sees 0.92 of v(G)
XCS G GS cap_cmim w=80u l=80u
* about 4.9 kOhm, far above the source impedance at 300 MHz
XRB GS VBS VSS rsil w=1u l=700u

* sensing device
* 3.3 mA at the reference density, gm/Id near 14.5, gm3 about 47 mS
XM3 SC GS VSS VSS sg13_lv_nmos w=435u l=0.13u ng=58

* cascode
* smaller than M3 to keep the capacitance at Z low, same finger count
XM4 Z VCAS SC VSS sg13_lv_nmos w=273u l=0.13u ng=58

* wire loads, removed once extracted
* GS: 40 um from Cs to M3's gate strap
* SC: 30 um between the M3 and M4 rows
CWGS GS VSS 20f
CWSC SC VSS 20f

.ends lna_sense
