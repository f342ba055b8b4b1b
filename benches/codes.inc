* code inputs at the reset code 16, moved by the trim search with alter
vd4 d4 0 dc {vddl}
vd3 d3 0 dc 0
vd2 d2 0 dc 0
vd1 d1 0 dc 0
vd0 d0 0 dc 0
