dac_headroom: DAC output current into mref against VCC, codes 0, 16 and 31
.include ../spice/dpa_core.sp
.include ../spice/dpa_lines.sp
.include ../spice/dpa_dac.sp
.include ../spice/dpa_enable.sp
.include supplies.inc
.include codes.inc

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

* core and lines as in dpa_top, so mref carries its real load
xcore in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4 out1 out2 out3 out4 rep mref vcc_bias 0 dpa_core
xlines rfin rfout vcc in1 in2 in3 in4 ce1 ce2 ce3 ce4 em1 em2 em3 em4 out1 out2 out3 out4 0 dpa_lines
xdac vcc vddl iref d4 d3 d2 d1 d0 en en_vcc off_vcc mref tgt 0 dpa_dac
* EN high: the block on
ven en 0 {vddl}
xenable vcc vddl en en_vcc off_vcc vcc_bias 0 dpa_enable

* The comparator and vcc_ok are left out, because an operating point with vcc_ok at its
* threshold can hang in gmin stepping. R_tgt and R_rep stand in for the comparator's inputs.
rtgt vcc tgt 7.2k
rrep vcc rep 120

* reference current, with the source's own 1 Mohm and 0.2 pF
iiref 0 iref 50u
rleak iref 0 1meg
cleak iref 0 0.2p

* operating point guesses, as in the trim benches
.nodeset v(mref)=2.0 v(xcore.bce)=0.95 v(xcore.refc)={0.83*vdd - 1.15} v(xdac.xbody.sum)={vdd - 1.1}
.nodeset v(xcore.bcb)={0.83*vdd} v(xdac.vb)=0.85 v(xdac.x)=0.7 v(iref)=0.12

* The sweep runs from 2.38 V, the lowest vcc_ok trip over the corners and the trim voltage of
* icq_low, to 2.85 V in 10 mV steps, one operating point each. A dc sweep would drop the
* nodesets.
.control
op
let scratch = v(vddl_source)
set vlogic = "$&scratch"
setplot const
let volts = vector(48) * 0.01 + 2.38

foreach trimcode 0 16 31
.include setcode.inc
  let current = vector(48)
  let point = 0
  while point lt 48
    let scratch = volts[point]
    alter vvcc dc = $&scratch
    op
    let scratch = @n.xdac.xbody.xmpo.nsg13_hv_pmos[ids]
    set idac = "$&scratch"
    let scratch = v(vcc) - v(mref)
    set headroom = "$&scratch"
    setplot const
    let current[point] = abs($idac)
    if point eq 0
      echo "headroom_lowest_v_code$trimcode = $headroom"
    end
    let point = point + 1
  end

  * table, then the rise from 2.38 V to 2.55 V and to 2.85 V
  let point = 0
  while point lt 48
    let scratch = volts[point]
    set vccnow = "$&scratch"
    let scratch = 1e6 * current[point]
    echo "sweep code $trimcode vcc $vccnow idac_ua $&scratch"
    let point = point + 1
  end
  let scratch = 1e6 * current[0]
  echo "idac_ua_code$trimcode = $&scratch"
  let scratch = 100 * (current[17] / current[0] - 1)
  echo "rise_to_255_pct_code$trimcode = $&scratch"
  let scratch = 100 * (current[47] / current[0] - 1)
  echo "rise_to_285_pct_code$trimcode = $&scratch"
end
.endc
.end
