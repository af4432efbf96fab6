* -----------------------------------------------------------------------------
* four_fingers.spice  One nmos in four fingers, two of them reversed
* -----------------------------------------------------------------------------
.subckt four d g s b in out
* X1 and X3 name drain and source the other way round
X0 d g s b sg13_lv_nmos ad=0.11p pd=1.1u as=0.21p ps=2.1u w=1u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.32p pd=3.2u as=0.12p ps=1.2u w=1u l=0.13u
+ pre_layout=0
R0 in out 1e3
X2 d g s b sg13_lv_nmos ad=0.13p pd=1.3u as=0.23p ps=2.3u w=1u l=0.13u pre_layout=0
XR1 in out b rsil l=2u w=0.5u
X3 s g d b sg13_lv_nmos ad=0.34p pd=3.4u as=0.14p ps=1.4u w=1u l=0.13u pre_layout=0
Cw0 d g 1.5e-16
Cw1 in b 2.1e-17
XC1 out in cap_cmim l=5u w=5u
.ends four
