comp: replica current comparator alone
.include ../spice/dpa_comp.sp

* supplies through 0.5 ohm
vvcc vccs 0 {vdd}
rvcc vccs vcc 0.5
vvddl vddls 0 {vddl}
rvddl vddls vddl 0.5

* 10 MHz clock through 50 ohm, rising edges at 50 ns + n 100 ns
vclk clks 0 pulse(0 {vddl} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* replica and target sinks; v(delta) is the replica offset in percent
vdel delta 0 dc 0 pwl(0 0 1u 0)
vsrep rep repx 0
brep repx 0 i = 3m*(1 + 0.01*v(delta))
vstgt tgt tgtx 0
itgt tgtx 0 50u

* off_vcc low: the comparator on
xdut vcc vddl 0 clk rep tgt cmp 0 dpa_comp

* next stage: one logic input
cload cmp 0 3f

.save v(vddls) v(clk) v(cmp) v(delta) i(vvcc) i(vvddl) i(vsrep) i(vstgt) v(xdut.inp) v(xdut.inn) v(xdut.c1) v(xdut.c2) v(rep) v(tgt)

.control
op
let h = v(vddls)/2
set halfv = "$&h"

* preamplifier transfer, latch in reset
dc vdel -2 4 0.02
let vdiff = v(xdut.c1) - v(xdut.c2)
let vlat = v(xdut.inp) - v(xdut.inn)
meas dc th_dc when vlat=0
let vin = v(tgt) - v(rep)
let gain_v = deriv(vdiff)/deriv(vin)
meas dc preamp_gain find gain_v when vlat=0
let vcm = (v(xdut.inp) + v(xdut.inn))/2
meas dc vcm_latch find vcm when vlat=0
echo "threshold_dc_pct = $&th_dc"
echo "preamp_gain = $&preamp_gain"
echo "vcm_latch = $&vcm_latch"

let half = $halfv
let tclk = 100n

* decision pattern: a ramp up and down across the threshold, then pairs of
* steps either side of it, smallest last; delta changes on falling edges
let ramp_step = 0.025
let ramp_n = 25
let steps = vector(8)
let steps[0] = 2
let steps[1] = 1
let steps[2] = 0.5
let steps[3] = 0.2
let steps[4] = 0.1
let steps[5] = 0.05
let steps[6] = 0.02
let steps[7] = 0.01
let npair = 8
let ncyc = 2 + 2*ramp_n + 2*npair
let level = vector(ncyc)
let k = 0
let level[0] = th_dc - 3
let level[1] = th_dc + 3
let k = 2
let j = 0
while j lt ramp_n
  let level[k] = th_dc + (j - (ramp_n - 1)/2)*ramp_step
  let k = k + 1
  let j = j + 1
end
let j = 0
while j lt ramp_n
  let level[k] = th_dc + ((ramp_n - 1)/2 - j)*ramp_step
  let k = k + 1
  let j = j + 1
end
let j = 0
while j lt npair
  let level[k] = th_dc + steps[j]
  let level[k+1] = th_dc - steps[j]
  let k = k + 2
  let j = j + 1
end
let p = vector(4*ncyc)
let k = 0
while k lt ncyc
  let p[4*k] = k*tclk
  let p[4*k+1] = level[k]
  let p[4*k+2] = (k + 1)*tclk - 1n
  let p[4*k+3] = level[k]
  let k = k + 1
end
alter @vdel[pwl] = p
let tstop = ncyc*tclk
tran 0.2n $&tstop

* the pattern lives in the dc plot
let half = dc1.half
let tclk = dc1.tclk
let ramp_step = dc1.ramp_step
let ramp_n = dc1.ramp_n
let npair = dc1.npair
let ncyc = dc1.ncyc
let steps = dc1.steps
let level = dc1.level

* read each decision 45 ns after its rising edge
let decision = vector(ncyc)
let k = 0
while k lt ncyc
  let tread = k*tclk + 95n
  meas tran vread find v(cmp) at=$&tread
  let decision[k] = vread gt half
  let k = k + 1
end

* threshold from the ramps: last 0 going up, last 1 going down
let up_flip = 0
let down_flip = 0
let k = 2
while k lt 2 + ramp_n
  if decision[k] = 0
    let up_flip = level[k] + ramp_step/2
  end
  let k = k + 1
end
let k = 2 + ramp_n
while k lt 2 + 2*ramp_n
  if decision[k] = 1
    let down_flip = level[k] - ramp_step/2
  end
  let k = k + 1
end
let threshold = (up_flip + down_flip)/2
echo "threshold_pct = $&threshold"
let hysteresis = abs(up_flip - down_flip)
echo "hysteresis_pct = $&hysteresis"

* resolution: smallest step after which every pair decides right
let resolution = 100
let ok = 1
let j = 0
let k = 2 + 2*ramp_n
while j lt npair
  if decision[k] = 1 & decision[k+1] = 0 & ok = 1
    let resolution = steps[j]
  else
    let ok = 0
  end
  let k = k + 2
  let j = j + 1
end
echo "resolution_pct = $&resolution"

* decision time on the pairs that decided right, slowest
let tdec = 0
let j = 0
let k = 2 + 2*ramp_n
while j lt npair
  if steps[j] ge resolution
    let tedge = k*tclk + 50n
    meas tran trise when v(cmp)=$&half rise=1 td=$&tedge
    let tedge = tedge + tclk
    meas tran tfall when v(cmp)=$&half fall=1 td=$&tedge
    let d1 = trise - k*tclk - 50n
    let d2 = tfall - (k + 1)*tclk - 50n
    if d1 gt tdec
      let tdec = d1
    end
    if d2 gt tdec
      let tdec = d2
    end
  end
  let k = k + 2
  let j = j + 1
end
let tdec = tdec*1e9
echo "decision_ns = $&tdec"

* supply currents over the ramps, sense currents excluded
let tstart = 2*tclk
let tstop = (2 + 2*ramp_n)*tclk
meas tran ivcc avg i(vvcc) from=$&tstart to=$&tstop
meas tran isense_rep avg i(vsrep) from=$&tstart to=$&tstop
meas tran isense_tgt avg i(vstgt) from=$&tstart to=$&tstop
meas tran ivddl avg i(vvddl) from=$&tstart to=$&tstop
let ivcc_ma = (-ivcc - isense_rep - isense_tgt)*1e3
let ivddl_ua = -ivddl*1e6
echo "ivcc_ma = $&ivcc_ma"
echo "ivddl_ua = $&ivddl_ua"
.endc
.end
