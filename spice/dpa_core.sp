* dpa_core: the drawn core of four gain cells, replica and bias
.include dpa_cascode.sp
.include dpa_replica.sp
.include dpa_bias.sp

.subckt dpa_core in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4 out1 out2 out3 out4 rep mref vcc gnd
* gain cells
xcell1 in1 ce1 em1 out1 bce bcb gnd dpa_cascode
xcell2 in2 ce2 em2 out2 bce bcb gnd dpa_cascode
xcell3 in3 ce3 em3 out3 bce bcb gnd dpa_cascode
xcell4 in4 ce4 em4 out4 bce bcb gnd dpa_cascode

* replica and bias
xreplica rep bce bcb gnd dpa_replica
xbias vcc mref bce bcb refc gnd dpa_bias

* dummies at the ends of the device rows, all terminals grounded
* The layout draws one at each end of every row and one above the mirror reference in the CB
* row; LVS drops the extra five as shorted.
xdummy1 gnd gnd gnd gnd npn13G2 Nx=1
xdummy2 gnd gnd gnd gnd npn13G2 Nx=1

.ends dpa_core
