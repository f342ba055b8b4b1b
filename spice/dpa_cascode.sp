* dpa_cascode: power-matched cascode gain cell

* one CE unit of 0.75 mA, shared by the cells, the replica and the mirror reference
* Two separate devices at 0.375 mA each, because the kit spreads every instance's area by
* 10 % whatever its size: the replica then has eight draws against the cells' 64. Each
* extra instance adds about 4 fF to the cell input, so the degeneration is cut to about
* 110 mV to hold S21 at the slow corner.
.subckt dpa_ce c b gnd
xq1 c b e1 gnd npn13G2 Nx=1
xq2 c b e2 gnd npn13G2 Nx=1
* about 290 ohm each, wide for matching
xre1 e1 gnd gnd rppd w=4u l=4.2u
xre2 e2 gnd gnd rppd w=4u l=4.2u
.ends dpa_ce

.subckt dpa_cascode in ce em out bce bcb gnd
* CE devices
* 25 ohm base stopper cancels the negative input conductance that the
* CE Miller path shows above 12 GHz, which pulled mu under 1 near 16 GHz
xrcs in bb gnd rppd w=8u l=0.5u
xce1 ce bb gnd dpa_ce
xce2 ce bb gnd dpa_ce
xce3 ce bb gnd dpa_ce
xce4 ce bb gnd dpa_ce
xce5 ce bb gnd dpa_ce
xce6 ce bb gnd dpa_ce
xce7 ce bb gnd dpa_ce
xce8 ce bb gnd dpa_ce

* CB devices
xcb1 out cbb em gnd npn13G2 Nx=1
xcb2 out cbb em gnd npn13G2 Nx=1
xcb3 out cbb em gnd npn13G2 Nx=1
xcb4 out cbb em gnd npn13G2 Nx=1
xcb5 out cbb em gnd npn13G2 Nx=1
xcb6 out cbb em gnd npn13G2 Nx=1
xcb7 out cbb em gnd npn13G2 Nx=1
xcb8 out cbb em gnd npn13G2 Nx=1

* Ca and its series resistance
* 31 fF splits the 6 GHz swing evenly between CE and CB; 10 fF left the CE
* with 70 % of it. A longer stopper lowers mu, so it stays at 164 ohm.
xrbs cbb ca gnd rppd w=2u l=1u
xca ca gnd cap_cmim w=4.5u l=4.5u

* base feeds
* 1.1 kohm from the mirror node
xrfce bb bce gnd rppd w=1u l=4u
* 2.9 kohm, above the reactance of Ca at 3 GHz (1.7 kohm) while its beta-dependent
* drop stays near 50 mV at the slow corner
xrfcb cbb bcb gnd rppd w=1u l=11u
.ends dpa_cascode
