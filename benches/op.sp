lna operating point
* ----------------------------------------------------------------------------
* op.sp    bias point, saturation margins and stage gains
* ----------------------------------------------------------------------------
* Margins are Vds less the model's saturation voltage (vdss), in volts, with
* the signs of the PMOS devices taken off. The stage gains are read at 1 GHz
* with the 50 ohm source and load in place, the follower's at the load.
* Device names hold on the schematic only, since extraction renumbers them.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice

VDD vdd 0 {vdd}
VIN emf 0 dc 0 ac 1
RS emf p1 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 lna

.control
op

* matching stage
let id1_ma     = @n.xlna.xcore.xmatch.xm1.nsg13_lv_nmos[ids] * 1e3
let gm1_ms     = @n.xlna.xcore.xmatch.xm1.nsg13_lv_nmos[gm] * 1e3
let m2_margin  = abs(@n.xlna.xcore.xmatch.xm2.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xmatch.xm2.nsg13_lv_pmos[vdss])
let y_v        = v(xlna.y)

* sensing cascode
let id3_ma     = @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[ids] * 1e3
let gm3_ms     = @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[gm] * 1e3
let gm3_id     = gm3_ms / id3_ma
let m3_margin  = @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[vdss]
let m4_margin  = @n.xlna.xcore.xsense.xm4.nsg13_lv_nmos[vds] - @n.xlna.xcore.xsense.xm4.nsg13_lv_nmos[vdss]

* combiner and follower
let id5_ma     = abs(@n.xlna.xcore.xcomb.xm5.nsg13_lv_pmos[ids]) * 1e3
let m5_margin  = abs(@n.xlna.xcore.xcomb.xm5.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xcomb.xm5.nsg13_lv_pmos[vdss])
let id6_ma     = @n.xlna.xcore.xcomb.xm6.nsg13_lv_nmos[ids] * 1e3
let m7_margin  = @n.xlna.xcore.xcomb.xm7.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcomb.xm7.nsg13_lv_nmos[vdss]
let z_v        = v(xlna.z)
let rl_drop_v  = v(vdd) - v(xlna.z)
let out_v      = v(xlna.out)

print id1_ma gm1_ms m2_margin y_v
print id3_ma gm3_ms gm3_id m3_margin m4_margin
print id5_ma m5_margin id6_ma m7_margin z_v rl_drop_v out_v

* stage gains at 1 GHz
ac lin 1 1g 1g
let a1            = mag(v(xlna.y) / v(xlna.g))
let follower_gain = mag(v(p2) / v(xlna.fg))
print a1 follower_gain
.endc
.end
