rsil thermal noise check
* ----------------------------------------------------------------------------
* rsil_noise.sp    does the kit's rsil make thermal noise in .noise?
* ----------------------------------------------------------------------------
* The noise bench's figure and M1's share rest on every resistor of the LNA
* making its 4kTR noise. One rsil of the size of M3's gate-bias resistor is
* the only noisy part here: a noiseless transconductor drives its node, a
* 10 uA dc current reads its resistance, and a B source reads the
* temperature. noise_ratio is the output noise power over 4kTR and must be
* 1 within 5%. It is read at 1 MHz, far below the pole of the resistor's
* own capacitance.

* gate-bias resistor of M3, about 4.9 kOhm
XR out 0 0 rsil w=1u l=700u
I1 0 out dc 10u
GIN 0 out in 0 1m
VIN in 0 dc 0 ac 1
BTK tk 0 v=temper+273.15

.control
op
let r_ohm = v(out) / 10u
let t_k = v(tk)
noise v(out) VIN lin 1 1meg 1meg
setplot noise1
let noise_ratio = onoise_spectrum^2 / (4 * 1.380649e-23 * op1.t_k * op1.r_ohm)
print op1.r_ohm op1.t_k noise_ratio
.endc
.end
