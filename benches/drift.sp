drift: each stage of the bias chain against the one before it, at code 16 and three temperatures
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

* extra sink on the replica's sense node, to find the comparator's trip point
iprobe xtop.rep 0 dc 0

* 20 uA step into mref for the mirror loop's settling, 0.5 ns edge
istep 0 xtop.mref pwl(0 0 20n 0 20.5n 20u)

.include cells.inc

* The reference's devices are read by name, so this bench needs the core's schematic
* (signoff sim ... drift --schematic). The temperature moves by option temp within the
* one run, so every temperature sees the same mismatch sample.
.control
set sense = ( 1 2 3 4 5 6 )

foreach temperature 27 -40 85
  option temp = $temperature
  if $temperature lt 0
    set tag = cold
  end
  if $temperature eq 27
    set tag = room
  end
  if $temperature gt 50
    set tag = hot
  end
  alter iprobe dc = 0
  op

  * currents at code 16
  let scratch = 50u - v(iref) / 1meg
  set iin = "$&scratch"
  let scratch = -@n.xtop.xcomp.xrt1.nr1[ibody]
  set itgt = "$&scratch"
  let scratch = @n.xtop.xdac.xbody.xmpo.nsg13_hv_pmos[ids]
  set idac = "$&scratch"
  let scratch = @q.xtop.xcore.xbias.xref.xq1.qnpn13g2[ic] + @q.xtop.xcore.xbias.xref.xq2.qnpn13g2[ic]
  set iref_c = "$&scratch"
  cellcurrent
  let scratch = cells
  set icells = "$&scratch"
  let irep = 0
  foreach k $sense
    let irep = irep - @n.xtop.xcomp.xrr{$k}.nr1[ibody]
  end
  set irep = "$&irep"
  let scratch = v(vcc) - v(xtop.tgt)
  set vtgt = "$&scratch"
  let scratch = v(vcc) - v(xtop.mref)
  echo "dac_headroom_v_$tag = $&scratch"
  let scratch = (v(vcc) - v(xtop.rep)) / $irep
  set rrep = "$&scratch"

  * trip point: where the latch inputs cross, by secant steps on operating points of the
  * extra sink; the latch adds about 0.1 % to it and is left out here
  let scratch = v(xtop.xcomp.inp) - v(xtop.xcomp.inn)
  set input0 = "$&scratch"
  set sink0 = 0
  let scratch = 0.02 * $vtgt / $rrep
  set sink1 = "$&scratch"
  set step = 0
  while $step lt 4
    alter iprobe dc = $sink1
    op
    let scratch = v(xtop.xcomp.inp) - v(xtop.xcomp.inn)
    set input1 = "$&scratch"
    let scratch = $sink1
    if abs($input1 - $input0) gt 1e-9
      let scratch = $sink1 - $input1 * ($sink1 - $sink0) / ($input1 - $input0)
    end
    set sink0 = "$sink1"
    set input0 = "$input1"
    set sink1 = "$&scratch"
    let scratch = $step + 1
    set step = "$&scratch"
  end
  alter iprobe dc = 0

  * mirror loop: overshoot of the base node to the step, against its settled move
  tran 0.05n 120n
  meas tran base_before find v(xtop.xcore.bce) at=19n
  meas tran base_peak max v(xtop.xcore.bce) from=20n to=120n
  meas tran base_after find v(xtop.xcore.bce) at=119n
  let scratch = 100 * (base_peak - base_after) / (base_after - base_before)
  echo "base_step_overshoot_pct_$tag = $&scratch"

  * stage ratios, and their drift in percent against 27 C
  let ratio = $itgt / $iin
  echo "tgt_to_iref_$tag = $&ratio"
  if $temperature eq 27
    set room_tgt_to_iref = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_tgt_to_iref - 1)
    echo "tgt_to_iref_drift_$tag = $&ratio"
  end
  let ratio = $idac / $iin
  echo "dac_to_iref_$tag = $&ratio"
  if $temperature eq 27
    set room_dac_to_iref = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_dac_to_iref - 1)
    echo "dac_to_iref_drift_$tag = $&ratio"
  end
  let ratio = $iref_c / $idac
  echo "ref_to_dac_$tag = $&ratio"
  if $temperature eq 27
    set room_ref_to_dac = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_ref_to_dac - 1)
    echo "ref_to_dac_drift_$tag = $&ratio"
  end
  let ratio = $icells / $iref_c
  echo "cells_to_ref_$tag = $&ratio"
  if $temperature eq 27
    set room_cells_to_ref = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_cells_to_ref - 1)
    echo "cells_to_ref_drift_$tag = $&ratio"
  end
  let ratio = $irep / $icells
  echo "rep_to_cells_$tag = $&ratio"
  if $temperature eq 27
    set room_rep_to_cells = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_rep_to_cells - 1)
    echo "rep_to_cells_drift_$tag = $&ratio"
  end
  let ratio = ($irep + $sink1) / $irep
  echo "trip_to_rep_$tag = $&ratio"
  if $temperature eq 27
    set room_trip_to_rep = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_trip_to_rep - 1)
    echo "trip_to_rep_drift_$tag = $&ratio"
  end
  let ratio = ($irep + $sink1) / (60 * $itgt)
  echo "trip_to_tgt_$tag = $&ratio"
  if $temperature eq 27
    set room_trip_to_tgt = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_trip_to_tgt - 1)
    echo "trip_to_tgt_drift_$tag = $&ratio"
  end
  let ratio = 1e3 * $icells
  echo "icells16_ma_$tag = $&ratio"
  if $temperature eq 27
    set room_icells16_ma = "$&ratio"
  else
    let ratio = 100 * (ratio / $room_icells16_ma - 1)
    echo "icells16_ma_drift_$tag = $&ratio"
  end
end
.endc
.end
