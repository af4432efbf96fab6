lna tied bench
* ----------------------------------------------------------------------------
* tied.sp    supply current from a zero start with the power-down pins tied
* ----------------------------------------------------------------------------
* The supply ramps from zero with every node at zero (uic), the pins tied to
* VDD follow it, and the supply current is averaged over the last 1 us of
* the 15 us after the ramp. With EN = 0 and ENB = 1 (code 1) the LNA must
* stay off through the ramp. Codes 0 and 3 tie EN and ENB together, which
* is not a mode of the IP but must draw a bounded current.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice

.param ramp=100n
.csparam stop={ramp+15u}
.csparam from={ramp+14u}

VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* trim pins from one code, 0 to 3, TRIM1 its high bit
.param code=1 bit1={floor(code/2)} bit0={code-2*floor(code/2)}
VTRIM1 trim1 0 dc {vdd*bit1} pwl(0 0 {ramp} {vdd*bit1})
VTRIM0 trim0 0 dc {vdd*bit0} pwl(0 0 {ramp} {vdd*bit0})

* power-down pins from one code, 0 to 3, EN its high bit and ENB its low:
* 2 runs the LNA, 1 turns it off, 0 and 3 tie both pins to one level
.param pins=1 en={floor(pins/2)} enb={pins-2*floor(pins/2)}
VEN en 0 dc {vdd*en} pwl(0 0 {ramp} {vdd*en})
VENB enb 0 dc {vdd*enb} pwl(0 0 {ramp} {vdd*enb})

RS p1 0 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb lna

.control
save i(vdd)
tran 10n $&stop 0 10n uic
meas tran iavg avg i(vdd) from=$&from to=$&stop
let idd_ua = -iavg * 1e6
let idd_ma = -iavg * 1e3
print idd_ua idd_ma
.endc
.end
