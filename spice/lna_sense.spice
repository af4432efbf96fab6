* ----------------------------------------------------------------------------
* lna_sense.spice    sensing cascode
* ----------------------------------------------------------------------------
.subckt lna_sense G Z SC GS VSS VBS VCAS

* input coupling and gate bias
* two 40 um by 80 um units, about 9.6 pF, so M3 sees about 0.9 of v(G); one
* 80 um square is above the kit's largest MIM
XCS1 G GS cap_cmim w=40u l=80u
XCS2 G GS cap_cmim w=40u l=80u
* ten bias units of 0.5 um by 25 um, about 3.7 kOhm, far above the source
* impedance at 300 MHz
XRB1 GS RB1 VSS rsil w=0.5u l=25u
XRB2 RB1 RB2 VSS rsil w=0.5u l=25u
XRB3 RB2 RB3 VSS rsil w=0.5u l=25u
XRB4 RB3 RB4 VSS rsil w=0.5u l=25u
XRB5 RB4 RB5 VSS rsil w=0.5u l=25u
XRB6 RB5 RB6 VSS rsil w=0.5u l=25u
XRB7 RB6 RB7 VSS rsil w=0.5u l=25u
XRB8 RB7 RB8 VSS rsil w=0.5u l=25u
XRB9 RB8 RB9 VSS rsil w=0.5u l=25u
XRB10 RB9 VBS VSS rsil w=0.5u l=25u

* sensing device
* 3.4 mA in 10 um fingers, gm/Id near 15.6 at tt and 14.7 at ff_cold
XM3 SC GS VSS VSS sg13_lv_nmos w=580u l=0.13u ng=58

* cascode
* Fingers of 10 um, the widest the models cover, have a threshold about 25 mV
* below that of 3.5 um fingers, so 160 um holds SC where 203 um in 3.5 um
* fingers would, with about 30 fF less junction, overlap and fringe on Z.
XM4 Z VCAS SC VSS sg13_lv_nmos w=160u l=0.13u ng=16

.ends lna_sense
