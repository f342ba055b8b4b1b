icq: total cell quiescent current before and after the DC trim search
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc

.include trim.inc

* untrimmed from the search's operating point at code 16, trimmed once the last code has settled
.control
cellcurrent
let scratch = cells[0]
set untrimmed = "$&scratch"
meas tran trimmed avg cells from=$trimsettled to=$trimend
set trimmed = "$&trimmed"

* code 16 again: the same chip must give the same current
alter vd4 dc = $vlogic
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
cellcurrent
let again = cells

let icq_untrimmed_ma = 1e3 * $untrimmed
let icq_cal_ma = 1e3 * $trimmed
let icq16_repeat_pct = 100 * (again - $untrimmed) / $untrimmed
echo "icq_untrimmed_ma = $&icq_untrimmed_ma"
echo "icq_cal_ma = $&icq_cal_ma"
echo "icq16_repeat_pct = $&icq16_repeat_pct"
.endc
.end
