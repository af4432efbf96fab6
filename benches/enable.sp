lna enable bench
* ----------------------------------------------------------------------------
* enable.sp    off current after EN falls, and settling after EN rises
* ----------------------------------------------------------------------------
* Run 1 starts from the working point with EN = 1 and ENB = 0, lets EN fall
* and ENB rise at 1 us with 100 ps edges, and reads the supply current 15 us
* later, when the bias filters are empty and Cout has nearly stopped
* charging through the follower. Run 2 starts from the off state with the
* supply up, raises EN and lowers ENB at 100 ns, and writes V(NS), the top of
* the reference resistor, which is the reference current times the
* resistor; post.settle judges it against its working value from an
* operating point with EN = 1.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice
.include ../spice/lna_step.spice

VDD vdd 0 {vdd}

* trim pins from one code, 0 to 3, TRIM1 its high bit
.param code=1 bit1={floor(code/2)} bit0={code-2*floor(code/2)}
VTRIM1 trim1 0 {vdd*bit1}
VTRIM0 trim0 0 {vdd*bit0}

* power-down pins: EN from en0 to 1 - en0 at tedge, ENB its complement,
* 100 ps edges
.param en0=1 tedge=1u
VEN en 0 dc {vdd*en0} pwl(0 {vdd*en0} {tedge} {vdd*en0} {tedge+100p} {vdd*(1-en0)})
VENB enb 0 dc {vdd*(1-en0)} pwl(0 {vdd*(1-en0)} {tedge} {vdd*(1-en0)} {tedge+100p} {vdd*en0})

* gain-step pins from one code, 0 to 3, STEP its high bit and STEPB its low:
* 1 is full gain, 2 the step, 0 and 3 tie both pins to one level
.param atten=1 stp={floor(atten/2)} stpb={atten-2*floor(atten/2)}
VSTEP stp 0 {vdd*stp}
VSTEPB stpb 0 {vdd*stpb}

* 50 ohm ports
R1 p1 0 50
R2 p2 0 50
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

* KLU in place of the default solver, whose factorizations the drawn
* bias's coupled resistor strings made about eight times dearer, and which
* lost the EN edge at ff, 85 C (timestep too small at D2)
.option klu

.control
save v(xlna.xbias.ns) i(vdd)
set wr_singlescale
set wr_vecnames

* working value of V(NS) with EN = 1
op
let ns_work = v(xlna.xbias.ns)
echo $&ns_work > enable_work.txt

* run 1: EN falls at 1 us, supply current 15 us later
tran 10n 16u 0 10n
meas tran idd_off find i(vdd) at=16u
let off_current_ua = -idd_off * 1e6
print off_current_ua

* run 2: from the off state, EN rises at 100 ns
alterparam en0=0
alterparam tedge=100n
reset
tran 5n 10.1u 0 5n
let vns = v(xlna.xbias.ns)
wrdata enable.txt vns
.endc
.end
