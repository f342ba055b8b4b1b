cosim: calibration logic in d_cosim around the transistor comparator
.include ../spice/dpa_comp.sp

* replica gain k for the two cases; the first holds vcc_ok high, the second low for 3 us
.param k1=1.0 k2=0.96

* supplies through 0.5 ohm
vvcc vccs 0 {vdd}
rvcc vccs vcc 0.5
vvddl vddls 0 {vddl}
rvddl vddls vddl 0.5

* 10 MHz clock through 50 ohm, rising edges at 50 ns + n 100 ns
vclk clks 0 pulse(0 {vddl} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* reset released at 1 us, asserted again at 6.5 us and released at 7 us
vrst rst_n 0 pwl(0 0 1u 0 1.0005u {vddl} 6.5u {vddl} 6.5005u 0 7u 0 7.0005u {vddl})
* vcc_ok high in the first case, low from 6.5 us to 10 us in the second
vok vcc_ok 0 pwl(0 {vddl} 6.5u {vddl} 6.5005u 0 10u 0 10.0005u {vddl})
* amplifier on and no calibration request throughout
ven en 0 {vddl}
vcalreq cal_req 0 0
* replica gain switches with the second reset
vk kgain 0 pwl(0 {k1} 6.5u {k1} 6.5005u {k2})

* stand-in for the DAC and replica: 3 mA (0.75 + 0.0156 code) k at rep, 50 uA at tgt
brep rep 0 i = 3m*(0.75 + 0.0156*(16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/{vddl})*v(kgain)
itgt tgt 0 50u

* off_vcc low: the comparator on
xcomp vcc vddl 0 clk rep tgt cmp 0 dpa_comp

* logic
abin [clk rst_n cmp vcc_ok en cal_req] [dclk drst_n dcmp dvcc_ok den dcal_req] tologic
.model tologic adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
adut [dclk drst_n dcmp dvcc_ok den dcal_req] [ddone dd4 dd3 dd2 dd1 dd0] dut
.model dut d_cosim simulation="$ROOT/build/dpa_cal_cosim.so"
about [ddone dd4 dd3 dd2 dd1 dd0] [done d4 d3 d2 d1 d0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=0.2n t_fall=0.2n)

.save v(vddls) v(clk) v(cmp) v(done) v(d4) v(d3) v(d2) v(d1) v(d0) v(rst_n) v(vcc_ok) i(vvcc)

.control
op
let h = v(vddls)/2
set halfv = "$&h"
tran 0.5n 15.5u
let half = $halfv
let code = (16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/(2*half)

* first case: cycles from release at 1 us, edges at 50 ns + n 100 ns
meas tran tdone1 when v(done)=$halfv rise=1
meas tran code1 find code at=6.4u
let cal_cycles = floor((tdone1 - 50n)/100n) - floor((1u - 50n)/100n)
let code1 = floor(code1 + 0.5)
let ideal1 = floor((1/1.0 - 0.75)/0.0156 + 0.5)
let ok1 = code1 eq ideal1
echo "cal_cycles = $&cal_cycles"
echo "code = $&code1"
echo "code_ideal = $&ideal1"
echo "code_ok = $&ok1"

* second case: held while vcc_ok is low, then a full search
meas tran code_wait find code at=9.95u
meas tran done_wait find v(done) at=9.95u
meas tran tdone2 when v(done)=$halfv rise=2
meas tran code2 find code at=15.4u
let held = (floor(code_wait + 0.5) eq 16) & (done_wait lt half)
let cal_cycles_wait = floor((tdone2 - 50n)/100n) - floor((7u - 50n)/100n)
let search_cycles_wait = floor((tdone2 - 50n)/100n) - floor((10u - 50n)/100n)
let code2 = floor(code2 + 0.5)
let ideal2 = floor((1/0.96 - 0.75)/0.0156 + 0.5)
let ok2 = code2 eq ideal2
echo "wait_held = $&held"
echo "cal_cycles_wait = $&cal_cycles_wait"
echo "search_cycles_wait = $&search_cycles_wait"
echo "code_wait_case = $&code2"
echo "code_wait_ideal = $&ideal2"
echo "code_wait_ok = $&ok2"
.endc
.end
