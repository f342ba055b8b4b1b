dpa cell alone: DC, output conductance with the CB base free, 6 GHz swing at 8 dBm
.include ../spice/dpa_ind.sp
.include ../spice/dpa_cascode.sp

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

* cell with its peaking inductor and the choke
* the base line seen through Cb is about 25 ohm
xcell in ce em out mref bcb 0 dpa_cascode
xla ce em dpa_ind l=0.6n
xch vcch out dpa_ind l=10n
xcb nb in cap_cmim w=11u l=11u
vdrive ns 0 dc 0 ac 1 sin(0 0.1 6g)
rsrc ns nb 25

* the shared choke's drop from the other three cells
rshare vcc vcch 12

* Ropt load through a block
cblk out ld 10p
rld ld 0 200

* copy for the output admittance, fed through an ideal choke
xcell2 in2 ce2 em2 out2 mref bcb 0 dpa_cascode
xla2 ce2 em2 dpa_ind l=0.6n
rshare2 vcc vcch2 12
lfeed vcch2 out2 1
xcb2 nb2 in2 cap_cmim w=11u l=11u
rsrc2 nb2 0 25
iprobe 0 out2 dc 0 ac 0

.control
* set the cell to 6 mA with the reference, as calibration would
repeat 4
  op
  let icell = (v(vcc) - v(vcch))/12
  let inew = @iref[dc] * 6m / icell
  alter iref dc = inew
end
op
let icell_ma = 1000*(v(vcc) - v(vcch))/12
echo "icell_ma = $&icell_ma"
let vce_dc_ce = v(ce) - v(xcell.xce1.e1)
let vce_dc_cb = v(out) - v(em)
echo "vce_dc_ce = $&vce_dc_ce"
echo "vce_dc_cb = $&vce_dc_cb"

* output admittance with the CB base left to Ca
alter vdrive ac = 0
alter iprobe ac = 1
ac dec 40 0.1g 50g
let gout = real(1/v(out2))
let gout_min_us = 1e6*vecmin(gout)
echo "gout_min_us = $&gout_min_us"
let kmin = 0
let k = 0
repeat 400
  if k lt length(gout)
    if gout[k] le gout[kmin]
      let kmin = k
    end
  end
  let k = k + 1
end
let gout_min_ghz = frequency[kmin]/1e9
echo "gout_min_ghz = $&gout_min_ghz"
alter iprobe ac = 0

* 6 GHz swing at the 8 dBm output level, drive scaled to a 0.794 V peak
set drive = 0.1
repeat 4
  alter vdrive sin = [ 0 $drive 6e9 ]
  tran 1p 2n 1.5n
  meas tran vmax max v(out) from=1.6667n to=2n
  meas tran vmin min v(out) from=1.6667n to=2n
  let vout_pk = (vmax - vmin)/2
  let next = $drive * 0.794/vout_pk
  set drive = "$&next"
end
let vce_ce = v(ce) - v(xcell.xce1.e1)
let vce_cb = v(out) - v(em)
meas tran vce_min_ce min vce_ce from=1.6667n to=2n
meas tran vce_min_cb min vce_cb from=1.6667n to=2n
meas tran vce_max_cb max vce_cb from=1.6667n to=2n
echo "vout_pk = $&vout_pk"
echo "vdrive_pk = $drive"
.endc
.end
