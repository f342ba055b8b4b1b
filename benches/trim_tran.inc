* Trim search in one transient. VCC ramps up from an operating point with VCC at zero, and
* the run stops at each decision to read it and alter the code. No operating point is solved
* with VCC up, because at low VCC and under some mismatch samples vcc_ok sits at its trip and
* the operating point hangs or falls back to ngspice's own transient. The deck takes its
* supplies from supplies_ramp.inc, saves v(level), v(vddl_source) and v(cmp), and may set
* $trimvolts, a VCC for the search other than the corner's. VCC returns to the corner's level
* after the last bit.
*
* The clock runs only for the two cycles before each decision and is held low in between
* (its delay is altered), since its edges set most of the run's time steps. The decisions
* keep their times, and each code still has 0.5 us to settle.
.control
op
let scratch = v(vddl_source)
set vlogic = "$&scratch"
let scratch = v(level)
set supply = "$&scratch"
if $?trimvolts
  alter vlevel dc = $trimvolts
end
set trimcode = 16
set trial = 16
.include setcode.inc

* first decision 1 us after VCC is up, then one every 0.5 us, each 30 ns after the second
* of its two clock edges; the bias settles to 0.05 LSB in 0.3 us
set decide = 1.58e-6
let scratch = $decide - 130e-9
set rise = "$&scratch"
alter @vclk[pulse] = [ 0 $vlogic $rise 0.5n 0.5n 49.5n 100n ]
stop when time > $decide
tran 1n 4.6u 0 5n
while 1
  let decision = v(cmp)[length(v(cmp)) - 1]
  let scratch = $trimcode
  if decision gt $vlogic / 2
    let scratch = $trimcode - $trial
  end
  let half = $trial / 2
  if half ge 1
    let scratch = scratch + half
  end
  set trimcode = "$&scratch"
  set trial = "$&half"
.include setcode.inc
  if $trial lt 1
    break
  end

  * past the reset edge, then the clock held low until the next pair
  let scratch = $decide + 30e-9
  set quiet = "$&scratch"
  delete all
  stop when time > $quiet
  resume
  let scratch = $decide + 0.5e-6
  set decide = "$&scratch"
  let scratch = $decide - 130e-9
  set rise = "$&scratch"
  alter @vclk[pulse] = [ 0 $vlogic $rise 0.5n 0.5n 49.5n 100n ]
  delete all
  stop when time > $decide
  resume
end
echo "code = $trimcode"

* corner's VCC with the code frozen, settled by 4.3 us, and the clock held low after the
* reset edge; later analyses start with VCC up and the bench's clock
alter vlevel dc = $supply
let scratch = $decide + 30e-9
set quiet = "$&scratch"
delete all
stop when time > $quiet
resume
alter @vclk[pulse] = [ 0 $vlogic 1 0.5n 0.5n 49.5n 100n ]
delete all
resume
alter vramp dc = 1
alter @vclk[pulse] = [ 0 $vlogic 50n 0.5n 0.5n 49.5n 100n ]
.endc
