lna function bench
* ----------------------------------------------------------------------------
* function.sp    whole LNA from zero: supply ramp, bias start, 1 GHz tone
* ----------------------------------------------------------------------------
* Every node and the supply start at zero (uic). The supply ramps in 100 ns;
* the bias settles within 0.7 us at every corner (startup bench) and its
* filters (about 40 ns) follow, so the -30 dBm tone starts at 1.5 us and the
* gain is read over 2.0 to 2.2 us.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice
.include ../spice/lna_step.spice

* -30 dBm available from 50 ohm: EMF peak sqrt(8 Rs P)
.param pin=-30 emfpk={sqrt(8*50*1e-3*pwr(10,pin/10))}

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

* gain-step pins from one code, 0 to 3, STEP its high bit and STEPB its low:
* 1 is full gain, 2 the step, 0 and 3 tie both pins to one level; a pin
* tied high rises with the supply
.param atten=1 stp={floor(atten/2)} stpb={atten-2*floor(atten/2)}
VSTEP stp 0 dc {vdd*stp} pwl(0 0 100n {vdd*stp})
VSTEPB stpb 0 dc {vdd*stpb} pwl(0 0 100n {vdd*stpb})

VEMF emf 0 dc 0 sin(0 {emfpk} 1g 1.5u)
RS emf p1 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* KLU in place of the default solver, whose factorizations the drawn
* bias's coupled resistor strings made about eight times dearer
.option klu

.control
save v(emf) v(p2)
tran 20p 2.2u 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata function.txt v(emf) v(p2)
.endc
.end
