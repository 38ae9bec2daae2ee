* an extraction with a value that is no number
.subckt block0 bl0 blb0 vss
Cw0 bl0 vss 4e-15
Cw1 blb0 vss 4.2e-1x5
.ends block0
