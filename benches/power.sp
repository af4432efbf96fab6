lna power bench
* ----------------------------------------------------------------------------
* power.sp    supply power at steady state, no signal
* ----------------------------------------------------------------------------
* The supply ramps from zero in 100 ns with every node at zero (uic); the
* bias settles within 0.7 us, so the power is averaged over 4 to 5 us.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice

VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* trim pins from one code, 0 to 3, TRIM1 its high bit
.param code=1 bit1={floor(code/2)} bit0={code-2*floor(code/2)}
VTRIM1 trim1 0 dc {vdd*bit1} pwl(0 0 100n {vdd*bit1})
VTRIM0 trim0 0 dc {vdd*bit0} pwl(0 0 100n {vdd*bit0})

* power-down pins from one code, 0 to 3, EN its high bit and ENB its low:
* 2 runs the LNA, 1 turns it off, 0 and 3 tie both pins to one level
.param pins=2 en={floor(pins/2)} enb={pins-2*floor(pins/2)}
VEN en 0 dc {vdd*en} pwl(0 0 100n {vdd*en})
VENB enb 0 dc {vdd*enb} pwl(0 0 100n {vdd*enb})

RS p1 0 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb lna

.control
save v(vdd) i(vdd)
tran 5n 5u 0 5n uic
let psup = -v(vdd) * i(vdd)
meas tran pavg avg psup from=4u to=5u
let pdc_mw = pavg * 1e3
print pdc_mw
.endc
.end
