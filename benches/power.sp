lna power bench
* ----------------------------------------------------------------------------
* power.sp    supply power at steady state, no signal
* ----------------------------------------------------------------------------
* The supply ramps from zero in 100 ns with every node at zero (uic); the
* bias settles within 0.7 us, so the power is averaged over 4 to 5 us.
.include ../spice/lna.spice
.include ../spice/lna_lg.spice

VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
RS p1 0 50
RLOAD p2 0 50
XLNA p1 p2 vdd 0 lna

.control
save v(vdd) i(vdd)
tran 5n 5u 0 5n uic
let psup = -v(vdd) * i(vdd)
meas tran pavg avg psup from=4u to=5u
let pdc_mw = pavg * 1e3
print pdc_mw
.endc
.end
