ratings_base_current: npn13G2v CB devices
=========================================

Attempts 7 and 7b of "ratings_base_current: attempts". The eight CB devices of every cell and
the four of the replica became npn13G2v (Nx=1, le=2 um), whose BVCEO minimum is 2.2 V against
the npn13G2's 1.4 V ("SG13G2 Process Specification", section 3.1). In 7b Ca also went from
31 to 61 fF (``xca`` 6.4 um square) to move swing back onto the new CB devices. The core is
drawn with npn13G2 devices, so this ran on the schematic only, as a trial.

Runs, on commit 0f9e6f9 with the ratings bench's drive sweep (commit ec28e5e) and the change
named, schematic core: ``signoff sim signoff/dpa.toml ratings --corner fast --schematic`` and
``signoff sim signoff/dpa.toml sp compression --corner slow --schematic``.

==========================================  ==========  ==============  ==============
Figure                                      Unchanged   npn13G2v CB     and Ca 61 fF
==========================================  ==========  ==============  ==============
Ratio, CE of cell 1, 3 GHz, 8 dBm           0.55        -2.11           -0.58
Ratio, CB of cell 1, 3 GHz, 8 dBm           0.24        3.33            4.44
Peak Vcb, CE / CB of cell 1, 3 GHz (V)      1.03/1.28   1.52/0.99       1.32/1.12
Peak Vce, CE of cell 1, 3 GHz (V)           1.78        2.36            2.17
Row, least ratio at 8 dBm                   0.239       -2.11           -0.58
Least ratio over the 3 GHz drive sweep      0.205       -2.84           -1.13
S21 least at slow (dB)                      11.12       9.32            10.74
Compression at slow (dB)                    0.52        1.09 (missed)   1.01 (missed)
==========================================  ==========  ==============  ==============

The npn13G2v devices keep three to four times their quiescent base current, but their
larger capacitance pulls the CB base along with the collector, so most of the swing lands on
the CE devices, whose base current reverses at 8 dBm. Doubling Ca takes 0.2 V of peak Vcb off
the CE devices and gives back most of the gain, but the CE devices still reverse and
compression stays above 1 dB. A CB device of higher breakdown needs the swing split re-centred
for it and the gain budget worked again, with the core redrawn, so it is left for later work.
