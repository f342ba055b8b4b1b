split: parts of the calibrated cell current error, one mismatch sample a run
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

* The kit devices stand in the same order as in the icq bench, so a sample here is the
* same chip as the sample of the same number there.
* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

* extra sink on the replica's sense node, to find the comparator's trip point
iprobe xtop.rep 0 dc 0

.include cells.inc

.include trim.inc

.control
* sense units of R_rep; the preamplifier draws no gate current, so together they carry
* exactly the replica current, and no name inside the core is needed
set sense = ( 1 2 3 4 5 6 )

* state at the final code
op
cellcurrent
let scratch = cells
set icells = "$&scratch"
let irep = 0
foreach k $sense
  let irep = irep - @n.xtop.xcomp.xrr{$k}.nr1[ibody]
end
set irep = "$&irep"
* R_tgt's chain current, which is the tgt sink current
let scratch = -@n.xtop.xcomp.xrt1.nr1[ibody]
set itgt = "$&scratch"
let scratch = v(vcc) - v(xtop.tgt)
set vtgt = "$&scratch"
let scratch = (v(vcc) - v(xtop.rep)) / $irep
set rrep = "$&scratch"
* replica collectors against the CB base rail; the replica's CB bases sit a little lower,
* by their feed drop
let rep_to_bcb_v = v(xtop.rep) - v(xtop.xcore.bcb)
echo "rep_to_bcb_v = $&rep_to_bcb_v"

* trip point: first where the latch inputs cross, by secant steps on operating points
* of the extra sink, then by latch decisions within 1.5 % of the sense voltage of that
* point. A dc sweep is no use here because it ignores the nodesets and its first point
* settles in another state of the bias loops.
let scratch = v(xtop.xcomp.inp) - v(xtop.xcomp.inn)
set input0 = "$&scratch"
set sink0 = 0
let scratch = 0.02 * $vtgt / $rrep
set sink1 = "$&scratch"
set step = 0
while $step lt 3
  alter iprobe dc = $sink1
  op
  let scratch = v(xtop.xcomp.inp) - v(xtop.xcomp.inn)
  set input1 = "$&scratch"
  let scratch = $sink1 - $input1 * ($sink1 - $sink0) / ($input1 - $input0)
  set sink0 = "$sink1"
  set input0 = "$input1"
  set sink1 = "$&scratch"
  let scratch = $step + 1
  set step = "$&scratch"
end
set izero = "$sink1"
let scratch = $izero - 0.015 * $vtgt / $rrep
set low = "$&scratch"
let scratch = $izero + 0.015 * $vtgt / $rrep
set high = "$&scratch"
set step = 0
while $step lt 8
  let scratch = ($low + $high) / 2
  set middle = "$&scratch"
  alter iprobe dc = $middle
  tran 1n 240n
  meas tran decision find v(cmp) at=230n
  if decision gt $vlogic / 2
    set high = "$middle"
  else
    set low = "$middle"
  end
  let scratch = $step + 1
  set step = "$&scratch"
end

* a trip point at either end of the window lies outside it
let scratch = abs(($low + $high) / 2 - $izero) / (0.015 * $vtgt / $rrep)
let window_ok = scratch lt 0.99
echo "window_ok = $&window_ok"

* offset at the trip point
let scratch = ($low + $high) / 2
set itrip = "$&scratch"
alter iprobe dc = $itrip
op
let scratch = v(xtop.tgt) - v(xtop.rep)
set vos = "$&scratch"
alter iprobe dc = 0

* parts, in percent
let cells_vs_replica_pct = 100 * ($icells / (8 * $irep) - 1)
let comparator_offset_pct = 100 * $vos / $vtgt
let sense_ratio_pct = 100 * ($vtgt / ($rrep * 60 * $itgt) - 1)
let tgt_copy_pct = 100 * ($itgt / 50u - 1)
let quantisation_pct = 100 * ($irep / ($irep + $itrip) - 1)
let calibrated_pct = 100 * ($icells / 24m - 1)
let product = (1 + cells_vs_replica_pct / 100) * (1 + comparator_offset_pct / 100)
let product = product * (1 + sense_ratio_pct / 100) * (1 + tgt_copy_pct / 100)
let product = product * (1 + quantisation_pct / 100)
let parts_pct = 100 * (product - 1)
let comparator_offset_mv = 1e3 * $vos
let latch_share_mv = 1e3 * ($itrip - $izero) * $rrep
let sense_mv = 1e3 * $vtgt
let icq_cal_ma = 1e3 * $icells
echo "cells_vs_replica_pct = $&cells_vs_replica_pct"
echo "comparator_offset_pct = $&comparator_offset_pct"
echo "sense_ratio_pct = $&sense_ratio_pct"
echo "tgt_copy_pct = $&tgt_copy_pct"
echo "quantisation_pct = $&quantisation_pct"
echo "parts_pct = $&parts_pct"
echo "calibrated_pct = $&calibrated_pct"
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "latch_share_mv = $&latch_share_mv"
echo "sense_mv = $&sense_mv"
echo "icq_cal_ma = $&icq_cal_ma"
.endc
.end
