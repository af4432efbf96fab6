lna startup bench
* ----------------------------------------------------------------------------
* startup.sp    bias start-up from a zero state on a supply ramp
* ----------------------------------------------------------------------------
.include ../spice/lna.spice
.include ../spice/lna_lg.spice
.include ../spice/lna_step.spice
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice

.param ramp=1u
.csparam stop={ramp+15u}

* supply ramp from zero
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

* 50 ohm ports
R1 p1 0 50
R2 p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* Bench-only leakage. It holds the reference in its zero state, which ngspice
* otherwise leaves on its own, so only a working start-up can turn it on.
* An element on a missing inner net makes a new node without an error, so
* the post script fails the run unless lna_bias has BP, NR, SU and NS.
RLKP vdd xlna.xbias.bp 1meg
RLKN xlna.xbias.nr 0 1meg

* working point for the judge
.nodeset v(xlna.xbias.bp)=0.55 v(xlna.xbias.nr)=0.5

* KLU in place of the default solver, whose factorizations the drawn
* bias's coupled resistor strings made about eight times dearer
.option klu

.control
save v(xlna.xbias.ns) v(xlna.xbias.su) v(xlna.vbp) v(xlna.vbn) v(xlna.vcas) v(xlna.vbs)

* working values with the supply at its end value
* V(NS) is the reference current times the reference resistor.
op
let vns_work = v(xlna.xbias.ns)
let vbp_work = v(xlna.vbp)
let vbn_work = v(xlna.vbn)
let vcas_work = v(xlna.vcas)
let vbs_work = v(xlna.vbs)
echo $&vns_work > vns_work.txt
echo $&vbp_work > vbp_work.txt
echo $&vbn_work > vbn_work.txt
echo $&vcas_work > vcas_work.txt
echo $&vbs_work > vbs_work.txt

* ramp from zero
tran 10n $&stop uic
let vns = v(xlna.xbias.ns)
let vbp = v(xlna.vbp)
let vbn = v(xlna.vbn)
let vcas = v(xlna.vcas)
let vbs = v(xlna.vbs)
let su = v(xlna.xbias.su)
let su_end_mv = su[length(su) - 1] * 1e3
print su_end_mv
set wr_singlescale
set wr_vecnames
wrdata startup.txt vns vbp vbn vcas vbs su
.endc
.end
