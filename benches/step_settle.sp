lna step_settle bench
* ----------------------------------------------------------------------------
* step_settle.sp    tone gain after the gain-step pins swap
* ----------------------------------------------------------------------------
* One way per run, each from the operating point: way 0 starts in full gain
* and goes to the step, way 1 the other way. STEP and STEPB swap at tswap
* with 100 ps edges; a -30 dBm tone at 1 GHz runs throughout, and
* post.gain_settle reads its gain cycle by cycle. The switches' gates settle
* through about 15 ns, so 0.5 us holds the settling and a steady end.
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

* gain-step pins: code 1 (STEP = 0, STEPB = 1) before tswap and code 2
* after it for way 0, the reverse for way 1
.param way=0 tswap=50n s0={way} s1={1-way}
VSTEP stp 0 dc {vdd*s0} pwl(0 {vdd*s0} {tswap} {vdd*s0} {tswap+100p} {vdd*s1})
VSTEPB stpb 0 dc {vdd*s1} pwl(0 {vdd*s1} {tswap} {vdd*s1} {tswap+100p} {vdd*s0})

* -30 dBm of available power, 20 mV peak of EMF
.param emfpk={sqrt(8*50*1e-3*pwr(10,-30/10))}
VEMF emf 0 dc 0 sin(0 {emfpk} 1g)
RS emf p1 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* KLU, as in the p1db bench
.option klu

.control
save v(emf) v(p2)
tran 20p 500n 0 20p
set wr_singlescale
set wr_vecnames
wrdata step_settle.txt v(emf) v(p2)
.endc
.end
