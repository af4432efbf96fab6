* ----------------------------------------------------------------------------
* lna_bias.spice    constant-gm bias with start-up and replicas
* ----------------------------------------------------------------------------
.subckt lna_bias VDD VSS VBP VBN VCAS VBS TRIM1 TRIM0 EN ENB
* EN = 1 with ENB = 0 runs the LNA; EN = 0 with ENB = 1 drives every bias
* line to its off level. Both pins come from outside, as the trim pins do.

* beta multiplier, K = 8
* NMOS at the core's L so that gm R tracks in M1 and M3
* The kit draws w and l once per instance and no area scales that draw,
* so one 16-finger MN2 moved the length of all its fingers as one. MN1 is
* two instances of one finger and MN2 four of four fingers, and make
* extracted parts the drawn fingers on NR the same way.
XMP1 BP BP VDD VDD sg13_lv_pmos w=11u l=0.20u ng=1
XMP2 NR BP VDD VDD sg13_lv_pmos w=11u l=0.20u ng=1
XMN1A D1 NR VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=1
XMN1B D1 NR VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=1
XMN2A D2 NR NS VSS sg13_lv_nmos w=30u l=0.13u ng=4
XMN2B D2 NR NS VSS sg13_lv_nmos w=30u l=0.13u ng=4
XMN2C D2 NR NS VSS sg13_lv_nmos w=30u l=0.13u ng=4
XMN2D D2 NR NS VSS sg13_lv_nmos w=30u l=0.13u ng=4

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
* One rsil unit, 2 um by 10.87 um and drawn in one orientation, makes every
* piece: RB is 20 units in series, RT1 and RT2 two in parallel each, RT3
* three in parallel. TRIM0 shorts RT2 and RT3, TRIM1 shorts RT1 and RT2, so
* each code has a resistance of its own. Each unit carries its two contact
* ends (about a tenth of its resistance), so the netlist lists every unit as
* it is drawn. The unit's length was fitted in simulation at tt (op bench)
* to the 119.1 uA of the earlier single resistor at code 01, with the
* switches' on-resistance included; the reference goes about as R^-1.2.
* Code 00 sits 4.4% below the default, so that the band keeps 10 dB at
* ss_hot, where its edge moves about 0.06 dB per percent of bias current.
* Codes 10 and 11 sit 1.0% and 2.2% above it, because the top code is held
* by the supply power at tt and by the drop across RL at the hot,
* low-supply crossings.
XRB1 NS RB1 VSS rsil w=2u l=10.87u
XRB2 RB1 RB2 VSS rsil w=2u l=10.87u
XRB3 RB2 RB3 VSS rsil w=2u l=10.87u
XRB4 RB3 RB4 VSS rsil w=2u l=10.87u
XRB5 RB4 RB5 VSS rsil w=2u l=10.87u
XRB6 RB5 RB6 VSS rsil w=2u l=10.87u
XRB7 RB6 RB7 VSS rsil w=2u l=10.87u
XRB8 RB7 RB8 VSS rsil w=2u l=10.87u
XRB9 RB8 RB9 VSS rsil w=2u l=10.87u
XRB10 RB9 RB10 VSS rsil w=2u l=10.87u
XRB11 RB10 RB11 VSS rsil w=2u l=10.87u
XRB12 RB11 RB12 VSS rsil w=2u l=10.87u
XRB13 RB12 RB13 VSS rsil w=2u l=10.87u
XRB14 RB13 RB14 VSS rsil w=2u l=10.87u
XRB15 RB14 RB15 VSS rsil w=2u l=10.87u
XRB16 RB15 RB16 VSS rsil w=2u l=10.87u
XRB17 RB16 RB17 VSS rsil w=2u l=10.87u
XRB18 RB17 RB18 VSS rsil w=2u l=10.87u
XRB19 RB18 RB19 VSS rsil w=2u l=10.87u
XRB20 RB19 T1 VSS rsil w=2u l=10.87u
XRT1A T1 T2 VSS rsil w=2u l=10.87u
XRT1B T1 T2 VSS rsil w=2u l=10.87u
XRT2A T2 T3 VSS rsil w=2u l=10.87u
XRT2B T2 T3 VSS rsil w=2u l=10.87u
XRT3A T3 VSS VSS rsil w=2u l=10.87u
XRT3B T3 VSS VSS rsil w=2u l=10.87u
XRT3C T3 VSS VSS rsil w=2u l=10.87u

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
* M4 replica at its core density over about 6.5 kOhm, sets M3's Vds near 0.3 V
* Sized for M4 at 273 um in 3.5 um fingers. M4 is now 160 um in 10 um
* fingers, whose lower threshold leaves M3's Vds about 15 mV under the
* replica's aim. Raising VCAS back would push M1C further into triode at the
* fast, hot crossings, so the replica stays.
XMP3 BC BP VDD VDD sg13_lv_pmos w=5.5u l=0.20u ng=1
XM4C BC BC NC VSS sg13_lv_nmos w=4.7u l=0.13u ng=1
* RCAS: 36 units of 1 um by 25 um in series, 6.50 kOhm with their contact
* ends, the earlier 950 um resistor within 0.4%
XRCAS1 NC RCAS1 VSS rsil w=1u l=25u
XRCAS2 RCAS1 RCAS2 VSS rsil w=1u l=25u
XRCAS3 RCAS2 RCAS3 VSS rsil w=1u l=25u
XRCAS4 RCAS3 RCAS4 VSS rsil w=1u l=25u
XRCAS5 RCAS4 RCAS5 VSS rsil w=1u l=25u
XRCAS6 RCAS5 RCAS6 VSS rsil w=1u l=25u
XRCAS7 RCAS6 RCAS7 VSS rsil w=1u l=25u
XRCAS8 RCAS7 RCAS8 VSS rsil w=1u l=25u
XRCAS9 RCAS8 RCAS9 VSS rsil w=1u l=25u
XRCAS10 RCAS9 RCAS10 VSS rsil w=1u l=25u
XRCAS11 RCAS10 RCAS11 VSS rsil w=1u l=25u
XRCAS12 RCAS11 RCAS12 VSS rsil w=1u l=25u
XRCAS13 RCAS12 RCAS13 VSS rsil w=1u l=25u
XRCAS14 RCAS13 RCAS14 VSS rsil w=1u l=25u
XRCAS15 RCAS14 RCAS15 VSS rsil w=1u l=25u
XRCAS16 RCAS15 RCAS16 VSS rsil w=1u l=25u
XRCAS17 RCAS16 RCAS17 VSS rsil w=1u l=25u
XRCAS18 RCAS17 RCAS18 VSS rsil w=1u l=25u
XRCAS19 RCAS18 RCAS19 VSS rsil w=1u l=25u
XRCAS20 RCAS19 RCAS20 VSS rsil w=1u l=25u
XRCAS21 RCAS20 RCAS21 VSS rsil w=1u l=25u
XRCAS22 RCAS21 RCAS22 VSS rsil w=1u l=25u
XRCAS23 RCAS22 RCAS23 VSS rsil w=1u l=25u
XRCAS24 RCAS23 RCAS24 VSS rsil w=1u l=25u
XRCAS25 RCAS24 RCAS25 VSS rsil w=1u l=25u
XRCAS26 RCAS25 RCAS26 VSS rsil w=1u l=25u
XRCAS27 RCAS26 RCAS27 VSS rsil w=1u l=25u
XRCAS28 RCAS27 RCAS28 VSS rsil w=1u l=25u
XRCAS29 RCAS28 RCAS29 VSS rsil w=1u l=25u
XRCAS30 RCAS29 RCAS30 VSS rsil w=1u l=25u
XRCAS31 RCAS30 RCAS31 VSS rsil w=1u l=25u
XRCAS32 RCAS31 RCAS32 VSS rsil w=1u l=25u
XRCAS33 RCAS32 RCAS33 VSS rsil w=1u l=25u
XRCAS34 RCAS33 RCAS34 VSS rsil w=1u l=25u
XRCAS35 RCAS34 RCAS35 VSS rsil w=1u l=25u
XRCAS36 RCAS35 VSS VSS rsil w=1u l=25u

