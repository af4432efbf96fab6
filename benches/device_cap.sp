lna device_cap bench
* ----------------------------------------------------------------------------
* device_cap.sp    merged M1 against its fingers, Cgg and Cgd
* ----------------------------------------------------------------------------
* M1 (200 um in 40 fingers of 5 um) as Magic's one-finger devices, as the
* merge writes it, and as the kit's schematic device, each at M1's operating
* point. Cgg is read from the gate current with ac on the gate and Cgd from
* the gate current with ac on the drain, both at 1 GHz. Values are in fF and
* the gaps are those of the merged device against the fingers.
.include ../benches/device_cap_fingers.spice
.include ../build/device_cap/m1_merged.spice

.param gate_ac=1 drain_ac=0

* one-finger devices
VGF gf 0 dc 0.55 ac {gate_ac}
VDF df 0 dc 0.6 ac {drain_ac}
XF gf df 0 m1_fingers

* merged
VGM gm 0 dc 0.55 ac {gate_ac}
VDM dm 0 dc 0.6 ac {drain_ac}
XM gm dm 0 m1_merged

* kit schematic device
VGK gk 0 dc 0.55 ac {gate_ac}
VDK dk 0 dc 0.6 ac {drain_ac}
XK dk gk 0 0 sg13_lv_nmos w=200u ng=40 l=0.13u

.control
save i(vgf) i(vgm) i(vgk)
let omega = 2 * pi * 1e9
ac lin 1 1g 1g
let cgg_fingers_ff = -1e15 * imag(i(vgf)) / omega
let cgg_merged_ff = -1e15 * imag(i(vgm)) / omega
let cgg_kit_ff = -1e15 * imag(i(vgk)) / omega

alterparam gate_ac=0
alterparam drain_ac=1
reset
ac lin 1 1g 1g
let cgd_fingers_ff = 1e15 * imag(i(vgf)) / ac1.omega
let cgd_merged_ff = 1e15 * imag(i(vgm)) / ac1.omega
let cgd_kit_ff = 1e15 * imag(i(vgk)) / ac1.omega

let cgg_fingers_ff = ac1.cgg_fingers_ff
let cgg_merged_ff = ac1.cgg_merged_ff
let cgg_kit_ff = ac1.cgg_kit_ff
let cgg_gap_pct = 100 * abs(cgg_merged_ff - cgg_fingers_ff) / cgg_fingers_ff
let cgd_gap_pct = 100 * abs(cgd_merged_ff - cgd_fingers_ff) / cgd_fingers_ff
print cgg_fingers_ff cgg_merged_ff cgg_kit_ff cgd_fingers_ff cgd_merged_ff cgd_kit_ff
print cgg_gap_pct cgd_gap_pct
.endc
.end
