lna power bench
* ----------------------------------------------------------------------------
* power.sp    supply power and current from a zero start, no signal
* ----------------------------------------------------------------------------
* The supply ramps from zero over {ramp} with every node at zero (uic), and
* the pins tied to VDD follow it. Power and current are averaged over the
* 1 us that ends {tread} after the ramp: 4 to 5 us by default, since the
* bias settles within 0.7 us. The power-down rows read it 14 to 15 us after
* the ramp, when Cout has nearly stopped charging through the follower:
* with EN = 0 and ENB = 1 (pins code 1) the LNA must stay off through the
* ramp, and codes 0 and 3 tie EN and ENB together, which is not a mode of
* the IP but must draw a bounded current.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice
.include ../spice/lna_step.spice

.param ramp=100n tread=4.9u
.csparam stop={ramp+tread}
.csparam from={ramp+tread-1u}

VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* trim pins from one code, 0 to 3, TRIM1 its high bit
.param code=1 bit1={floor(code/2)} bit0={code-2*floor(code/2)}
VTRIM1 trim1 0 dc {vdd*bit1} pwl(0 0 {ramp} {vdd*bit1})
VTRIM0 trim0 0 dc {vdd*bit0} pwl(0 0 {ramp} {vdd*bit0})

* power-down pins from one code, 0 to 3, EN its high bit and ENB its low:
* 2 runs the LNA, 1 turns it off, 0 and 3 tie both pins to one level
.param pins=2 en={floor(pins/2)} enb={pins-2*floor(pins/2)}
VEN en 0 dc {vdd*en} pwl(0 0 {ramp} {vdd*en})
VENB enb 0 dc {vdd*enb} pwl(0 0 {ramp} {vdd*enb})

* gain-step pins from one code, 0 to 3, STEP its high bit and STEPB its low:
* 1 is full gain, 2 the step, 0 and 3 tie both pins to one level; a pin
* tied high rises with the supply
.param atten=1 stp={floor(atten/2)} stpb={atten-2*floor(atten/2)}
VSTEP stp 0 dc {vdd*stp} pwl(0 0 {ramp} {vdd*stp})
VSTEPB stpb 0 dc {vdd*stpb} pwl(0 0 {ramp} {vdd*stpb})

RS p1 0 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* KLU in place of the default solver, whose factorizations the drawn
* bias's coupled resistor strings made about eight times dearer
.option klu

.control
save v(vdd) i(vdd)
tran 5n $&stop 0 5n uic
let psup = -v(vdd) * i(vdd)
meas tran pavg avg psup from=$&from to=$&stop
meas tran iavg avg i(vdd) from=$&from to=$&stop
let pdc_mw = pavg * 1e3
let idd_ua = -iavg * 1e6
let idd_ma = -iavg * 1e3
print pdc_mw idd_ua idd_ma
.endc
.end
