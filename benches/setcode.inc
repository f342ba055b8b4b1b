* code sources from $trimcode, at the logic level $vlogic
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
