* ----------------------------------------------------------------------------
* lna_match.spice    shunt-feedback matching stage
* ----------------------------------------------------------------------------
.subckt lna_match G Y Y1 VDD VSS VBP VCAS

* matching device and its cascode
* 5 mA in 5 um fingers; half the earlier width keeps G's capacitance low
XM1 Y1 G VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40
* The cascode shares VCAS with M4 and lifts M1's output resistance (A1 near
* 7.7 at tt) and removes Cgd's Miller share at G. At 300 um it leaves M1
* 40 to 95 mV above saturation, and a wider one loads Y and raises S11 at ss_hot.
XM1C Y VCAS Y1 VSS sg13_lv_nmos w=300u l=0.13u ng=40

* current-source load
* L = 0.2 um for output resistance; width keeps its Vdsat near 0.2 V at ss_cold
XM2 Y VBP VDD VDD sg13_lv_pmos w=506u l=0.20u ng=46

* feedback resistor
* ten matched units of 2 um by 10 um (about 40 ohm each), 396 ohm
XRF1 Y RF1 VSS rsil w=2u l=10u
XRF2 RF1 RF2 VSS rsil w=2u l=10u
XRF3 RF2 RF3 VSS rsil w=2u l=10u
XRF4 RF3 RF4 VSS rsil w=2u l=10u
XRF5 RF4 RF5 VSS rsil w=2u l=10u
XRF6 RF5 RF6 VSS rsil w=2u l=10u
XRF7 RF6 RF7 VSS rsil w=2u l=10u
XRF8 RF7 RF8 VSS rsil w=2u l=10u
XRF9 RF8 RF9 VSS rsil w=2u l=10u
XRF10 RF9 G VSS rsil w=2u l=10u

.ends lna_match
