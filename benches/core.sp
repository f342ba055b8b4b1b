core: cell current against eight times the replica current, mirror fed as at code 16

* supply through 0.5 ohm
vvcc vcc_source 0 {vdd}
rvcc vcc_source vcc 0.5

* mirror reference from the DAC at code 16: 86 + 16 units of IREF/64, mirrored 8:77
imref vcc mref dc {77 / 8 * (86 + 16) * 50u / 64}

* collector line at DC: choke and Lc1..Lc4 as their series metal resistance (0.4 ohm/nH)
vcells vcc choke 0
rchoke choke nout 4
rlc4 out4 nout 0.36
rlc3 out3 out4 0.48
rlc2 out2 out3 0.72
rlc1 out1 out2 1.4

* La, 0.6 nH
rla1 ce1 em1 0.24
rla2 ce2 em2 0.24
rla3 ce3 em3 0.24
rla4 ce4 em4 0.24

* inputs see the base line through Cb only, so they are open at DC
cin1 in1 0 326f
cin2 in2 0 326f
cin3 in3 0 326f
cin4 in4 0 326f

* replica sense resistor, 120 ohm from VCC as in the comparator
rsense vcc sense 120
vreplica sense rep 0

xdut in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4 out1 out2 out3 out4 rep mref vcc 0 dpa_core

.nodeset v(mref)=2.0

.control
op
let cells_ma = 1000 * i(vcells)
let replica_ma = 1000 * i(vreplica)
let cell_to_replica = i(vcells) / (8 * i(vreplica))
print cells_ma replica_ma cell_to_replica
.endc

.end
