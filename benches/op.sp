lna operating point
* ----------------------------------------------------------------------------
* op.sp    bias point, saturation margins and gm R products
* ----------------------------------------------------------------------------
* Margins are Vds less the model's saturation voltage (vdss), in volts, with
* the signs of the PMOS devices taken off. Device names hold on the schematic
* only, so this bench runs with the core's schematic. The reference is read
* from the nets NS and T1 across RB, so the bias can be drawn or schematic.
* A bench-only rsil unit, equal to those of Rf, Rc and RL, reads the unit's
* resistance at the corner for the gm R products.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice
.include ../spice/lna_step.spice

VDD vdd 0 {vdd}

* trim pins from one code, 0 to 3, TRIM1 its high bit
.param code=1 bit1={floor(code/2)} bit0={code-2*floor(code/2)}
VTRIM1 trim1 0 {vdd*bit1}
VTRIM0 trim0 0 {vdd*bit0}

* power-down pins from one code, 0 to 3, EN its high bit and ENB its low:
* 2 runs the LNA, 1 turns it off, 0 and 3 tie both pins to one level
.param pins=2 en={floor(pins/2)} enb={pins-2*floor(pins/2)}
VEN en 0 {vdd*en}
VENB enb 0 {vdd*enb}

* gain-step pins from one code, 0 to 3, STEP its high bit and STEPB its low:
* 1 is full gain, 2 the step, 0 and 3 tie both pins to one level
.param atten=1 stp={floor(atten/2)} stpb={atten-2*floor(atten/2)}
VSTEP stp 0 {vdd*stp}
VSTEPB stpb 0 {vdd*stpb}

VIN emf 0 dc 0 ac 1
RS emf p1 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* unit resistor probe
XRU ru 0 0 rsil w=2u l=10u
IRU 0 ru dc 1m

* reference unit probe
* RB is 20 units of this size in series and carries the whole reference at
* every code, so the drop from NS to T1 over 20 such units is the reference.
* The probe carries about the reference, with its body on VSS as RB's is.
XRR rr 0 0 rsil w=2u l=10.87u
IRR 0 rr dc 100u

.control
op

* matching stage
let id1_ma     = @n.xlna.xcore.xmatch.xm1.nsg13_lv_nmos[ids] * 1e3
let gm1_ms     = @n.xlna.xcore.xmatch.xm1.nsg13_lv_nmos[gm] * 1e3
let m1_margin  = @n.xlna.xcore.xmatch.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xmatch.xm1.nsg13_lv_nmos[vdss]
let m1c_margin = @n.xlna.xcore.xmatch.xm1c.nsg13_lv_nmos[vds] - @n.xlna.xcore.xmatch.xm1c.nsg13_lv_nmos[vdss]
let m2_margin  = abs(@n.xlna.xcore.xmatch.xm2.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xmatch.xm2.nsg13_lv_pmos[vdss])
let y_v        = v(xlna.y)

* sensing cascode and bleed
let id3_ma     = @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[ids] * 1e3
let gm3_ms     = @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[gm] * 1e3
let gm3_id     = gm3_ms / id3_ma
let m3_margin  = @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xsense.xm3.nsg13_lv_nmos[vdss]
let m4_margin  = @n.xlna.xcore.xsense.xm4.nsg13_lv_nmos[vds] - @n.xlna.xcore.xsense.xm4.nsg13_lv_nmos[vdss]
let id5_ma     = abs(@n.xlna.xcore.xcomb.xm5.nsg13_lv_pmos[ids]) * 1e3
let gm5_ms     = @n.xlna.xcore.xcomb.xm5.nsg13_lv_pmos[gm] * 1e3
let m5_margin  = abs(@n.xlna.xcore.xcomb.xm5.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xcomb.xm5.nsg13_lv_pmos[vdss])

* combiner and follower
let id6_ma     = @n.xlna.xcore.xcomb.xm6.nsg13_lv_nmos[ids] * 1e3
let m7_margin  = @n.xlna.xcore.xcomb.xm7.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcomb.xm7.nsg13_lv_nmos[vdss]
let z_v        = v(xlna.z)
let rl_drop_v  = v(vdd) - v(xlna.z)
let out_v      = v(xlna.out)

* bias reference
let vns_mv       = v(xlna.xbias.ns) * 1e3
let iref_ua      = (v(xlna.xbias.ns) - v(xlna.xbias.t1)) / (20 * v(rr) / 100u) * 1e6

* gm R products, Rf 10 units, RL 6, Rc 3
let unit_ohm     = v(ru) / 1m
let gm1_rf       = gm1_ms * 1e-3 * 10 * unit_ohm
let gm3_rl       = gm3_ms * 1e-3 * 6 * unit_ohm
let cancel_ratio = (gm3_ms + gm5_ms) * 1e-3 * 3 * unit_ohm / (1 + 10 * unit_ohm / 50)

print id1_ma gm1_ms m1_margin m1c_margin m2_margin y_v
print id3_ma gm3_ms gm3_id m3_margin m4_margin id5_ma gm5_ms m5_margin
print id6_ma m7_margin z_v rl_drop_v out_v
print vns_mv iref_ua unit_ohm gm1_rf gm3_rl cancel_ratio

* stage gains at 1 GHz
ac lin 1 1g 1g
let a1            = mag(v(xlna.y) / v(xlna.g))
let z_over_g      = mag(v(xlna.z) / v(xlna.g))
let follower_gain = mag(v(p2) / v(xlna.fg))
let follower_out_gain = mag(v(xlna.out) / v(xlna.fg))
print a1 z_over_g follower_gain follower_out_gain
.endc
.end
