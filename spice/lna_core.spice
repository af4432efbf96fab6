* ----------------------------------------------------------------------------
* lna_core.spice    noise-canceling core, the drawn cell
* ----------------------------------------------------------------------------
.include lna_match.spice
.include lna_sense.spice
.include lna_comb.spice

.subckt lna_core G OUT VDD VSS VBP VBN VCAS VBS

XMATCH G Y VDD VSS VBP lna_match
XSENSE G Z VSS VBS VCAS lna_sense
XCOMB Y Z OUT VDD VSS VBP VBN lna_comb

.ends lna_core
