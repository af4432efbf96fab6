* The cells of bench sp
* lna_core, extracted by the project
* lna_core
.subckt lna_core G OUT VDD VSS
.ends lna_core
