lna step bench
* ----------------------------------------------------------------------------
* step.sp    two-port S-parameters of both gain-step states, 10 MHz to 10 GHz
* ----------------------------------------------------------------------------
* The sp bench's ports and sweep, run with the gain-step pins at code 1
* (full gain) and then at code 2 (the step); post.step takes the step as
* the difference of the two S21.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice
.include ../spice/lna_step.spice
.include ../spice/lna_bias.spice

* supply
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

* ports: 2 V EMF behind 50 ohm, so the incident wave is 1 V
V1 e1 0 dc 0 ac {drive1}
R1 e1 p1 50
V2 e2 0 dc 0 ac {drive2}
R2 e2 p2 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

.param drive1=2 drive2=0
.control
save v(p1) v(p2)
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 10g
wrdata full_port1.txt v(p1) v(p2)
alterparam drive1=0
alterparam drive2=2
reset
ac dec 40 10meg 10g
wrdata full_port2.txt v(p1) v(p2)
alterparam atten=2
alterparam drive1=2
alterparam drive2=0
reset
ac dec 40 10meg 10g
wrdata step_port1.txt v(p1) v(p2)
alterparam drive1=0
alterparam drive2=2
reset
ac dec 40 10meg 10g
wrdata step_port2.txt v(p1) v(p2)
.endc
.end
