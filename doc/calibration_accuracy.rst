Calibration accuracy under mismatch
===================================

The calibration never measures the cells. It trims the DAC until the replica's drop across
R_rep crosses the drop of the tgt current (a copy of IREF) across R_tgt, and the cells follow
the replica at 8:1 through the shared mirror node. The calibrated cell current is therefore

   I_cells = 480 IREF (1 + cells) (1 + comparator) (1 + sense) (1 + tgt) (1 + quantisation)

and each random part adds to the spread after calibration. Calibration only helps if these
parts together stay below the untrimmed spread. The design review of the first whole circuit
(finding V1) showed that they did not, with 2.9 % sigma calibrated against 1.9 % untrimmed.

================  =======================================================================
Part              What it is
================  =======================================================================
cells             cell current against 8 times the replica current, at the final code
comparator        comparator input offset at its trip point, over the tgt sense voltage
sense             R_tgt against 60 R_rep, trim included (half an LSB high by design)
tgt               tgt sink current against the nominal 50 uA of IREF
quantisation      replica current at the final code against the current at the trip point
================  =======================================================================

The split testbench
-------------------

``benches/split.sp`` places ``dpa_top`` exactly as the ``icq`` testbench does, so its kit
devices draw their mismatch in the same order and sample k is the same chip in both. It runs
the same trim search, reads the cell current, the replica current (the sum of the R_rep units'
currents, since the preamplifier draws no gate current) and the tgt current at the final code,
and then finds the comparator's trip point with a current source on the ``rep`` node. The trip
point is found in two steps: secant steps on operating points until the latch inputs cross,
then eight latch decisions (each a 240 ns transient, as in the trim) within 1.5 % of the sense
voltage around that point. The offset is v(tgt) - v(rep) at the trip point. ``latch_share_mv``
is the part of it that the decisions add to the DC crossing, and ``window_ok`` is 0 when the
trip point lies outside the window.

The five parts multiply back to the calibrated error: ``parts_pct`` and ``calibrated_pct``
agree within 0.003 % in every sample. The cell currents agree with the ``icq`` testbench run on
the same seed sample by sample.

Each run prints the parts as ``name = number`` in percent. ``signoff sim`` writes only rows
to ``spec/values.csv``, and the split has no row, so ``benches/split_sigma.py`` takes the
sigmas from the runs' logs under ``spec/split``. Both steps are one target::

   make split SPLIT_OPTIONS=--schematic

The option is needed while the drawn core lags behind its schematic (see below).

The fix
-------

**Cells against the replica.** The kit spreads every npn13G2 instance's area by 10 % whatever
its size, and at 0.75 mA a device's current moved by about 3 % for it, more than the 2.6 mV of
Vbe alone would give, because the area factor also scales the device's own resistances and its
high-injection knee. The replica had only four instances against the cells' 32. ``dpa_ce``, the
CE unit shared by the cells, the replica and the mirror reference, is now two separate devices
of 0.375 mA each, each with its own rppd. Every ratio of the design stays as it was (32:1 into
the cells, 4:1 into the replica, the same feed drops), because all three are built of the same
unit. The replica now has eight instances against 64 and the mirror reference two.

Each extra instance adds about 4 fF of junction and Miller capacitance to the cell input, which
lowers the share of the base line's voltage that reaches the CE bases through Cb. With the
degeneration kept at 120 mV, S21 at the slow corner fell by 1.2 dB, so the degeneration is
about 110 mV (290 ohm a device), at a small cost in the cells' part. The emitter resistors are
4 um wide, so their own spread stays small beside the devices'.

**Comparator.** The sense voltage is 360 mV (R_rep of six 714 ohm units in parallel, R_tgt of
ten in series), so every offset counts a third as much. At slow_cold and 2.55 V the replica's
collectors then sit 0.05 V below the CB base rail (``rep_to_bcb_v`` of ``split --corner
slow_cold --samples 0 --schematic``), so the CB devices run near zero collector-base bias. An
operating-point sweep of an extra sink on ``rep`` at slow_cold showed the replica current
moving by less than 1e-5 down to 0.2 V of forward bias on those collectors, so the replica
keeps its headroom. The input pair is a large HV NMOS pair (w=800u l=2u a side) near weak
inversion, whose threshold spread is 0.18 mV a side against 0.9 mV for the eight HBTs it
replaces. It draws no base current, so a trim of about 40 ohm gives the same threshold as
before. The loads are 17 kohm (0.7 V drop, gain 12 to 18), the followers four devices a side,
and the level-shift dividers wide resistors with a ratio of 0.47, which keeps the latch inputs
at 0.54 to 0.62 V over the corners (``comp`` testbench). The StrongARM latch is unchanged.
Its offset, divided by the gain ahead of it, is now the largest part of the comparator's.

Device sizes
~~~~~~~~~~~~

