* The cells of bench sp
* lna_core, extracted by the project
* lna_core
.subckt lna_core G OUT VDD VSS
.ends lna_core
* lna_bias, extracted by the project
* lna_bias
.subckt lna_bias VDD VSS VBP VBN VCAS VBS TRIM1 TRIM0 EN ENB
.ends lna_bias
* lna_step, extracted by the project
* lna_step
.subckt lna_step OUT RFOUT VSS STEP STEPB
.ends lna_step
