* dpa_bias: cell mirror reference and CB base divider

* refc is a port so that benches reach the reference's collector by one name in the schematic
* and the extraction
.subckt dpa_bias vcc mref bce bcb refc gnd

* mirror reference, copied 32:1 into the cells and 4:1 into the replica
* The base sees eight cell feeds in series, so its feed drop equals that of a cell's
* eight bases and the ratio does not move with beta.
xref refc refb gnd dpa_ce
* Cascode from bcb, so the reference sits near the cells' Vce (0.9 against 1.2 V) and not
* at mref (2 V), where avalanche and self-heating took 12 % off the cells. Wide, so its Vgs
* of about 1.2 V leaves it 0.7 V of Vds at every corner.
xmc mref bcb refc gnd sg13_hv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u
xrf1 bce rf1 gnd rppd w=1u l=4u
xrf2 rf1 rf2 gnd rppd w=1u l=4u
xrf3 rf2 rf3 gnd rppd w=1u l=4u
xrf4 rf3 rf4 gnd rppd w=1u l=4u
xrf5 rf4 rf5 gnd rppd w=1u l=4u
xrf6 rf5 rf6 gnd rppd w=1u l=4u
xrf7 rf6 rf7 gnd rppd w=1u l=4u
xrf8 rf7 refb gnd rppd w=1u l=4u

* beta helper
* The 74 bases on the mirror node took 5 % of the DAC current at tt, 2.5 % at -40 C and
* 6.6 % at 85 C, so the cell current fell 4 % from cold to hot at a fixed code. A MOS
* follower draws no gate current, so the reference now gets all of the DAC's. Wide, to
* keep its Vgs (about 1.1 V with body effect) and so the DAC's headroom small.
xmh vcc mref bce gnd sg13_hv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u
* The cells' feeds hang about 1.2 pF on bce, which the follower's 1/gm turns into the loop's
* second pole. A bleed of about 0.24 mA raises its gm, and a larger cap on mref lowers the
* loop's unity gain, which together cut the overshoot to a current step at fast from 25 to
* 4 %. No cap on bce, for the same reason.
xrbl bce gnd gnd rppd w=2u l=29u
xcmref mref gnd cap_cmim w=52u l=52u

* CB base divider, about 1 mA
* Two diodes in the lower leg: bcb = 2 Vbe (1 - k) + k VCC with k near 0.54, so the CB
* emitters sit near 0.54 VCC - 0.08 Vbe and hardly move with temperature.
xrtop vcc bcb gnd rppd w=2u l=3.6u
xrbot bcb dtop gnd rppd w=2u l=4.3u
xd1 dtop dtop dmid gnd npn13G2 Nx=1
xd2 dmid dmid gnd gnd npn13G2 Nx=1
xcbcb bcb gnd cap_cmim w=40u l=40u
.ends dpa_bias
