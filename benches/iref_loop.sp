iref_loop: loop gain of the DAC's regulated IREF input, broken at the copies' gate node
.include ../spice/dpa_cascode.sp
.include ../spice/dpa_bias.sp
.include ../spice/dpa_dac.sp
.include ../spice/dpa_enable.sp

* supplies
vsup vsup 0 {vdd}
rsup vsup vcc 0.5
vsupl vsupl 0 {vddl}
rsupl vsupl vddl 0.5

* IREF source with its leakage and capacitance
iiref 0 iref 50u
rleak iref 0 1meg
cleak iref 0 0.2p

* 1 % step of IREF for the transient cross-check, 1 ns edge
istep 0 iref pwl(0 0 100n 0 101n 0.5u)

* code
vd4 d4 0 {vddl}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* DAC loaded by the mirror reference and the comparator's target resistor
xdac vcc vddl iref d4 d3 d2 d1 d0 en en_vcc off_vcc mref tgt vb xdrive xgate 0 dpa_dac_body
xbias vcc_bias mref bce bcb refc 0 dpa_bias
rtgt vcc tgt 7.2k

* EN high: the block on
ven en 0 {vddl}
xenable vcc vddl en en_vcc off_vcc vcc_bias 0 dpa_enable

* Middlebrook probes: a series voltage and a shunt current injection, one at a time.
* At DC the probe is a short, so the loop keeps its own operating point.
vprobe xgate xdrive dc 0 ac 0
iprobe 0 xdrive dc 0 ac 0

.nodeset v(mref)=2.0 v(bce)=0.95 v(bcb)=2.2 v(vb)=0.85 v(xgate)=0.7 v(xdrive)=0.7 v(iref)=0.12

.control
save v(xdrive) v(xgate) i(vprobe) v(iref) v(vsupl)
op
let pin_v = v(iref)
echo "iref_pin_v = $&pin_v"
let scratch = v(vsupl)
set vlogic = "$&scratch"

* the code moves the gate load: off copies sit in triode
* codes 0, 16 and 31: the MSB is set from 16 up, the other bits only at 31
foreach code 0 16 31
  let msb = ($code ge 16) * $vlogic
  let rest = ($code eq 31) * $vlogic
  alter vd4 dc = $&msb
  alter vd3 dc = $&rest
  alter vd2 dc = $&rest
  alter vd1 dc = $&rest
  alter vd0 dc = $&rest

  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 10 10g
  wrdata voltage{$code}.adata v(xdrive) v(xgate) i(vprobe)

  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 10 10g
  wrdata current{$code}.adata v(xdrive) v(xgate) i(vprobe)
end

* step response at code 31, as a check on the phase margin
alter iprobe ac = 0
tran 0.2n 1.5u
meas tran gate_before find v(xgate) at=99n
meas tran gate_peak max v(xgate) from=100n to=1.5u
meas tran gate_after avg v(xgate) from=1.2u to=1.5u
let overshoot = 100 * (gate_peak - gate_after) / (gate_after - gate_before)
echo "iref_step_overshoot_pct = $&overshoot"
.endc
.end
