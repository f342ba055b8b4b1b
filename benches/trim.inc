* DC trim search: one latch decision a bit. The code is set by alter on the
* bench's code sources and never by reset, so a mismatch sample stays the same
* chip from the first decision to the last reading. State is kept in shell
* variables because each analysis makes a new plot and hides the vectors of the last.
.control
op
let scratch = v(vddl_source)
set vlogic = "$&scratch"
set trimcode = 16
set trial = 16
while 1
.include setcode.inc
  if $trial lt 1
    break
  end

  * two latch decisions; the second is read
  tran 1n 240n
  meas tran decision find v(cmp) at=230n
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
end
echo "code = $trimcode"
.endc
