ratings_base_current: swing split moved toward the CE devices
==============================================================

Attempt 5 of "ratings_base_current: attempts". Ca of every cell was cut from 31 to 20 fF
(``xca`` 3.65 um square in ``spice/dpa_cascode.sp``), so the CB base follows the collector
further and the CE devices take more of the collector swing. Nothing else changed.

Runs, on commit 0f9e6f9 with the ratings bench's drive sweep (commit ec28e5e) and the one
change above, schematic core: ``signoff sim signoff/dpa.toml ratings --corner fast
--schematic`` and ``signoff sim signoff/dpa.toml sp compression --corner slow --schematic``.

==========================================  ==========  ==========
Figure                                      Unchanged   Ca 20 fF
==========================================  ==========  ==========
Ratio, CE of cell 1, 3 GHz, 8 dBm           0.55        0.26
Ratio, CB of cell 1, 3 GHz, 8 dBm           0.24        0.30
Peak Vcb, CE / CB of cell 1, 3 GHz (V)      1.03/1.28   1.11/1.25
Row, least ratio at 8 dBm                   0.239       0.256
Least ratio over the 3 GHz drive sweep      0.205       -0.43
First reversal in the sweep                 none        9.70 dBm
S21 least at slow (dB)                      11.12       10.68
Compression at slow (dB)                    0.52        0.53
==========================================  ==========  ==========

About 80 mV of peak Vcb moves from the CB to the CE devices of cell 1. The two devices come
closer at 8 dBm, so the row rises a little, but the CE devices then lose base current faster
with drive and reverse at 9.7 dBm, and S21 falls 0.44 dB. The best split of this kind leaves
both devices near 0.26, half of what the row asks. Not kept.
