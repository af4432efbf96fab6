lna startup_leak bench
* ----------------------------------------------------------------------------
* startup_leak.sp    start-up device current on the schematic bias
* ----------------------------------------------------------------------------
* The currents are read through device probes, which only the schematic
* has, so this bench runs in lna_schematic.toml alone.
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
RLKP vdd xlna.xbias.bp 1meg
RLKN xlna.xbias.nr 0 1meg

* working point for the judge
.nodeset v(xlna.xbias.bp)=0.55 v(xlna.xbias.nr)=0.5

.control
* MN1 is two instances, one a finger
save @n.xlna.xbias.xmn1a.nsg13_lv_nmos[ids] @n.xlna.xbias.xmn1b.nsg13_lv_nmos[ids] @n.xlna.xbias.xms1.nsg13_lv_nmos[ids]

* working value with the supply at its end value
op
let iref_work = @n.xlna.xbias.xmn1a.nsg13_lv_nmos[ids] + @n.xlna.xbias.xmn1b.nsg13_lv_nmos[ids]
echo $&iref_work > iref_work.txt

* ramp from zero
tran 10n $&stop uic
let iref = @n.xlna.xbias.xmn1a.nsg13_lv_nmos[ids] + @n.xlna.xbias.xmn1b.nsg13_lv_nmos[ids]
let istart = @n.xlna.xbias.xms1.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.txt iref istart
.endc
.end
