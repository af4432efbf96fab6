lna noise bench
* ----------------------------------------------------------------------------
* noise.sp    noise figure and its sweep, M1 share and cancellation
* ----------------------------------------------------------------------------
.include ../spice/lna.spice
.include ../spice/lna_lg.spice
.include ../spice/lna_step.spice
.include ../spice/lna_bias.spice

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

* source and load, load noise excluded
VS e1 0 dc 0 ac 1
RS e1 p1 50
RLOAD p2 0 50 noisy=0
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* AC shorts at both sensing gates, after Cs and Cp, open in the first run.
* The gates are shorted rather than SC to keep M4 a cascode and every load
* at Z in place, with M3 and M5 sensing nothing.
CCUTS xlna.gs 0 {ccut}
CCUTP xlna.gp 0 {ccut}
.param ccut=1e-21

.control
listing expand > listing.txt
noise v(p2) VS lin 1 1g 1g 1
print all > noise.txt
alterparam ccut=1e-6
reset
noise v(p2) VS lin 1 1g 1g 1
print all > noise_cut.txt

* NF against frequency, sensing gates open as in the first run. The last
* argument keeps each source's density at every point, and noise leaves the
* integrated plot current, so the density plot is selected before writing.
alterparam ccut=1e-21
reset
noise v(p2) VS dec 20 100meg 5g 1
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt onoise_spectrum onoise_rs
.endc
.end
