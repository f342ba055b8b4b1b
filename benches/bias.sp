* dpa bias and DAC, DC
.include ../spice/dpa_cascode.sp
.include ../spice/dpa_replica.sp
.include ../spice/dpa_bias.sp
.include ../spice/dpa_vccok.sp
.include ../spice/dpa_dac.sp
.include ../spice/dpa_enable.sp

.param b4=1 b3=0 b2=0 b1=0 b0=0 rleak=1meg vramp=0 ramp=0

* supplies
* ramp = 1 sweeps VCC slowly from 0 for the vcc_ok trip
vsup vsup 0 pwl(0 {ramp ? 0 : vdd+vramp} 10u {ramp ? 0 : vdd+vramp} 110u {ramp ? 2.75 : vdd+vramp})
rsup vsup vcc 0.5
vsupl vsupl 0 {vddl}
rsupl vsupl vddl 0.5

* IREF source with its leakage
iiref 0 iref 50u
rleak iref 0 {rleak}
cleak iref 0 0.2p

* code
vd4 d4 0 {vddl*b4}
vd3 d3 0 {vddl*b3}
vd2 d2 0 {vddl*b2}
vd1 d1 0 {vddl*b1}
vd0 d0 0 {vddl*b0}

* EN high: the block on
ven en 0 {vddl}
xenable vcc vddl en en_vcc off_vcc vcc_bias 0 dpa_enable
xdac vcc vddl iref d4 d3 d2 d1 d0 en en_vcc off_vcc mref tgt 0 dpa_dac
* R_tgt and R_rep stand-ins, sized as in the comparator
rtgt vcc tgt 7.2k
xbias vcc_bias mref bce bcb refc 0 dpa_bias
xvccok vcc vddl en_vcc off_vcc vcc_ok 0 dpa_vccok

* cells: La and choke as their DC resistance
xc1 in1 ce1 em1 line bce bcb 0 dpa_cascode
xc2 in2 ce2 em2 line bce bcb 0 dpa_cascode
xc3 in3 ce3 em3 line bce bcb 0 dpa_cascode
xc4 in4 ce4 em4 line bce bcb 0 dpa_cascode
rla1 ce1 em1 0.5
rla2 ce2 em2 0.5
rla3 ce3 em3 0.5
rla4 ce4 em4 0.5
rchoke vcc line 4

* replica on its sense resistor
xrep rep bce bcb 0 dpa_replica
rrep vcc rep 120

* start the HBTs conducting at cold
.nodeset v(mref)=2.0 v(bce)=0.95 v(bcb)=2.2 v(xdac.vb)=0.85 v(xdac.x)=0.7 v(iref)=0.12
.control
let codes = vector(5)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 16
let codes[3] = 17
let codes[4] = 31
let icells = vector(5)
let irep = vector(5)
let vcemax = 0
let vpin = 0
let isink = 0
let k = 0
while k lt 5
  let c = codes[k]
  let b4 = floor(c/16)
  let b3 = floor((c - 16*b4)/8)
  let b2 = floor((c - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 16*b4 - 8*b3 - 4*b2 - 2*b1
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  op

  * every HBT: cells, replica, reference, divider and vcc_ok
  let vce = vector(11)
  let vce[0] = v(ce1) - v(xc1.xce1.e1)
  let vce[1] = v(line) - v(em1)
  let vce[2] = v(ce4) - v(xc4.xce8.e1)
  let vce[3] = v(line) - v(em4)
  let vce[4] = v(xrep.mid) - v(xrep.xce1.e1)
  let vce[5] = v(rep) - v(xrep.mid)
  let vce[6] = v(refc) - v(xbias.xref.e1)
  let vce[7] = v(xbias.dtop) - v(xbias.dmid)
  let vce[8] = v(xbias.dmid)
  let vce[9] = v(xvccok.c1) - v(xvccok.e1)
  let vce[10] = v(xvccok.c2) - v(xvccok.e2)
  let vcenow = vecmax(vce)
  let icnow = (v(vcc) - v(line))/4
  let irnow = (v(vcc) - v(rep))/120
  let vpnow = v(iref)
  let isnow = (v(vcc) - v(tgt))/7.2k
  set icv = "$&icnow"
  set irv = "$&irnow"
  set vcv = "$&vcenow"
  set vpv = "$&vpnow"
  set isv = "$&isnow"
  setplot const
  let icells[k] = $icv
  let irep[k] = $irv
  if $vcv gt vcemax
    let vcemax = $vcv
  end
  if c eq 16
    let vpin = $vpv
    let isink = $isv
  end
  let k = k + 1
end

* IREF leakage: 100 Mohm beside the source instead of 1 Mohm, code 16
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam rleak = 100meg
reset
op
let icnow = (v(vcc) - v(line))/4
set icv = "$&icnow"
setplot const
let icells_r9 = $icv
alterparam rleak = 1meg

* ratings at 2.85 V and code 0, where the devices carry least current
alterparam b4 = 0
reset
op
let dv = 2.85 - v(vsup)
set dvv = "$&dv"
alterparam vramp = $dvv
reset
op
let vce = vector(6)
let vce[0] = v(ce1) - v(xc1.xce1.e1)
let vce[1] = v(line) - v(em1)
let vce[2] = v(xrep.mid) - v(xrep.xce1.e1)
let vce[3] = v(rep) - v(xrep.mid)
let vce[4] = v(xvccok.c1) - v(xvccok.e1)
let vce[5] = v(xvccok.c2) - v(xvccok.e2)
let vcenow = vecmax(vce)
set vcv = "$&vcenow"
setplot const
let vce_max_285 = $vcv
alterparam vramp = 0

* vcc_ok: slow VCC ramp from 0 V with VDDL up
alterparam ramp = 1
reset
tran 0.2u 110u
meas tran vccok_trip find v(vcc) when v(vcc_ok)=0.6 rise=1
meas tran vccok_at_vcc0 find v(vcc_ok) at=5u
setplot const

let icq0_ma = icells[0]*1000
let icq16_ma = icells[2]*1000
let icq31_ma = icells[4]*1000
let irep16_ma = irep[2]*1000
let cell_to_rep = icells[2]/(8*irep[2])
let lsb_pct = 100*(icells[3] - icells[1])/(2*icells[2])
let iref_pin_v = vpin
let tgt_sink_ua = isink*1e6
let vce_max = vcemax
let dicq_leak_pct = 100*(icells_r9 - icells[2])/icells[2]
print icq0_ma icq16_ma icq31_ma irep16_ma cell_to_rep lsb_pct iref_pin_v tgt_sink_ua vce_max vce_max_285 dicq_leak_pct
.endc
.end
