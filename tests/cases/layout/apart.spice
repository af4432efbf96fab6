* -----------------------------------------------------------------------------
* apart.spice  Devices that differ from X0 in one respect each
* -----------------------------------------------------------------------------
.subckt apart d s b g1 g2
X0 d g1 s b sg13_lv_nmos w=1u l=0.13u
X1 d g2 s b sg13_lv_nmos w=1u l=0.13u
X2 d g1 s b sg13_lv_nmos w=1u l=0.26u
X3 d g1 s b sg13_lv_pmos w=1u l=0.13u
X4 d g1 s s sg13_lv_nmos w=1u l=0.13u
X5 g2 g1 s b sg13_lv_nmos w=1u l=0.13u
X6 d g1 s b sg13_lv_nmos w=2u l=0.13u
* same finger width as X0, written in other units
X7 s g1 d b sg13_lv_nmos w=2u l=130n ng=2
.ends apart
