* -----------------------------------------------------------------------------
* lost_fringe.spice  Merged netlist with one device's fringe dropped
* -----------------------------------------------------------------------------
.subckt lost d1 d2 g s b p gp
* X5 is written as the merge wrote it before the fringe was kept
X0 d1 g s b sg13_lv_nmos ad=0.5p pd=5u as=1.1p ps=11u w=4u ng=4 l=0.13u pre_layout=0
CX0_fringe_drain g d1 6e-16
CX0_fringe_source g s 6e-16
X5 d2 g s b sg13_lv_nmos ad=1p pd=10u as=2.2p ps=22u w=8u ng=4 l=0.13u pre_layout=0
X6 d2 g s b sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X7 p gp d1 p sg13_lv_pmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u ng=2 l=0.13u pre_layout=0
CX7_fringe_drain gp p 1e-16
CX7_fringe_source gp d1 1e-16
* wiring of the right size beside X5 is no fringe
Cw0 g d2 1.2e-15
Cw1 g s 1.2e-15
.ends lost
