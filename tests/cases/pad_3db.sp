3 dB T pad between 50 ohm ports, for the S-parameter reader
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 8.55
r2 mid out 8.55
r3 mid 0 141.9
.control
sp lin 200 0.1g 50g
wrdata pad_3db.sdata S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
