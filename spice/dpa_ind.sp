* dpa_ind: lumped inductor with the loss of an on-chip spiral
* Q is 20 at 12 GHz. Series metal resistance is 0.4 ohm/nH and the rest of the loss
* is a parallel resistor, so a choke drops little DC.

.subckt dpa_ind a b l=1n
* winding
lw a m {l}
* metal, 0.4 ohm per nH
rs m b {0.4e9*l}
* substrate and skin loss, Q = 20 at 12 GHz with the series part
rp a b {1.687e12*l}
.ends dpa_ind
