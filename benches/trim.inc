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
  * code sources from the trial code
  let rest = $trimcode
  let level4 = floor(rest / 16)
  let rest = rest - 16 * level4
  let level3 = floor(rest / 8)
  let rest = rest - 8 * level3
  let level2 = floor(rest / 4)
  let rest = rest - 4 * level2
  let level1 = floor(rest / 2)
  let level0 = rest - 2 * level1
  let level4 = level4 * $vlogic
  let level3 = level3 * $vlogic
  let level2 = level2 * $vlogic
  let level1 = level1 * $vlogic
  let level0 = level0 * $vlogic
  alter vd4 dc = $&level4
  alter vd3 dc = $&level3
  alter vd2 dc = $&level2
  alter vd1 dc = $&level1
  alter vd0 dc = $&level0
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
