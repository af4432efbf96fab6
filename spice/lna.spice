* ----------------------------------------------------------------------------
* lna.spice    wideband noise-canceling LNA, top level
* ----------------------------------------------------------------------------
.subckt lna RFIN RFOUT VDD VSS

* input coupling and gate peaking
* about 34 pF, 16 ohm at 300 MHz
XCIN RFIN X cap_cmim w=150u l=150u
XLG X G lna_lg lg=1.7n

XCORE G OUT VDD VSS VBP VBN VCAS VBS Y Z SC GS YC FG Y1 lna_core
XBIAS VDD VSS VBP VBN VCAS VBS lna_bias

* output coupling
XCOUT OUT RFOUT cap_cmim w=115u l=115u

.ends lna
