* ----------------------------------------------------------------------------
* lna_bias.spice    constant-gm bias with start-up and replicas
* ----------------------------------------------------------------------------
.subckt lna_bias VDD VSS VBP VBN VCAS VBS TRIM1 TRIM0 EN ENB
* EN = 1 with ENB = 0 runs the LNA; EN = 0 with ENB = 1 drives every bias
* line to its off level. Both pins come from outside, as the trim pins do.

* beta multiplier, K = 8
* NMOS at the core's L so that gm R tracks in M1 and M3
XMP1 BP BP VDD VDD sg13_lv_pmos w=11u l=0.20u ng=1
XMP2 NR BP VDD VDD sg13_lv_pmos w=11u l=0.20u ng=1
XMN1 D1 NR VSS VSS sg13_lv_nmos w=15u l=0.13u ng=2
XMN2 D2 NR NS VSS sg13_lv_nmos w=120u l=0.13u ng=16

* NMOS cascodes
* MN2's Vds followed the supply, and at L = 0.13 um its DIBL moved the
* 70 mV across RB by a quarter between 1.08 and 1.32 V. MC1 and MC2 hold
* MN1 and MN2 near 0.1 V of Vds at every supply.
XMC1 NR VC D1 VSS sg13_lv_nmos w=15u l=0.13u ng=2
XMC2 BP VC D2 VSS sg13_lv_nmos w=120u l=0.13u ng=16
XMP6 VC BP VDD VDD sg13_lv_pmos w=2.75u l=0.20u ng=1
XMVC VC VC VSS VSS sg13_lv_nmos w=1u l=1u ng=1
* A trickle of about 1 uA keeps VC near the cascodes' threshold while the
* reference is off. Without it a state with NR high, VC near 0.39 V and the
* start-up let go held the reference below 1 uA at ss_cold in some samples.
* Its gate is ENB, so the trickle stops in the off mode.
XMP8 VC ENB VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1

* reference resistor and trim
* XRB with three pieces of its width in series. TRIM0 shorts XRT2 and XRT3,
* TRIM1 shorts XRT1 and XRT2, so each code has a length of its own. The
* reference goes about as R^-1.2 here, not R^-2, so the lengths were fitted
* in simulation at tt with the switches' on-resistance included.
* Code 00 sits 7% below the default and codes 10 and 11 only 1% and 2.3%
* above it, because the top code is held by the supply power at tt and by
* the drop across RL at the hot, low-supply crossings.
XRB  NS T1 VSS rsil w=2u l=241.2u
XRT1 T1 T2 VSS rsil w=2u l=5.7u
XRT2 T2 T3 VSS rsil w=2u l=10.9u
XRT3 T3 VSS VSS rsil w=2u l=3.57u

* trim switches
* 200 um each, about 2.9 ohm on at tt and 3.9 ohm at ss_hot against the
* 930 ohm reference, so their corner spread moves the reference by 0.1%
XMT1 T1 TRIM1 T3 VSS sg13_lv_nmos w=200u l=0.13u ng=20
XMT0 T2 TRIM0 VSS VSS sg13_lv_nmos w=200u l=0.13u ng=20

* start-up
* MS2 is a weak pull-up that MS3 and MS4 override once both NR and VC are
* up. NR alone can rise with the cascodes still off, which was a second
* stable state with no current. MS2's gate is ENB, so the off mode cuts the
* pull-up, and MES clamps SU low, so that MS1 never pulls BP against MEP.
XMS2 SU ENB VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1
XMS3 SU NR SM VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMS4 SM VC VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMS1 BP SU VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* cascode gate
* M4 replica at its core density over about 6.6 kOhm, sets M3's Vds near 0.3 V
* Sized for M4 at 273 um in 3.5 um fingers. M4 is now 160 um in 10 um
* fingers, whose lower threshold leaves M3's Vds about 15 mV under the
* replica's aim. Raising VCAS back would push M1C further into triode at the
* fast, hot crossings, so the replica stays.
XMP3 BC BP VDD VDD sg13_lv_pmos w=5.5u l=0.20u ng=1
XM4C BC BC NC VSS sg13_lv_nmos w=4.7u l=0.13u ng=1
XRCAS NC VSS VSS rsil w=1u l=950u

* sensing-device gate, low-voltage cascode replica
* M3 at 1/19 of its core width and M4 at 1/19 of its earlier 273 um, three
* core fingers each, so VBS holds M3's density near its real Vds; 1/58 left
* S21 at 10.85 dB in one mismatch sample of a slow crossing
XMP4 BS BP VDD VDD sg13_lv_pmos w=16.5u l=0.20u ng=3
XM4R BS BC NB VSS sg13_lv_nmos w=14.1u l=0.13u ng=3
XM3R NB BS VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3

* sink gate
* M7 at 1/52 of its width
XMP5 BN BP VDD VDD sg13_lv_pmos w=11u l=0.20u ng=1
XM7R BN BN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1

* output filters
* About 2 kOhm into 8 to 17 pF, in MIM units of 75 um (the kit's largest).
* RF on M2's gate would otherwise reach VBP through Cgd and move I1.
XRFP BP VBP VSS rsil w=1u l=280u
XCFP1 VBP VDD cap_cmim w=75u l=75u
XCFP2 VBP VDD cap_cmim w=75u l=75u
XRFN BN VBN VSS rsil w=1u l=280u
XCFN VBN VSS cap_cmim w=75u l=75u
XRFC BC VCAS VSS rsil w=1u l=280u
XCFC VCAS VSS cap_cmim w=75u l=75u
XRFS BS VBS VSS rsil w=1u l=280u
XCFS VBS VSS cap_cmim w=75u l=75u

* power-down clamps
* Each holds a node that has no current source left in the off mode, so
* 1 um at the core's length will do: 0.7 kOhm (NMOS) and 1.9 kOhm (PMOS)
* on at tt, which empty the 8 to 17 pF filters in tens of ns, and 30 to
* 50 pA off at tt (2 to 4 nA at ff, 85 C) beside a reference of 119 uA.
* MEP holds BP at VDD, so MP1 to MP6 are off and VBP follows BP through
* RFP, which turns M2 and M5 off.
XMEP BP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* MER and MEC hold the reference's gates low (MN1, MN2, MC1, MC2 off).
XMER NR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMEC VC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* MES holds the start-up low (MS1 off).
XMES SU ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* MEN, MEB and MEA hold the core's NMOS bias lines low, on the core's side
* of the filters (M7, M3, M4 and M1C off).
XMEN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMEB VBS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMEA VCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_bias