* sensing-device gate, low-voltage cascode replica
* M3 at 1/19 of its core width and M4 at 1/19 of its earlier 273 um, three
* core fingers each, so VBS holds M3's density near its real Vds; 1/58 left
* S21 at 10.85 dB in one mismatch sample of a slow crossing. M3R is one
* instance a finger, as MN1 is, and make extracted parts it the same way.
XMP4 BS BP VDD VDD sg13_lv_pmos w=16.5u l=0.20u ng=3
XM4R BS BC NB VSS sg13_lv_nmos w=14.1u l=0.13u ng=3
XM3RA NB BS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XM3RB NB BS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XM3RC NB BS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1

* sink gate
* M7 at 1/52 of its width
XMP5 BN BP VDD VDD sg13_lv_pmos w=11u l=0.20u ng=1
XM7R BN BN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1

* output filters
* About 2 kOhm into 8 to 17 pF: each resistor 11 units of 1 um by 25 um in
* series, each capacitor a MIM unit of 75 um (the kit's largest).
* RF on M2's gate would otherwise reach VBP through Cgd and move I1.
XRFP1 BP RFP1 VSS rsil w=1u l=25u
XRFP2 RFP1 RFP2 VSS rsil w=1u l=25u
XRFP3 RFP2 RFP3 VSS rsil w=1u l=25u
XRFP4 RFP3 RFP4 VSS rsil w=1u l=25u
XRFP5 RFP4 RFP5 VSS rsil w=1u l=25u
XRFP6 RFP5 RFP6 VSS rsil w=1u l=25u
XRFP7 RFP6 RFP7 VSS rsil w=1u l=25u
XRFP8 RFP7 RFP8 VSS rsil w=1u l=25u
XRFP9 RFP8 RFP9 VSS rsil w=1u l=25u
XRFP10 RFP9 RFP10 VSS rsil w=1u l=25u
XRFP11 RFP10 VBP VSS rsil w=1u l=25u
XCFP1 VBP VDD cap_cmim w=75u l=75u
XCFP2 VBP VDD cap_cmim w=75u l=75u
XRFN1 BN RFN1 VSS rsil w=1u l=25u
XRFN2 RFN1 RFN2 VSS rsil w=1u l=25u
XRFN3 RFN2 RFN3 VSS rsil w=1u l=25u
XRFN4 RFN3 RFN4 VSS rsil w=1u l=25u
XRFN5 RFN4 RFN5 VSS rsil w=1u l=25u
XRFN6 RFN5 RFN6 VSS rsil w=1u l=25u
XRFN7 RFN6 RFN7 VSS rsil w=1u l=25u
XRFN8 RFN7 RFN8 VSS rsil w=1u l=25u
XRFN9 RFN8 RFN9 VSS rsil w=1u l=25u
XRFN10 RFN9 RFN10 VSS rsil w=1u l=25u
XRFN11 RFN10 VBN VSS rsil w=1u l=25u
XCFN VBN VSS cap_cmim w=75u l=75u
XRFC1 BC RFC1 VSS rsil w=1u l=25u
XRFC2 RFC1 RFC2 VSS rsil w=1u l=25u
XRFC3 RFC2 RFC3 VSS rsil w=1u l=25u
XRFC4 RFC3 RFC4 VSS rsil w=1u l=25u
XRFC5 RFC4 RFC5 VSS rsil w=1u l=25u
XRFC6 RFC5 RFC6 VSS rsil w=1u l=25u
XRFC7 RFC6 RFC7 VSS rsil w=1u l=25u
XRFC8 RFC7 RFC8 VSS rsil w=1u l=25u
XRFC9 RFC8 RFC9 VSS rsil w=1u l=25u
XRFC10 RFC9 RFC10 VSS rsil w=1u l=25u
XRFC11 RFC10 VCAS VSS rsil w=1u l=25u
XCFC VCAS VSS cap_cmim w=75u l=75u
XRFS1 BS RFS1 VSS rsil w=1u l=25u
XRFS2 RFS1 RFS2 VSS rsil w=1u l=25u
XRFS3 RFS2 RFS3 VSS rsil w=1u l=25u
XRFS4 RFS3 RFS4 VSS rsil w=1u l=25u
XRFS5 RFS4 RFS5 VSS rsil w=1u l=25u
XRFS6 RFS5 RFS6 VSS rsil w=1u l=25u
XRFS7 RFS6 RFS7 VSS rsil w=1u l=25u
XRFS8 RFS7 RFS8 VSS rsil w=1u l=25u
XRFS9 RFS8 RFS9 VSS rsil w=1u l=25u
XRFS10 RFS9 RFS10 VSS rsil w=1u l=25u
XRFS11 RFS10 VBS VSS rsil w=1u l=25u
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
