* DC trim search in one transient from an operating point at code 16. The code is set by
* alter on the bench's code sources and never by reset, so a mismatch sample stays the same
* chip from the first decision to the last reading. State is kept in shell variables because
* each analysis makes a new plot and hides the vectors of the last.
*
* Every bit gets two latch decisions, and the second is read 40 ns after its clock edge.
* After the reset edge the clock is held low (its delay is altered), the next code is set,
* and the bias settles for 1 us before the next pair. An 8 LSB step settles to 1e-5 of
* itself in that time at tt and slow_cold, so each decision is the one an operating point
* at that code would give. No operating point is solved at any code but 16, because at
* slow_cold those failed gmin and source stepping and fell back to ngspice's transient one.
* The step is held to 5 ns: at 20 ns a resume at -40 C stopped with "timestep too small".
* The bench reads the last code from $trimsettled, when it has settled, to $trimend.
.control
let scratch = @vvddl[dc]
set vlogic = "$&scratch"
set trimcode = 16
set trial = 16
set trimend = 6.2e-6
.include setcode.inc

* first pair from the operating point: edges at 50 and 150 ns as the bench's clock has them
set decide = 190e-9
set quiet = 210e-9
stop when time > $quiet
tran 1n $trimend 0 5n
while 1
  * read after the reset edge, then the next code with the clock held low
  meas tran decision find v(cmp) at=$decide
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
  let scratch = $quiet + 1e-6
  set rise = "$&scratch"
  if $trial lt 1
    break
  end
  alter @vclk[pulse] = [ 0 $vlogic $rise 0.5n 0.5n 49.5n 100n ]
  let scratch = $rise + 140e-9
  set decide = "$&scratch"
  let scratch = $rise + 160e-9
  set quiet = "$&scratch"
  delete all
  stop when time > $quiet
  resume
end
echo "code = $trimcode"

* last code settled, clock still held low to the end of the run
set trimsettled = "$rise"
alter @vclk[pulse] = [ 0 $vlogic 1 0.5n 0.5n 49.5n 100n ]
delete all
resume

* the bench's clock again, for the analyses that follow
alter @vclk[pulse] = [ 0 $vlogic 50n 0.5n 0.5n 49.5n 100n ]
.endc
