dpa lines alone: each cell's load, with ideal transconductors for the cells
.include ../spice/dpa_lines.sp

* supply
vsup vsrc 0 {vdd}
rsup vsrc vcc 0.5

xlines rfin rfout vcc in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4
+ out1 out2 out3 out4 0 dpa_lines

* cell stand-ins: 34 mS, input and output capacitance, base feed to the mirror node
g1 out1 0 in1 0 34m
g2 out2 0 in2 0 34m
g3 out3 0 in3 0 34m
g4 out4 0 in4 0 34m
cin1 in1 0 70f
cin2 in2 0 70f
cin3 in3 0 70f
cin4 in4 0 70f
rfd1 in1 0 1.1k
rfd2 in2 0 1.1k
rfd3 in3 0 1.1k
rfd4 in4 0 1.1k
cout1 out1 0 28f
cout2 out2 0 28f
cout3 out3 0 28f
cout4 out4 0 28f

* La ends, held at DC
rce1 ce1 0 1g
rce2 ce2 0 1g
rce3 ce3 0 1g
rce4 ce4 0 1g

* ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* load of each cell, Z = -v(out)/(gm v(in)), at the band edges and centre
ac lin 1 3g 3g
let z = -v(out1)/(34m*v(in1))
let zr = real(z)
let zi = imag(z)
echo "z1_3g_re = $&zr"
echo "z1_3g_im = $&zi"
let z = -v(out2)/(34m*v(in2))
let zr = real(z)
let zi = imag(z)
echo "z2_3g_re = $&zr"
echo "z2_3g_im = $&zi"
let z = -v(out3)/(34m*v(in3))
let zr = real(z)
let zi = imag(z)
echo "z3_3g_re = $&zr"
echo "z3_3g_im = $&zi"
let z = -v(out4)/(34m*v(in4))
let zr = real(z)
let zi = imag(z)
echo "z4_3g_re = $&zr"
echo "z4_3g_im = $&zi"

ac lin 1 6g 6g
let z = -v(out1)/(34m*v(in1))
let zr = real(z)
let zi = imag(z)
echo "z1_6g_re = $&zr"
echo "z1_6g_im = $&zi"
let z = -v(out2)/(34m*v(in2))
let zr = real(z)
let zi = imag(z)
echo "z2_6g_re = $&zr"
echo "z2_6g_im = $&zi"
let z = -v(out3)/(34m*v(in3))
let zr = real(z)
let zi = imag(z)
echo "z3_6g_re = $&zr"
echo "z3_6g_im = $&zi"
let z = -v(out4)/(34m*v(in4))
let zr = real(z)
let zi = imag(z)
echo "z4_6g_re = $&zr"
echo "z4_6g_im = $&zi"

ac lin 1 10g 10g
let z = -v(out1)/(34m*v(in1))
let zr = real(z)
let zi = imag(z)
echo "z1_10g_re = $&zr"
echo "z1_10g_im = $&zi"
let z = -v(out2)/(34m*v(in2))
let zr = real(z)
let zi = imag(z)
echo "z2_10g_re = $&zr"
echo "z2_10g_im = $&zi"
let z = -v(out3)/(34m*v(in3))
let zr = real(z)
let zi = imag(z)
echo "z3_10g_re = $&zr"
echo "z3_10g_im = $&zi"
let z = -v(out4)/(34m*v(in4))
let zr = real(z)
let zi = imag(z)
echo "z4_10g_re = $&zr"
echo "z4_10g_im = $&zi"

* gain and flatness with ideal cells
sp lin 500 0.1g 50g
let s21db = db(s_2_1)
let band = (frequency ge 2.99e9) & (frequency le 10.01e9)
let s21_min = vecmin(s21db*band + 100*(1-band))
let s21_max = vecmax(s21db*band - 100*(1-band))
echo "s21_min_db = $&s21_min"
echo "s21_max_db = $&s21_max"
.endc
.end
