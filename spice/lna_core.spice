* ----------------------------------------------------------------------------
* lna_core.spice    noise-canceling core, the drawn cell
* ----------------------------------------------------------------------------
.include lna_match.spice
.include lna_sense.spice
.include lna_comb.spice

.subckt lna_core G OUT VDD VSS VBP VBN VCAS VBS Y Z SC GS YC FG Y1 GP

* Junction areas are left at zero, so the kit's MOS subcircuits compute as,
* ad, ps and pd from w and ng with shared diffusions.

XMATCH G Y Y1 VDD VSS VBP VCAS lna_match
XSENSE G Z SC GS VSS VBS VCAS lna_sense
XCOMB G Y Z YC FG OUT VDD VSS VBP VBN GP lna_comb

.ends lna_core
