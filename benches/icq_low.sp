icq_low: cell current trimmed with VCC just above the lowest vcc_ok trip, read at the corner's VCC
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

xtop rfin rfout vcc vddl iref clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

.include cells.inc

* The search runs at 2.38 V with the corner's operating-point guesses. This bench runs at the
* corners only: under some mismatch samples vcc_ok sits at its trip at 2.38 V, and the first
* operating point there hung in gmin stepping.
.control
op
let scratch = v(vcc_source)
set supply = "$&scratch"
alter vvcc dc = 2.38
.endc

.include trim.inc

.control
* then VCC rises to the corner's supply with the code frozen
alter vvcc dc = $supply
op
cellcurrent
let icq_lowsupply_ma = 1e3 * cells
echo "icq_lowsupply_ma = $&icq_lowsupply_ma"
.endc
.end
