lna noise bench
* ----------------------------------------------------------------------------
* noise.sp    noise figure, M1 share and cancellation at 1 GHz
* ----------------------------------------------------------------------------
.include ../spice/lna.spice
.include ../spice/lna_lg.spice

VDD vdd 0 {vdd}

* trim pins from one code, 0 to 3, TRIM1 its high bit
.param code=1 bit1={floor(code/2)} bit0={code-2*floor(code/2)}
VTRIM1 trim1 0 {vdd*bit1}
VTRIM0 trim0 0 {vdd*bit0}

* source and load, load noise excluded
VS e1 0 dc 0 ac 1
RS e1 p1 50
RLOAD p2 0 50 noisy=0
XLNA p1 p2 vdd 0 trim1 trim0 lna

* AC short at the sensing drain, open in the first run
CCUT xlna.sc 0 {ccut}
.param ccut=1e-21

.control
listing expand > listing.txt
noise v(p2) VS lin 1 1g 1g 1
print all > noise.txt
alterparam ccut=1e-9
reset
noise v(p2) VS lin 1 1g 1g 1
print all > noise_open.txt
.endc
.end
