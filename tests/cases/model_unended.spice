* an extraction cut off before its .ends
.subckt block0 bl0 blb0 vss
Cw0 bl0 vss 4e-15
