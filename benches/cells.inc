* total cell current: the choke carries all of it, in its winding and its loss resistor
.control
alias cellcurrent let cells = i(l.xtop.xlines.xch.lw) + (v(vcc) - v(xtop.xlines.nout)) / @r.xtop.xlines.xch.rp[resistance]
.endc
