* MOS subcircuits in the kit's form, shortened
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 rfmode=0

.include sg13g2_moslv_parm.lib

.if (as <= 1e-50)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w l=l nf='ng' mult='m'
      + delvto=0
      + factuo=1
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w l=l as='as' ad='ad' nf='ng' mult='m'
      + delvto=0
      + factuo=1
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 rfmode=0

.include sg13g2_moslv_parm.lib

Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
  + w=w l=l nf='ng' mult='m'
  + delvto=0
  + factuo=1
.ends
