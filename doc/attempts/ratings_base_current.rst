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

Attempts on the core with the beta helper
-----------------------------------------

Each of these three has a record of its own with its runs and figures: "ratings_base_current:
swing split moved toward the CE devices", "ratings_base_current: a CB base network soft at RF
and stiff at DC" and "ratings_base_current: npn13G2v CB devices". The table gathers them.

The four attempts above ran on the core before the beta helper and tried only the divider's
DC split and a stiffer feed. Three more ran on today's core, commit 0f9e6f9 with the ratings
bench's drive sweep (commit ec28e5e), each with the one change named and nothing else.
Each ran ``signoff sim signoff/dpa.toml ratings --corner fast --schematic`` and ``signoff sim
signoff/dpa.toml sp compression --corner slow --schematic``. Only the schematic can take a
change to the drawn core without a redrawn layout, so the figures are the schematic's. The
schematic core reads higher than the drawn one on this row (0.239 against 0.073 at fast), so a
trial has to beat 0.5 on the schematic by a margin before a redraw is worth it.

The sweep raises the 3 GHz drive past the 8 dBm point in eight steps of 0.5 dB and gives the
least ratio over the sweep and the output power at which the first probed base current
reverses, if one does.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - CE, cell 1, 3 GHz
     - CB, cell 1, 3 GHz
     - Row (8 dBm)
     - Least over the sweep
     - S21 least at slow
     - Compression at slow
   * - schematic, unchanged
     -
     - 0.55 (peak Vcb 1.03 V)
     - 0.24 (peak Vcb 1.28 V)
     - 0.239
     - 0.205 at 8.46 dBm, no reversal up to 11.27 dBm
     - 11.12 dB
     - 0.52 dB
   * - 5
     - Ca from 31 to 20 fF (``xca`` 3.65 um square), so the CB base follows the collector
       further and the CE devices take more of the swing
     - 0.26 (peak Vcb 1.11 V)
     - 0.30 (peak Vcb 1.25 V)
     - 0.256
     - -0.43, CE of cell 1 reverses at 9.70 dBm
     - 10.68 dB
     - 0.53 dB
   * - 6
     - A CB base network soft at RF and stiff at DC: 300 ohm in series with an ideal 300 nH,
       in parallel with each cell's 2.9 kohm feed, which gives 270 ohm at DC and about 1.9 kohm at
       3 GHz. The ratings bench's copy of the feed got the same 300 ohm, so the base currents
       are read through 270 ohm.
     - 0.27 (peak Vcb 1.10 V)
     - 0.23 (peak Vcb 1.27 V)
     - 0.231
     - -0.60, CE of cell 1 reverses at 9.55 dBm
     - 11.04 dB
     - 0.50 dB
   * - 7
     - npn13G2v CB devices (Nx=1, le=2 um) in the cells and the replica, Ca unchanged
     - -2.11 (peak Vcb 1.52 V)
     - 3.33 (peak Vcb 0.99 V)
     - -2.11
     - -2.84, CE of cell 1 reversed already at 8 dBm
     - 9.32 dB
     - 1.09 dB (missed)
   * - 7b
     - As 7, with Ca from 31 to 61 fF (``xca`` 6.4 um square), to move swing back onto the
       npn13G2v CB devices
     - -0.58 (peak Vcb 1.32 V)
     - 4.44 (peak Vcb 1.12 V)
     - -0.58
     - -1.13, CE of cell 1 reversed already at 8 dBm
     - 10.74 dB
     - 1.01 dB (missed)

Attempt 5 moves about 80 mV of peak Vcb from the CB to the CE devices of cell 1. The row
rises a little at 8 dBm, because the two devices come closer, but the CE devices now lose
base current faster with drive and reverse at 9.7 dBm, where the unchanged schematic never
reverses up to 11.3 dBm. It also costs 0.44 dB of S21 at slow. A smaller step in Ca would land
both devices near 0.26 at 8 dBm, still half of what the row asks.

Attempt 6 is the best case of such a network, since the 300 nH is ideal and far larger than
any spiral that fits beside a cell. It changes the row by less than 0.01. The avalanche current
is set by the device's own Vcb, and a stiff feed only holds the base's DC, so the ratio stays
where the swing split puts it. The reactive branch also moves some swing onto the CE devices,
which then reverse at 9.55 dBm.

Attempt 7 shows why the npn13G2v devices need more than a swap. Their larger capacitance
pulls the CB base along with the collector, so almost all of the swing lands on the CE
devices (peak Vce 2.36 V), whose base current reverses at 8 dBm. The npn13G2v devices
themselves keep three to four times their quiescent base current. The gain falls 1.8 dB at
slow and compression passes 1 dB. Doubling Ca (7b) takes 0.2 V of peak Vcb off the CE
devices and gives back most of the gain (10.74 dB at slow), but compression stays at 1.01 dB and
the CE devices still reverse. A Ca large enough to split the swing for the
npn13G2v's 2.2 V BVCEO would ground the CB base at RF and cost more gain again.

None of the three reaches 0.5, so none was kept. A CB device of higher breakdown with the
swing split re-centred for it, or a third device in the stack, needs the core redrawn and the
gain budget worked again. That is left for later work, and the row is marked out of reach
with its best figure, the drawn core's 0.0707 at fast in CI's run of 982ee8d (0.073 before
the DAC's output mirror was widened).
