* dpa_bias: cell mirror reference and CB base divider

.subckt dpa_bias vcc mref bcb gnd

* mirror reference, copied 32:1 into the cells and 4:1 into the replica
* The base sees eight cell feeds in series, so its feed drop equals that of a cell's
* eight bases and the ratio does not move with beta.
xref mref refb gnd dpa_ce
xrf1 mref rf1 gnd rppd w=1u l=4u
xrf2 rf1 rf2 gnd rppd w=1u l=4u
xrf3 rf2 rf3 gnd rppd w=1u l=4u
xrf4 rf3 rf4 gnd rppd w=1u l=4u
xrf5 rf4 rf5 gnd rppd w=1u l=4u
xrf6 rf5 rf6 gnd rppd w=1u l=4u
xrf7 rf6 rf7 gnd rppd w=1u l=4u
xrf8 rf7 refb gnd rppd w=1u l=4u
xcmref mref gnd cap_cmim w=40u l=40u

* CB base divider, about 1 mA
* Two diodes in the lower leg: bcb = 2 Vbe (1 - k) + k VCC with k near 0.54, so the CB
* emitters sit near 0.54 VCC - 0.08 Vbe and hardly move with temperature.
xrtop vcc bcb gnd rppd w=2u l=3.6u
xrbot bcb dtop gnd rppd w=2u l=4.3u
xd1 dtop dtop dmid gnd npn13G2 Nx=1
xd2 dmid dmid gnd gnd npn13G2 Nx=1
xcbcb bcb gnd cap_cmim w=40u l=40u
.ends dpa_bias