=====================  ===========================================================================
Block                  Devices
=====================  ===========================================================================
``dpa_ce``             2 npn13G2 Nx=1, each with its own rppd w=4u l=4.2u (about 290 ohm)
cell CE devices        8 ``dpa_ce`` (16 npn13G2, 16 rppd), 6 mA
replica                4 ``dpa_ce`` (8 npn13G2) and 4 CB npn13G2 Nx=1, 3 mA
mirror reference       1 ``dpa_ce`` (2 npn13G2) in ``dpa_bias``, unchanged netlist
sense resistors        16 rppd w=4u l=10.7u; trim rppd w=4u l=0.35u
preamplifier           sg13_hv_nmos w=800u l=2u ng=40 a side; loads rppd w=4u l=268u
level shift            4 npn13G2 Nx=1 a side; dividers rppd w=4u l=123u over w=4u l=109u
=====================  ===========================================================================

Results
-------

The figures in this section up to "Corners and RF" are from the schematic core
(``--schematic``), run while the drawn core still had the earlier devices. "Before" is the
cells, replica and comparator of commit ee547de, run from a copy of the tree with the same
testbenches, and "after" is this change. Both use the base and collector lines of that commit.
The extraction is capacitance only, so the extracted core has the same DC as its schematic.
Its devices are numbered in another order, though, so sample k of the extracted core draws
its mismatch differently and is another chip; the last table of this section is from the
drawn core.

Split on the CI seed (20 samples at tt, sigma in %), from ``signoff sim signoff/dpa.toml split
--corner tt --samples 20 -j 4 --schematic`` and ``python3 benches/split_sigma.py OUT/spec``:

=============================  ========  =======
Part                           Before    After
=============================  ========  =======
cells against 8 x replica      1.69      0.77
comparator offset              1.35      0.20
sense ratio and trim           0.19      0.09
tgt copy of IREF               0.70      0.68
quantisation                   0.30      0.26
calibrated                     2.38      1.00
comparator offset (mV)         1.62      0.72
=============================  ========  =======

Calibrated cell current over the same 20 samples, from ``signoff sim signoff/dpa.toml icq
--corner tt --samples 20 -j 4 --schematic`` (the split testbench gives the same currents):

=======================  ======================  ======================
Figure                   Before                  After
=======================  ======================  ======================
sigma                    0.571 mA (2.38 %)       0.241 mA (1.00 %)
least                    23.061 mA (sample 14)   23.695 mA (sample 18)
greatest                 24.773 mA (sample 3)    24.515 mA (sample 13)
untrimmed sigma          0.562 mA (2.34 %)       0.487 mA (2.03 %)
samples outside          0 of 20                 0 of 20
=======================  ======================  ======================

The tgt copy of IREF is now the second largest part. It comes from the DAC's copy devices and
is not changed here.

Two further draws of the ``icq`` testbench, run once each after the design was frozen and not
used to tune it (``--seed 2`` and ``--seed 3``, otherwise as above):

=======  ====================  ==========  ===========  ===============
Seed     Calibrated sigma      Least (mA)  Greatest     Outside
=======  ====================  ==========  ===========  ===============
2        0.238 mA (0.99 %)     23.661      24.405       0 of 20
3        0.357 mA (1.49 %)     23.551      24.841       0 of 20
=======  ====================  ==========  ===========  ===============

Seed 3 gives 1.49 % calibrated against 1.43 % untrimmed. Its untrimmed spread happens to be
narrow, and the parts above add up to about 1.2 %, which a 20-sample estimate can miss by that
much. In sample 30018 of seed 3 the operating point at 2.38 V (the low-supply search of the
``icq`` testbench, after the main search) failed gmin stepping, source stepping and the
transient operating point, with NaN node voltages. That sample has no low-supply figure, and
``signoff sim`` counts the run as failed. Its calibrated current was printed before and is
counted above. The earlier circuit stalls in the same place (CI seed, samples 7 and 13,
stopped after 9 to 11 minutes in true gmin stepping), so the cause is not this change. The
low-supply search now has a bench of its own (see the design failures).

On the drawn core, extracted, the ``icq`` testbench over the CI seed's 20 samples
(``signoff sim signoff/dpa.toml icq --corner tt --samples 20 -j 7 --out build/me/icq20``)
gives a calibrated current of 23.452 to 24.474 mA (sample 13 lowest), none outside the
window, against 23.663 to 25.266 mA untrimmed. The split on the same
draw (``make split``, which runs ``signoff sim signoff/dpa.toml split --corner tt --samples 20
-j 4 --out build/split`` and ``python3 benches/split_sigma.py build/split/spec``) gives the
same currents sample by sample:

=============================  ===============
Part (drawn core, CI seed)     Sigma (%)
=============================  ===============
cells against 8 x replica      0.97
comparator offset              0.24
sense ratio and trim           0.11
tgt copy of IREF               0.77
quantisation                   0.31
calibrated                     1.32
comparator offset (mV)         0.84
=============================  ===============

This draw is wider than the schematic's (1.32 % against 1.00 %) in the cells' and the tgt
parts, and 20 samples estimate a sigma only to about 16 %.

