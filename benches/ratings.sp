ratings: device voltages and mean base currents of cells 1 and 4 at 8 dBm output, 3 and 6 GHz
.include ../spice/dpa_top.sp
.include supplies.inc
.include top.inc
.include codes.inc

* 50 ohm source and load; the source is silent during the trim search
vrf rf_source 0 sin(0 0 6g)
rrf rf_source rfin 50
rload rfout 0 50

* EN high: the amplifier on
ven en 0 {vddl}
xtop rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_top

* Copies of the cells' base feeds (xrfce and xrfcb) at 1 uA give their resistance at the
* corner. They must stay equal to the cell's feeds, or the base currents read wrong.
ifeedce 0 feedce 1u
xfeedce feedce 0 0 rppd w=1u l=4u
ifeedcb 0 feedcb 1u
xfeedcb feedcb 0 0 rppd w=1u l=11u

.control
save v(rfout) v(cmp) v(vddl_source)
.endc

.include trim.inc

.control
set filetype = ascii

* Inner nets are saved under their schematic and their extracted names. Only the one
* that exists is kept, and the post script takes whichever it finds.
save v(rfout) v(xtop.xcore.bce) v(xtop.xcore.bcb) v(feedce) v(feedcb)
foreach cell 1 4
  save v(xtop.ce{$cell}) v(xtop.em{$cell}) v(xtop.out{$cell})
  save v(xtop.xcore.xcell{$cell}.bb) v(xtop.xcore.xcell{$cell}_bb)
  save v(xtop.xcore.xcell{$cell}.cbb) v(xtop.xcore.xcell{$cell}_cbb)
  save v(xtop.xcore.xcell{$cell}.xce1.e1) v(xtop.xcore.xcell{$cell}_xce1_e1)
end

* quiescent point
op
write ratings_op.raw

foreach ghz 3 6
  * 60 points a period; the last 6 periods of 30 are kept, after the bias has settled
  let period = 1e-9 / $ghz
  let scratch = period / 60
  set step = "$&scratch"
  let scratch = 30 * period
  set stop = "$&scratch"
  let scratch = 24 * period
  set start = "$&scratch"

  * drive trimmed until the output tone is 0.794 V peak (8 dBm into 50 ohm)
  set drive = 0.45
  set tries = 0
  while 1
    alter @vrf[sin] = [ 0 $drive {$ghz}g ]
    tran $step $stop $start $step
    let phase = 2 * pi * $ghz * 1e9 * time
    let vcos = v(rfout) * cos(phase)
    let vsin = v(rfout) * sin(phase)
    meas tran fcos integ vcos from=$start to=$stop
    meas tran fsin integ vsin from=$start to=$stop
    let ratio = 0.794 * ($stop - $start) / (2 * sqrt(fcos^2 + fsin^2))
    let next = $drive * ratio
    let tries_now = $tries + 1
    set tries = "$&tries_now"
    if abs(ratio - 1) lt 0.003
      break
    end
    if $tries ge 5
      echo "ratings: the output did not reach 8 dBm at $ghz GHz"
      quit 1
    end
    set drive = "$&next"
  end
  echo "drive_{$ghz}g_v = $drive"
  write ratings_{$ghz}g.raw
  if $ghz eq 3
    set sweep_drive = $drive
    set sweep_step = $step
    set sweep_stop = $stop
    set sweep_start = $start
  end
end

* 3 GHz drive raised in 0.5 dB steps past 8 dBm, for the output power at which the first
* probed base current reverses; the post script reads each record
set drive = $sweep_drive
set count = 0
repeat 8
  let scratch = $drive * 1.0593
  set drive = "$&scratch"
  let scratch = $count + 1
  set count = "$&scratch"
  alter @vrf[sin] = [ 0 $drive 3g ]
  tran $sweep_step $sweep_stop $sweep_start $sweep_step
  write ratings_3g_sweep{$count}.raw
end
.endc
.end
