lna p1db bench
* ----------------------------------------------------------------------------
* p1db.sp    1 GHz tone stepped to 1 dB past compression
* ----------------------------------------------------------------------------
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

* Each step lasts 40 ns, so the Cs and Cf bias networks (about 50 ns) and the
* bias filters mostly follow the rectified shift before the last 10 ns are
* measured. Steps fall on zero crossings of the tone, so the EMF stays continuous.
* The first step at -30 dBm gives the small-signal gain, and the sweep then
* jumps to -22 dBm, 3.6 dB below the lowest P1dB, and goes on in 1 dB steps
* to -6 dBm, 5 dB past compression at ff_cold. The jump saves 7 steps of a
* run that dominates the sign-off's time. A 20 ps step gave the P1dB of a
* 10 ps step within 0.01 dB at tt.
.param step=40n p0=-30 p1=-22
.func emfpk(p) {sqrt(8*50*1e-3*pwr(10,p/10))}
BEMF emf 0 v = {emfpk(0)} * pwr(10, (time < step ? p0 : p1 + floor(time/step) - 1)/20) * sin(2*3.14159265*1e9*time)
RS emf p1 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* KLU in place of the default solver, whose factorizations the drawn
* bias's coupled resistor strings made about eight times dearer
.option klu

.control
save v(emf) v(p2)
tran 20p 720n 0 20p
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(emf) v(p2)
.endc
.end
