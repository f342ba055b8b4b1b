* dpa_lines: base line, tapered collector line, peaking inductors, choke and output coupling
.include dpa_ind.sp

.subckt dpa_lines rfin rfout vcc in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4
+ out1 out2 out3 out4 gnd

* base line, 50 ohm, 17.7 ps a section
xlb0 rfin nb1 dpa_ind l=0.4425n
xlb1 nb1 nb2 dpa_ind l=0.885n
xlb2 nb2 nb3 dpa_ind l=0.885n
xlb3 nb3 nb4 dpa_ind l=0.885n
xlb4 nb4 nbt dpa_ind l=0.4425n
* termination, 50 ohm; it also holds RFIN at 0 V
xrt nbt gnd gnd rppd w=10u l=1.65u

* section capacitance
* 260 fF shunt plus 326 fF Cb in series with the cell's 125 fF gives 351 fF. The cell's
* input is its sixteen CE devices with Miller plus 32 fF of extracted base wiring. Cb
* grows with it so that the cell still sees 0.72 of the line voltage, which held 0.9 dB
* of S21 at the slow corner on the extracted core.
xcs1 nb1 gnd cap_cmim w=13.07u l=13.07u
xcs2 nb2 gnd cap_cmim w=13.07u l=13.07u
xcs3 nb3 gnd cap_cmim w=13.07u l=13.07u
xcs4 nb4 gnd cap_cmim w=13.07u l=13.07u

* coupling to the cells
xcb1 nb1 in1 cap_cmim w=14.64u l=14.64u
xcb2 nb2 in2 cap_cmim w=14.64u l=14.64u
xcb3 nb3 in3 cap_cmim w=14.64u l=14.64u
xcb4 nb4 in4 cap_cmim w=14.64u l=14.64u

* peaking
* 0.6 nH: 1 nH peaks the cells near 16 GHz and takes mu under 1
xla1 ce1 em1 dpa_ind l=0.6n
xla2 ce2 em2 dpa_ind l=0.6n
xla3 ce3 em3 dpa_ind l=0.6n
xla4 ce4 em4 dpa_ind l=0.6n

* collector line, 200/k ohm segments
xlc1 out1 out2 dpa_ind l=3.5n
xlc2 out2 out3 dpa_ind l=1.8n
xlc3 out3 out4 dpa_ind l=1.2n
xlc4 out4 nout dpa_ind l=0.9n

* node capacitance, less the cell's 28 fF, the wire and 16 fF of extracted core wiring
* 44, 133, 221, 310 and 177 fF in all; node 1 needs no capacitor of its own and ends 4 fF over
xcc2 out2 gnd cap_cmim w=7.42u l=7.42u
xcc3 out3 gnd cap_cmim w=10.64u l=10.64u
xcc4 out4 gnd cap_cmim w=13.1u l=13.1u
xcc5 nout gnd cap_cmim w=10.6u l=10.6u

* S22 absorbers
* 800 ohm at the first two nodes, 970 ohm at the last two, each through 370 fF
xra1 out1 na1 gnd rppd w=1u l=2.86u
xra2 out2 na2 gnd rppd w=1u l=2.86u
xra3 out3 na3 gnd rppd w=1u l=3.5u
xra4 out4 na4 gnd rppd w=1u l=3.5u
xca1 na1 gnd cap_cmim w=15.7u l=15.7u
xca2 na2 gnd cap_cmim w=15.7u l=15.7u
xca3 na3 gnd cap_cmim w=15.7u l=15.7u
xca4 na4 gnd cap_cmim w=15.7u l=15.7u

* low-band absorber at the output node
* 75 ohm, 8 nH and 1.05 pF resonate near 1.7 GHz, so the low band edge, where
* the open line reflects most, is loaded and 6 GHz much less
xrl nout nrl1 gnd rppd w=2u l=0.31u
xll nrl1 nrl2 dpa_ind l=8n
xcl nrl2 gnd cap_cmim w=26.4u l=26.4u

* choke and output coupling, 7.4 pF
xch vcc nout dpa_ind l=10n
xcout nout rfout cap_cmim w=70u l=70u

* wire loads, estimated
cwb1 nb1 gnd 3f
cwb2 nb2 gnd 3f
cwb3 nb3 gnd 3f
cwb4 nb4 gnd 3f
cwi1 in1 gnd 2f
cwi2 in2 gnd 2f
cwi3 in3 gnd 2f
cwi4 in4 gnd 2f
cwo1 out1 gnd 4f
cwo2 out2 gnd 4f
cwo3 out3 gnd 4f
cwo4 out4 gnd 4f
cwo5 nout gnd 4f
.ends dpa_lines
