icq_temp: cell current trimmed at one end of the temperature range and read at the other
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

* The temperature moves by option temp, never by reset, so both searches and all four
* readings are the same mismatch sample. Every operating point starts from the nodesets of
* top.inc, which hold the HBTs conducting at -40 C, and is solved at code 16 only (readcode.inc
* reads another code).

* trim at -40 C
.control
option temp = -40
.endc

.include trim.inc

.control
cellcurrent
meas tran reading avg cells from=$trimsettled to=$trimend
set cold_trim = "$&reading"
set cold_code = "$trimcode"

* read at 85 C
option temp = 85
set readcode = "$cold_code"
.include readcode.inc
set cold_trim_hot = "$reading"
.endc

* trim at 85 C, starting again from code 16
.include trim.inc

.control
cellcurrent
meas tran reading avg cells from=$trimsettled to=$trimend
set hot_trim = "$&reading"
set hot_code = "$trimcode"

* read at -40 C
option temp = -40
set readcode = "$hot_code"
.include readcode.inc
set hot_trim_cold = "$reading"

let icq_cal_cold_ma = 1e3 * $cold_trim
let icq_cold_read_hot_ma = 1e3 * $cold_trim_hot
let icq_cal_hot_ma = 1e3 * $hot_trim
let icq_hot_read_cold_ma = 1e3 * $hot_trim_cold
let drift_cold_to_hot_pct = 100 * ($cold_trim_hot / $cold_trim - 1)
let drift_hot_to_cold_pct = 100 * ($hot_trim_cold / $hot_trim - 1)
echo "code_cold = $cold_code"
echo "code_hot = $hot_code"
echo "icq_cal_cold_ma = $&icq_cal_cold_ma"
echo "icq_cold_read_hot_ma = $&icq_cold_read_hot_ma"
echo "icq_cal_hot_ma = $&icq_cal_hot_ma"
echo "icq_hot_read_cold_ma = $&icq_hot_read_cold_ma"
echo "drift_cold_to_hot_pct = $&drift_cold_to_hot_pct"
echo "drift_hot_to_cold_pct = $&drift_hot_to_cold_pct"
.endc
.end
