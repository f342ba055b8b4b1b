ratings_base_current: attempts
==============================

The row holds the least ratio of mean to quiescent base current of the CE and CB devices of
cells 1 and 4, at 8 dBm output, 3 and 6 GHz, at the fast corner (2.85 V, -40 C), to at least
0.5. The worst device is always cell 1 at 3 GHz. Cell 1 sits at the open far end of the
collector line, so at 3 GHz it has the largest collector swing of the four (peak Vce of its CB
devices 2.17 V against 1.65 V at 6 GHz). At -40 C and the fast corner beta is 2300 to 3000,
so a multiplication factor M - 1 of a few times 1e-4 already cancels most of the base current.

Attempts 1 to 3 changed the core's circuit and ran ``signoff sim signoff/dpa.toml ratings
--corner fast --schematic`` on the tree of commit b1c0ba5 with the one change named, so their
figures are from the schematic core. Attempt 4 changed only the lines, which are never drawn,
and ran on the drawn core. The starting point is the drawn core of b1c0ba5 (``signoff sim
signoff/dpa.toml ratings --corner fast``): least ratio 0.096 (CB of cell 1), CE of cell 1 at
0.78, largest peak Vcb 1.32 V, DC Vce 1.363 V (CE) and 1.241 V (CB).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - CE, cell 1, 3 GHz
     - CB, cell 1, 3 GHz
     - Least ratio
   * - 1
     - CB base divider ratio k from 0.544 to 0.62 (xrtop 3.0 um, xrbot 4.9 um), which moves DC
       voltage from the CB devices to the CE devices
     - 0.28 (peak Vcb 1.11 V)
     - 0.49 (peak Vcb 1.21 V)
     - 0.28
   * - 2
     - k = 0.585 (xrtop 3.28 um, xrbot 4.62 um)
     - 0.43 (peak Vcb 1.08 V)
     - 0.39 (peak Vcb 1.24 V)
     - 0.39
   * - 3
     - k = 0.585 and the CB base feed cut from 2.9 to 1.0 kohm (a stiffer DC feed)
     - 0.63 (peak Vcb 0.95 V)
     - 0.18 (peak Vcb 1.44 V)
     - 0.18
   * - 4
     - the absorber at collector node 1 cut from 800 to 500 ohm, to load node 1 at 3 GHz
     - 0.80 (peak Vcb 0.96 V)
     - 0.13 (peak Vcb 1.33 V)
     - 0.13

Attempts 1 and 2 trade the two devices against each other, and both raise the CE devices'
DC Vce at -40 C and 2.85 V past the 1.4 V BVCEO minimum that the ratings budget holds (1.434 V
with k = 0.62 and 1.402 V with k = 0.585, against 1.363 V now), so neither was kept. The loss
of base current grows by e for about 0.14 V more peak Vcb on the CE devices and about 0.19 V
on the CB devices, and
their two peak Vcb add up to the collector swing at cell 1, which the 8 dBm output fixes. With
the losses of attempt 2 (0.57 and 0.61) the best split leaves both devices near 0.42, short of
0.5. Attempt 3 shows that a stiffer feed makes it worse: 1 kohm grounds the CB base at 3 GHz
(Ca is 1.7 kohm there), so the CB device takes more of the swing. The avalanche current is set
by the device's own Vcb, and the feed only sets how far the base moves, so no feed impedance
restores the ratio. Attempt 4 shows that node 1's swing at a fixed 8 dBm output does not
follow its absorber: the drive rises to make up the lost gain, and cell 1's CB devices still
peak at 1.33 V.

What would reach 0.5 is less swing at cell 1 at 3 GHz, for example a first collector segment
below 200 ohm, which costs gain at the top of the band, or a third device in the stack. Both
change the amplifier's architecture, so the row stays unmet with its best figure.

On the core as drawn now (commit a4feebb, with the mirror's beta helper), the row
reads 0.073 at fast, CB devices of cell 1 at 3 GHz (``signoff sim signoff/dpa.toml ratings
--corner fast``). The same bench was run twice more outside CI on that tree:

* at fast with 85 C (``--at temp=85``): least ratio 0.258 (CB of cell 1, 3 GHz), largest peak
  Vcb 1.39 V;
* at fast over 20 mismatch samples (``--samples 20``): least ratio 0.038 to 0.114 over the
  samples, so no sample reverses its base current, and largest peak Vcb 1.332 V.