Corners and RF
~~~~~~~~~~~~~~

At each corner without mismatch (``icq --corner tt,slow,slow_cold,fast --samples 0
--schematic``) the final code stays inside the DAC's range:

==========  =====================  ======================  ==================
Corner      Untrimmed (mA)         Calibrated (mA)         Final code
==========  =====================  ======================  ==================
tt          24.434 / 24.543        23.968 / 24.071         14 / 14
slow        22.466 / 22.745        24.153 / 24.050         24 / 22
slow_cold   24.327 / 24.454        24.094 / 23.982         15 / 14
fast        25.639 / 25.620        23.916 / 24.139         9 / 10
==========  =====================  ======================  ==================

Each cell gives before / after. The RF rows, from ``sp --corner slow,fast`` and ``compression
--corner slow``, all with ``--schematic``:

==========================  ===============  ===============
Figure                      Before           After
==========================  ===============  ===============
S21 least, slow (dB)        10.79            10.39
S21 least, fast (dB)        13.11            13.41
S22 greatest, slow (dB)     -8.30            -9.68
S22 greatest, fast (dB)     -11.16           -11.83
mu least, fast              1.0081           1.0081
S11 greatest, slow (dB)     -12.34           -10.99
compression, slow (dB)      0.408            0.471
==========================  ===============  ===============

S21 at slow falls by 0.4 dB and S11 at slow rises by 1.3 dB because of the larger cell input.
The base line's Cb in that commit was sized for a cell input of 97 fF with its extracted
wiring, and the cell's devices now add about 35 fF to it. The lines were then re-centred on
the redrawn, extracted core (design notes), and the README gives the RF rows of CI on it.

Design failures
---------------

The trip point from a DC sweep was 6 % off at the typical corner
   A ``dc`` sweep of the probe current ignores the testbench's nodesets, and its first point
   settled in another state of the bias loops, from which it crept back over many steps.
   The split now finds the crossing by secant steps on operating points.

Two devices per unit at 120 mV of degeneration cost 1.2 dB of S21 at the slow corner
   The cell input grew from 45 to 80 fF (an AC run of one cell at slow), so the Cb divider
   passed less of the line voltage. The degeneration was cut to about 110 mV, which gave
   the gain back.

The MOS input pair first gave a preamplifier gain of only 7 to 9
   At w=200u l=4u it ran in moderate inversion. At w=800u l=2u it is near weak inversion
   and gives 12 to 18 (``comp`` testbench at the four corners).

The latch inputs fell to 0.47 V at slow_cold
   The larger load drop lowered the followers, and with the old 0.41 dividers the StrongARM
   inputs sat near its threshold. In one trial the ``comp`` transient stopped at slow_cold
   with a too-small time step at a follower. The dividers are now 0.47, which puts the latch
   inputs back at 0.54 to 0.62 V.

The split's first version could not run on the drawn core
   It read the replica's devices by name, and extraction renames the devices inside
   ``dpa_core``. The replica current is now read from the R_rep units in ``dpa_comp``, which
   is not drawn.

The low-supply search hung on some mismatch samples
   After the main search, the ``icq`` testbench searched again with VCC at 2.38 V. The first
   operating point there stayed in gmin stepping for many minutes on samples 9 and 13 of the
   CI seed on the drawn core (and on sample 30018 of seed 3 it failed with NaN node
   voltages), which would have timed out CI's mismatch row. Moving bcb's operating-point
   guess with the supply (by alterparam and reset) did not help sample 9, so the cause is
   not found. 2.38 V is within the mismatch spread of the ``vcc_ok`` trip, so a comparator
   at its threshold is one suspect. The low-supply case moved to its own testbench
   (``icq_low``), at first at the four corners only.

   The hang is the simulator's, and the search needs no operating point with VCC up.
   ``icq_low`` now solves one operating point with VCC at zero, ramps VCC to 2.38 V in a
   transient, and runs the whole search in that transient (``benches/trim_tran.inc``). The
   clock keeps the latch deciding, and the run stops every 0.5 us (``stop when time``), reads
   the decision, alters the code sources and resumes, which keeps the mismatch sample. After
   the last bit VCC returns to the corner's level through a 0.1 us filter, and the current is
   averaged from 4.3 to 4.6 us. The bias settles to 0.05 LSB in 0.3 us after a code step (the
   ``vcc_ramp`` run at slow_cold). One run takes about 2 minutes, and the row
   ``icq_cal_low_supply_mismatch`` holds the case over the 20 samples. Sample 9 ends on code
   15 at 24.56 mA and sample 13 on code 16 at 23.66 mA, 23.62 to 24.71 mA over the 20 samples
   (``signoff sim signoff/dpa.toml icq_low --corner tt --samples 20`` on b1c0ba5), and no run
   falls back to ngspice's transient operating point.

Open items
----------

The tgt copy of IREF (0.68 %) is now the second largest part of the calibrated error, after
the cells against the replica.
