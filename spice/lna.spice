* ----------------------------------------------------------------------------
* lna.spice    wideband noise-canceling LNA, top level
* ----------------------------------------------------------------------------
.subckt lna RFIN RFOUT VDD VSS TRIM1 TRIM0 EN ENB STEP STEPB

* input coupling and gate peaking
* four 75 um units (the kit's largest MIM), about 34 pF, 16 ohm at 300 MHz
XCIN1 RFIN X cap_cmim w=75u l=75u
XCIN2 RFIN X cap_cmim w=75u l=75u
XCIN3 RFIN X cap_cmim w=75u l=75u
XCIN4 RFIN X cap_cmim w=75u l=75u
XLG X G lna_lg lg=3.0n

XCORE G OUT VDD VSS VBP VBN VCAS VBS Y Z SC GS YC FG Y1 GP lna_core
XBIAS VDD VSS VBP VBN VCAS VBS TRIM1 TRIM0 EN ENB lna_bias

* isolated p-well of M6, with the drawn box's size
* Magic writes almost no well junction, so it is simulated here from the
* kit's model: the p-well on OUT, the n-well ring on VDD, the substrate VSS.
XISO OUT VDD VSS isolbox l=22.7u w=16u

* output coupling and the gain step: Cout, the 12 dB pi and the second
* capacitor, drawn as one block
XSTEP OUT RFOUT VSS STEP STEPB lna_step

.ends lna
