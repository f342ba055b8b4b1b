ratings_base_current: a CB base network soft at RF and stiff at DC
===================================================================

Attempt 6 of "ratings_base_current: attempts". Each cell's 2.9 kohm CB base feed got a
branch of 300 ohm in series with an ideal 300 nH in parallel, which gives 270 ohm at DC and
about 1.9 kohm at 3 GHz. The ideal inductor makes this the best case of such a network, since
no spiral of that size fits beside a cell. The ratings bench's copy of the feed got the same
300 ohm, so the base currents are read through 270 ohm.

Runs, on commit 0f9e6f9 with the ratings bench's drive sweep (commit ec28e5e) and the one
change above, schematic core: ``signoff sim signoff/dpa.toml ratings --corner fast
--schematic`` and ``signoff sim signoff/dpa.toml sp compression --corner slow --schematic``.

==========================================  ==========  ===============
Figure                                      Unchanged   Stiff DC feed
==========================================  ==========  ===============
Ratio, CE of cell 1, 3 GHz, 8 dBm           0.55        0.27
Ratio, CB of cell 1, 3 GHz, 8 dBm           0.24        0.23
Peak Vcb, CE / CB of cell 1, 3 GHz (V)      1.03/1.28   1.10/1.27
Row, least ratio at 8 dBm                   0.239       0.231
Least ratio over the 3 GHz drive sweep      0.205       -0.60
First reversal in the sweep                 none        9.55 dBm
S21 least at slow (dB)                      11.12       11.04
Compression at slow (dB)                    0.52        0.50
==========================================  ==========  ===============

The CB devices' ratio does not move. The avalanche current is set by the device's own Vcb,
and a stiff feed only holds the base's DC, so the ratio stays where the swing split puts it.
The reactive branch also shifts some swing onto the CE devices, which then reverse at
9.55 dBm. Not kept.
