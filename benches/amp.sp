dpa amplifier: lines, four cells and replica; S-parameters, stability, 6 GHz compression
.include ../spice/dpa_cascode.sp
.include ../spice/dpa_lines.sp
.include ../spice/dpa_replica.sp

* supply
vsup vsrc 0 {vdd}
rsup vsrc vcc 0.5

* mirror reference, bench stand-in for the DAC and dpa_bias
iref vcc mref 0.75m
xref mref mref 0 dpa_ce
cmref mref 0 20p

* CB base divider with two diodes in the lower leg, so the split tracks VCC and Vbe
rdiv1 vcc bcb 580
rdiv2 bcb dio2 1.22k
rdiv3 bcb 0 12k
xdio2 dio2 dio2 dio1 0 npn13G2 Nx=1
xdio1 dio1 dio1 0 0 npn13G2 Nx=1
cbcb bcb 0 20p

* amplifier
xlines rfin rfout vcc in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4
+ out1 out2 out3 out4 0 dpa_lines
xcell1 in1 ce1 em1 o1 mref bcb 0 dpa_cascode
xcell2 in2 ce2 em2 o2 mref bcb 0 dpa_cascode
xcell3 in3 ce3 em3 o3 mref bcb 0 dpa_cascode
xcell4 in4 ce4 em4 o4 mref bcb 0 dpa_cascode
vo1 out1 o1 0
vo2 out2 o2 0
vo3 out3 o3 0
vo4 out4 o4 0

* replica on the same bias, sense resistor stand-in
xrep rcol mref bcb 0 dpa_replica
rrep vcc rcol 150

* ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* set the cell current to 24 mA with the reference, as calibration would
repeat 4
  op
  let icell = i(vo1) + i(vo2) + i(vo3) + i(vo4)
  let inew = @iref[dc] * 24m / icell
  alter iref dc = inew
end
set iref_cal = "$&inew"
op
let icell_ma = 1000*(i(vo1) + i(vo2) + i(vo3) + i(vo4))
echo "icell_ma = $&icell_ma"
let irep_ma = 1000*(v(vcc) - v(rcol))/150
echo "irep_ma = $&irep_ma"

sp lin 500 0.1g 50g
let s11db = db(s_1_1)
let s21db = db(s_2_1)
let s22db = db(s_2_2)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let band = (frequency ge 2.99e9) & (frequency le 10.01e9)
let s21_min = vecmin(s21db*band + 100*(1-band))
let s22_max = vecmax(s22db*band - 100*(1-band))
let s11_max = vecmax(s11db*band - 100*(1-band))
let mu_min = vecmin(real(mu))
let above = frequency ge 1e9
let mu_min_above_1g = vecmin(real(mu)*above + 100*(1-above))
* 0.1 GHz steps, so index 59 is 6 GHz
let s21_6g = s21db[59]
echo "s21_min_db = $&s21_min"
echo "s22_max_db = $&s22_max"
echo "s11_max_db = $&s11_max"
echo "s21_6g_db = $&s21_6g"
echo "mu_min = $&mu_min"
echo "mu_min_above_1g = $&mu_min_above_1g"

* compression at 6 GHz: gain at low drive against gain at 8 dBm out (0.794 V peak)
* a fresh start for the transient, with the calibrated reference
reset
alter iref dc = $iref_cal
set emf = 0.02
alter vp1 sin = [ 0 $emf 6e9 ]
tran 0.5p 1.5n 0 0.5p
linearize v(rfout)
let w = (time ge 1n) & (time lt 1.5n)
let ca = mean(v(rfout)*cos(2*pi*6e9*time)*w)/mean(w)
let sa = mean(v(rfout)*sin(2*pi*6e9*time)*w)/mean(w)
let vout = 2*sqrt(ca^2 + sa^2)
let gain_low_db = db(2*vout/$emf)
set gain_low = "$&gain_low_db"
let next = $emf*0.794/vout
set emf = "$&next"

repeat 2
  alter vp1 sin = [ 0 $emf 6e9 ]
  tran 0.5p 1.5n 0 0.5p
  linearize v(rfout)
  let w = (time ge 1n) & (time lt 1.5n)
  let ca = mean(v(rfout)*cos(2*pi*6e9*time)*w)/mean(w)
let sa = mean(v(rfout)*sin(2*pi*6e9*time)*w)/mean(w)
let vout = 2*sqrt(ca^2 + sa^2)
  let gain_db = db(2*vout/$emf)
  let next = $emf*0.794/vout
  set emf = "$&next"
end
let pout_dbm = 10*log10(vout^2/100/1m)
let comp_db = $gain_low - gain_db
echo "gain_low_db = $gain_low"
echo "gain_8dbm_db = $&gain_db"
echo "pout_dbm = $&pout_dbm"
echo "comp_db = $&comp_db"
.endc
.end
