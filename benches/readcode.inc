* Cell current at $readcode, read in a transient from the operating point at code 16: the code
* steps at 20 ns with the clock held low, and the current is averaged from 1.1 us, once it has
* settled, to 1.4 us, into $reading. The bench's clock is restored for what follows.
set trimcode = 16
.include setcode.inc
alter @vclk[pulse] = [ 0 $vlogic 1 0.5n 0.5n 49.5n 100n ]
stop when time > 20n
tran 1n 1.4u 0 5n
set trimcode = "$readcode"
.include setcode.inc
delete all
resume
cellcurrent
meas tran scratch avg cells from=1.1u to=1.4u
set reading = "$&scratch"
alter @vclk[pulse] = [ 0 $vlogic 50n 0.5n 0.5n 49.5n 100n ]
