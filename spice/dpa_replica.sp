* dpa_replica: four copies of the cell's CE unit and CB device, 0.75 mA each

.subckt dpa_replica col bce bcb gnd
xce1 mid bb gnd dpa_ce
xce2 mid bb gnd dpa_ce
xce3 mid bb gnd dpa_ce
xce4 mid bb gnd dpa_ce

xcb1 col cbb mid gnd npn13G2 Nx=1
xcb2 col cbb mid gnd npn13G2 Nx=1
xcb3 col cbb mid gnd npn13G2 Nx=1
xcb4 col cbb mid gnd npn13G2 Nx=1

* base feeds at half the cell's width, so half the base current drops the same voltage
xrfce bb bce gnd rppd w=0.5u l=4u
xrfcb cbb bcb gnd rppd w=0.5u l=11u
.ends dpa_replica
