* ----------------------------------------------------------------------------
* lna_lg.spice    gate peaking inductor, lumped, Q = 8 at 1 GHz
* ----------------------------------------------------------------------------
.subckt lna_lg A B lg=3.0n

* series loss for Q = 8 at 1 GHz
LG A M {lg}
RS M B {2*3.14159265*1e9*lg/8}

.ends lna_lg
