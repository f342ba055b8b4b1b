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
then eight latch decisions (each a 240 ns transient) within 1.5 % of the sense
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

Drift over temperature
----------------------

The search runs once, at power-up, and the die then warms by up to 125 K while the radar
transmits. The code stays where the search left it, so the current read later is the
trimmed current times the drift of the chain from IREF to the cells at a fixed code. The
trim point itself hardly moves, because R_rep and R_tgt are both rppd and the tgt sink is a
copy of IREF, so only the chain behind the code matters.

The drift testbench
~~~~~~~~~~~~~~~~~~~

``benches/drift.sp`` holds code 16 and reads each stage of the chain at 27, -40 and 85 C,
moving the temperature with ``option temp`` inside one run, so all three readings are the
same chip. Each stage is taken against the one before it:

==================  ==============================================================
Ratio               What it is
==================  ==============================================================
tgt / IREF          tgt sink current (R_tgt's chain current) against IREF
DAC / IREF          DAC output current (the output PMOS's drain current)
reference / DAC     the mirror reference's collector current against the DAC's
cells / reference   total cell current against the reference's collector current
replica / cells     replica current (the R_rep units' sum) against the cells
trip / tgt          replica current at the comparator's trip against 60 x tgt
==================  ==============================================================

The trip point is the DC crossing of the latch inputs, found by secant steps on a current
sink at ``rep`` as in the split testbench, without the latch decisions. The bench reads the
reference's devices by name, so it runs on the core's schematic::

   signoff sim signoff/dpa.toml drift --corner tt --samples 0 --schematic

It also prints the DAC's headroom (VCC less ``mref``) and the overshoot of the base node to a
20 uA step into ``mref``, which shows the mirror loop's settling.

Cause
~~~~~

Drift in percent against 27 C at code 16, tt, no mismatch. "Before" is commit c98ba86, which
added the bench to the earlier circuit, and "after" is this branch before merge:

==================  ==========  ======  ======  ==========  ======  ======
Ratio               Before 27C  -40 C   85 C    After 27C   -40 C   85 C
==================  ==========  ======  ======  ==========  ======  ======
tgt / IREF          1.0036      -0.05   +0.07   1.0036      -0.05   +0.07
DAC / IREF          16.00       -0.05   +0.07   15.34       -0.13   +0.14
reference / DAC     0.9529      +2.26   -1.95   1.0000      0.00    0.00
cells / reference   32.27       0.00    +0.03   32.19       +0.04   -0.02
replica / cells     0.12508     -0.03   +0.02   0.12508     -0.03   +0.02
trip / tgt          1.0057      +0.02   -0.02   1.0057      +0.02   -0.02
cells (mA)          24.54       +2.22   -1.86   24.63       -0.08   +0.11
==================  ==========  ======  ======  ==========  ======  ======

Almost all of the drift was in one stage, the reference against the DAC. The reference was
diode connected, and the DAC's current also fed the bases of the 32 cell units, the four
replica units and the reference itself, 74 devices in all. That share was 4.7 % at 27 C, and
it moved with beta (2.5 % at -40 C, 6.6 % at 85 C, and 8 % to 11 % at the slow corner). The
DAC's output mirror and the comparator's trip point move by less than 0.1 %.

The fix
~~~~~~~

The bases now hang on their own node, ``bce``, driven by an HV NMOS follower from the
reference's collector (``mref``). The follower draws no gate current, so the reference takes
all of the DAC's current at every temperature. Its source sits about 1.1 V below ``mref``
because of body effect, which lifts ``mref`` to about 2 V. At that Vce the reference's own
devices went into avalanche (see the design failures), so an HV NMOS cascode with its gate on
the CB base rail ``bcb`` now sits between ``mref`` and the reference. It holds the
reference's collector near 1.06 V (a Vce of 0.94 V at tt, as before the change, against the
cells' 1.23 V), and it follows ``bcb`` with the supply as the cells' CE collectors do.

Removing the base share raised code 16 by 4.7 % at tt and by up to 8 % at slow, so the DAC's
output mirror is now 8:77 (0.96 of the old 1:10). Code 16 then gives 24.46 to 24.79 mA over the
four corners (``drift`` at each corner, 27 C and -40 C readings), against 22.47 to 25.64 mA
before, so the code range keeps its margin at both ends. The higher ``mref`` leaves the DAC's
output 0.39 V at slow_cold (2.55 V, -40 C), so its fingers run at 10 uA for a vdsat of 0.25 V
(it was 0.39 V at 27 uA a finger).

The mirror is now a loop through the follower, and the cells' base feeds put about 1.2 pF on
``bce``. To keep that pole above the loop's unity gain, ``bce`` has no capacitor of its own,
the follower runs at about 0.3 mA with a 4 kohm bleed, and the capacitor on ``mref`` grew from
2.4 to 4.1 pF. The base node overshoots a 20 uA step into ``mref`` by 3.3 % at fast (-40 C),
against 0.5 % for the old diode-connected reference (the same step on c98ba86) and 25 % for
the first version of the helper.

============  ===============================================================================  ==========
Block         Device                                                                           Drawn core
============  ===============================================================================  ==========
``dpa_bias``  new port ``bce``: ``.subckt dpa_bias vcc mref bce bcb gnd``                      yes
``dpa_bias``  ``xref`` collector moved from ``mref`` to a new net ``refc``                     yes
``dpa_bias``  new ``xmc`` sg13_hv_nmos w=160u l=1u ng=16 (d mref, g bcb, s refc, b gnd)        yes
``dpa_bias``  new ``xmh`` sg13_hv_nmos w=160u l=1u ng=16 (d vcc, g mref, s bce, b gnd)         yes
``dpa_bias``  new ``xrbl`` rppd w=2u l=29u from ``bce`` to ``gnd``                             yes
``dpa_bias``  ``xrf1``, the top of the reference's feed chain, moved from ``mref`` to ``bce``  yes
``dpa_bias``  ``xcmref`` on ``mref`` from cap_cmim 40 x 40 um to 52 x 52 um                    yes
``dpa_core``  the cells' and the replica's CE feeds moved from ``mref`` to ``bce``             yes
``dpa_dac``   ``xmpd`` w=64u ng=8 and ``xmpo`` w=616u ng=77, l=2u as before                    no
============  ===============================================================================  ==========

The ports of ``dpa_core`` and the CB base feeds (``xrfcb``) are unchanged. The benches'
operating-point guesses name ``xtop.xcore.bce`` and ``xtop.xcore.refc``, so ``refc`` is a port
of ``dpa_bias`` and both nets are labelled in the drawn core. The figures of this section come
from the core's schematic (``--schematic``), run before the core was drawn with these devices.
The README's results give the same rows on the drawn core.

Rows
~~~~

``benches/icq_temp.sp`` runs the trim search of the ``icq`` testbench at -40 C, reads the cell
current there and at 85 C, then searches again from code 16 at 85 C and reads at 85 C and at
-40 C, all in one run and without reset. It prints ``icq_cold_read_hot_ma`` and
``icq_hot_read_cold_ma`` for the rows ``icq_cal_cold_read_hot`` and ``icq_cal_hot_read_cold``
(22.56 to 25.44 mA), and the drift against the reading at the trim temperature for the
stretch rows ``icq_temp_drift_cold_to_hot`` and ``icq_temp_drift_hot_to_cold`` (+-3 %). The rows
run at ``tt`` over the 20 mismatch samples of the CI seed.

From ``signoff sim signoff/dpa.toml icq_temp --corner tt --samples 20 -j 2 --schematic``:

==============================  =========================  ==========================
Figure                          Before (c98ba86, no        After (this branch)
                                mismatch)
==============================  =========================  ==========================
trimmed at -40 C, read at 85 C  23.167 mA (-3.94 %)        23.479 to 24.676 mA
trimmed at 85 C, read at -40 C  25.088 mA (+4.15 %)        23.401 to 24.570 mA
drift, cold to hot              -3.94 %                    -0.77 to +0.81 %
drift, hot to cold              +4.15 %                    -0.83 to +0.78 %
==============================  =========================  ==========================

The "before" column is one run without mismatch (``--samples 0``), because the 20-sample run
of the earlier circuit was not repeated here. The design review found sample 13 of the
same seed, trimmed cold, at 22.570 mA hot. After the fix the lowest reading is 23.401 mA
(sample 14, trimmed hot and read cold). One run takes about 2 minutes (37.5 CPU minutes for
the 20, two at a time on a shared machine).

The trim at -40 C is the hard part for the simulator. Without guesses for ``refc`` and the
DAC's mirror gate ``sum``, four of the 20 samples failed every fallback at one of the cold
decisions (dynamic and true gmin stepping, source stepping and the transient operating
point). With them every run completed, but four samples (1, 2, 11 and 13) still reached
ngspice's transient operating point once or twice at -40 C. The search now solves one
operating point, at code 16, and reaches every other code in a transient ("Run time and
convergence"), which settles each code for 1 us. In CI's run of 982ee8d no sample reaches
the transient operating point.

Other figures
~~~~~~~~~~~~~

Before is the tree of c98ba86, after is this branch, both with ``--schematic``:

============================================  =========  =========
Figure (bench, corner)                        Before     After
============================================  =========  =========
S21 least, dB (``sp``, slow)                  11.171     11.117
S22 greatest, dB (``sp``, slow)               -9.022     -9.189
mu least (``sp``, fast)                       1.0081     1.0081
mu least above 0.5 GHz (``sp``, slow)         1.0140     1.0140
S11 greatest, dB (``sp``, slow)               -11.335    -11.340
IREF loop phase margin (``iref_loop``, fast)  64.98 deg  64.88 deg
============================================  =========  =========

The calibration rows after the change, with ``--schematic`` on this branch (the earlier
circuit's figures are CI's, on the extracted core, from the README of commit 1949436):

==============================================  ======================  ===================
Row (bench)                                     Before (CI, extracted)  After (schematic)
==============================================  ======================  ===================
``icq_cal_mismatch`` (``icq``, tt, 20 samples)  23.452 to 24.474 mA     23.440 to 24.621 mA
``icq_untrimmed_mismatch``                      23.663 to 25.266 mA     23.657 to 25.561 mA
calibrated, four corners (``icq``)              23.98 to 24.14 mA [1]   23.910 to 24.005 mA
``icq_cal_low_supply`` (``icq_low``)            24.050 to 24.386 mA     24.150 to 25.387 mA
``cell_to_replica`` (``core``, core.toml)       0.9986 to 0.9998        0.99853 to 0.99985
``icq_trim_repeat`` (``icq``, 20 samples)       0.00019 %               0.00020 %
==============================================  ======================  ===================

[1] CI's ``icq_cal`` row, from the ``system`` bench.

``icq_cal_low_supply`` is now 25.387 mA at slow_cold, 0.05 mA inside the window. The search
at 2.38 V ends on code 20 there, against 14 at 2.55 V, because the helper lifts ``mref`` by
about 1.1 V and the DAC's output PMOS is then at the edge of saturation at 2.38 V (see the
design failures). The ``system`` bench ran at tt only (``--schematic``, 631 s on the shared
machine): 48 calibration cycles, code 13, 23.910 mA, 79.359 mW and 12.819 dB at 6 GHz, and
23.910 mA in the VCC-ramp case, against CI's 48 cycles, 23.982 to 24.139 mA, 79.183 mW and
12.279 dB on the extracted core. ``system`` at the other corners, ``compression`` and
``ratings`` were not run with the new bias.

Run times on a machine shared with other work, one thread a run: ``drift`` 31 to 44 s,
``icq_temp`` about 2 minutes a run, ``icq`` with 20 samples 423 s on two cores, ``icq_low``
at four corners 100 s on two cores.

Design failures
~~~~~~~~~~~~~~~

The follower alone took 12 % off the cells
   With the reference's collector on ``mref`` at 1.97 V, its Vcb was about 1 V. Avalanche
   then reversed its base current (-0.40 uA against +0.46 uA in a cell device), and
   self-heating put it 3.3 K above the cell devices. Cells against the reference fell from
   32.27 to 28.25. The cascode from ``bcb`` brings the reference back to the cells' Vce range.

The first cascode saturated the reference
   At w=20u the cascode's Vgs was 1.62 V with body effect, which left the reference at a Vce
   of 0.50 V with its base-collector junction 0.34 V forward. At w=160u its Vgs is 1.18 V and
   the reference sits at 0.94 V.

The operating point at -40 C failed with the old guess for ``mref``
   ``top.inc`` guessed 1.05 V for ``mref``, which now sits near 2 V. With the follower off
   at that guess every HBT starts without current, and at slow_cold the drift testbench's
   cold operating point failed gmin stepping, source stepping and the transient fallback.
   The guesses are now 2.0 V for ``mref`` and 0.95 V for ``bce``.

The first helper rang
   With 0.6 pF on ``bce`` and a 50 uA bleed, the base node overshot a step into ``mref`` by
   25 % at fast (-40 C), because the follower's 1/gm and the cells' feeds made a pole near the
   loop's unity gain. Without the capacitor, and with 3.0 pF on ``mref``, it was 16 %. The
   bleed of 0.24 mA and 4.1 pF on ``mref`` give 3.3 %.

Four trim searches at -40 C failed under mismatch
   See "Rows" above. The guesses for ``refc`` (0.83 VCC - 1.15 V) and ``sum``
   (VCC - 1.1 V) fixed them.

The low-supply trim at slow_cold moved to the window's edge
   With the old 1:10 DAC mirror (27 uA a finger) the output had 0.37 V at slow_cold and -40 C
   against a vdsat of 0.39 V. The 8:77 mirror at 10 uA a finger brings vdsat to 0.25 V, but at
   2.38 V the output has only about 0.22 V (0.39 V at 2.55 V less the supply step), so the
   low-supply search still ends 6 codes high
   (25.387 mA when read at 2.55 V). Shorter fingers (16:154 at l=1u, 5 uA each) brought it to
   24.416 mA (code 16), but the drift testbench's first operating point at slow_cold then
   failed every fallback, also with a better guess for ``sum``, so the 8:77 mirror stays.

The drift testbench divided by zero
   At 85 C the replica current at code 16 sat exactly at the trip point, so two secant steps
   gave the same input and the next step divided by zero. The secant now stops when the input
   no longer moves.

Headroom at the vcc_ok trip
---------------------------

In a slow power-up the trim search can run anywhere between the lowest ``vcc_ok`` trip and the
supply's minimum, and the code it picks is then frozen while VCC rises. Every current source in
the trim path must therefore give the same current at the trip as at the supply, at the cold
corner too, where Vbe and Vgs are largest. The trip itself stays where it was. From a slow VCC
ramp in the ``bias`` testbench (``signoff sim signoff/dpa.toml bias --corner
tt,slow,slow_cold,fast``, on the circuit of 0f9e6f9):

==========  ===========  ===========
Corner      Supply (V)   Trip (V)
==========  ===========  ===========
tt          2.70         2.406
slow        2.55         2.439
slow_cold   2.55         2.397
fast        2.85         2.377
==========  ===========  ===========

``icq_low`` trims at 2.38 V at every corner, the lowest of these, which at slow_cold is 17 mV
under that corner's own trip.

Cause
~~~~~

The beta helper's follower drives the reference's bases from ``mref``, one Vgs of about
1.1 V below it, so ``mref`` sits near 2.15 V at slow_cold. The DAC's output PMOS ``xmpo`` ran at
10 uA a finger with a vdsat of 0.255 V, and at 2.38 V it had only 0.231 V (code 16). It was
in triode there, so the DAC's current rose by 3.9 % from 2.38 to 2.55 V, more at higher codes,
and the low-supply search ended on a high code. Trimmed at 2.38 V and read at 2.55 V, five of
eight mismatch samples at slow_cold ended above 25.44 mA (design review, finding X1).

The fix
~~~~~~~

The output mirror is now 32:308 fingers of w=8u l=2u, the same 8:77 ratio at a quarter of the
current density (2.5 uA a finger). The fingers then run in moderate inversion with a vdsat of
0.15 V at slow_cold, against 0.22 V of headroom at 2.38 V and code 16. The change stays inside
the DAC, which is not drawn. The two other ways out were set aside. A lower ``mref`` needs a
change of the follower or the reference inside the drawn core. A trip raised far enough for
the old mirror (about 0.1 V at slow_cold) would move the slow corner's trip to about 2.54 V,
within 10 mV of its 2.55 V supply before any mismatch.

The cost is gate area on ``sum``: 5440 um2 against 1360 um2 before. The vdsat figures are the
model's vdss at 2.38 V and code 16, read from copies of the ``dac_headroom`` deck at
slow_cold with each mirror.

``benches/dac_headroom.sp`` places the DAC on the core (extracted, as in the trim benches) and
its lines, with resistors in place of the comparator's inputs, and steps VCC from 2.38 to
2.85 V in 10 mV steps with one operating point each. It prints the whole sweep and the rise
of the DAC's output current from 2.38 V. At slow_cold (``signoff sim signoff/dpa.toml
dac_headroom --corner slow_cold``), before on 6e497ec (the DAC of 0f9e6f9) and after on
aefbef5:

======  ==========  ===========  ==========  ==========  ===========  ==========  ==========
Code    Before at   Headroom     Rise to     Rise to     After at     Rise to     Rise to
        2.38 V      (V)          2.55 V      2.85 V      2.38 V       2.55 V      2.85 V
======  ==========  ===========  ==========  ==========  ===========  ==========  ==========
0       634.2 uA    0.263        +1.36 %     +1.69 %     642.7 uA     +0.25 %     +0.46 %
16      732.4 uA    0.231        +3.90 %     +4.37 %     760.4 uA     +0.42 %     +0.66 %
31      802.8 uA    0.209        +8.35 %     +9.15 %     867.3 uA     +0.92 %     +1.20 %
======  ==========  ===========  ==========  ==========  ===========  ==========  ==========

The headroom at 2.38 V is about the same after the change (0.260, 0.222 and 0.188 V), since
``mref`` does not depend on the mirror. From 2.55 to 2.85 V the current still rises by about
0.25 % from the output's channel-length modulation, against 0.3 to 0.8 % before.
At code 31 the rise to 2.55 V is still about one LSB, but the search at slow_cold ends on
codes 12 to 18 over the 20 mismatch samples, where it is half of one or less.

At the other corners ``mref`` sits lower and the output keeps 0.31 V or more at 2.38 V. The
same testbench after the change on aefbef5 (``--corner tt,slow,fast -j 3``, 789 s on the
shared machine, most of it at slow, whose operating points take about 8 s each):

==========  =============  ===========  ===========  ===========
Corner      Headroom at    Rise to      Rise to      Rise to
            2.38 V (V)     2.55 V,      2.55 V,      2.55 V,
                           code 0       code 16      code 31
==========  =============  ===========  ===========  ===========
tt          0.35 to 0.43   +0.08 %      +0.11 %      +0.15 %
slow        0.31 to 0.40   +0.06 %      +0.12 %      +0.26 %
fast        0.36 to 0.42   +0.14 %      +0.16 %      +0.18 %
==========  =============  ===========  ===========  ===========

Rows
~~~~

``icq_cal_low_supply_mismatch`` now runs at slow_cold as well as at tt, over the same 20
samples of the CI seed. The figures are from the extracted core, with the schematic DAC,
comparator, lines and ``vcc_ok``. Wall and CPU time are on the shared machine.

=================================  ==========================  ========================  ===========
Row (bench, corner, samples)       Before                      After                     Run
=================================  ==========================  ========================  ===========
``icq_cal_low_supply_mismatch``    5 of 8 above 25.44 mA       23.517 to 24.582 mA,      -j 3, 478 s,
(``icq_low``, slow_cold, 20)       (25.51 to 25.91 mA)         codes 12 to 18            22.1 CPU-min
``icq_cal_low_supply_mismatch``    23.645 to 24.706 mA (CI)    23.689 to 24.493 mA       -j 3, 449 s,
(``icq_low``, tt, 20)                                                                    22.1 CPU-min
``icq_cal_low_supply``             24.151 to 25.388 mA (CI)    24.091 to 24.296 mA       -j 3, 165 s
(``icq_low``, four corners)
=================================  ==========================  ========================  ===========

Without mismatch the low-supply search ends on code 14 at tt, slow and fast and on code 15 at
slow_cold (24.296 mA), where it ended on code 20 before (25.388 mA in CI's run of 7fdc5c9).
The slow_cold run was on ac9839a and the other two on aefbef5, which differs only in this
row's corners. The "before" figures at slow_cold come from finding X1 of the design review,
and the CI figures from CI's run of 7fdc5c9. Sample 15 reads highest at slow_cold and sample 6
lowest. The first trial of the fix (48:462 on c2ff407, below) gave 23.528 to 24.548 mA on the
same samples.

A further draw at slow_cold (``--seed 2``, on c24db74, 581 s, 27.1 CPU-min with -j 3), run
once after the design was frozen and not used to tune it, gave 23.637 to 24.799 mA on codes 11
to 18 in 19 of its 20 samples. Sample 20001 stopped at 104 ns, with VCC at 17 mV at the start
of the ramp, on a too-small time step in ``xq2h`` of ``vcc_ok`` at -40 C, so that run fails as
a whole. The same sample with the old mirror (6e497ec) runs to its end (code 20, 25.389 mA).
The DAC does not conduct at 17 mV, so this looks like the HBT self-heating stall at near-zero
current rather than a circuit fault, but the cause was not found (see the open items).

The other calibration rows, run once after the change on aefbef5 (``system`` and
``model_codes`` on b84794b, which adds only notes):

==============================================  ====================  ====================  ==================
Row (bench, corners, samples)                   CI on 7fdc5c9         After                 Run (wall, CPU)
==============================================  ====================  ====================  ==================
``icq_cal_mismatch`` (``icq``, tt, 20)          23.406 to 24.440 mA   23.452 to 24.478 mA   -j 3, 242 s,
``icq_trim_repeat`` (same run)                  -0.00019 to 0.00019   -0.00020 to 0.00020   11.6 CPU-min
                                                %                     %
``icq_cal_cold_read_hot``                       23.461 to 24.429 mA   23.474 to 24.473 mA   -j 3, 754 s,
(``icq_temp``, tt, 20)                                                                      35.7 CPU-min
``icq_cal_hot_read_cold`` (same run)            23.347 to 24.493 mA   23.390 to 24.526 mA
``icq_temp_drift_cold_to_hot`` (same run)       -0.34 to +0.77 %      -0.30 to +0.82 %
``icq_temp_drift_hot_to_cold`` (same run)       -0.79 to +0.34 %      -0.84 to +0.30 %
``icq_cal_vcc_ramp`` (``vcc_ramp``, slow_cold)  23.91 to 24.005 mA    24.056 mA, code 14    -j 2, 227 s,
``icq_cal_vcc_ramp`` (``vcc_ramp``, fast)       (four corners)        24.037 mA, code 13    7.2 CPU-min
``iref_loop_margin`` (``iref_loop``, four)      64.88 to 78.01 deg    64.77 to 77.96 deg    -j 2, 22 s
calibrated, ``icq`` at four corners             23.91 to 24.005 mA    23.952 to 24.088 mA   -j 2, 90 s
                                                (``system``)
``icq_cal`` (``system``, tt)                    23.91 mA, 48 cycles   23.952 mA, 48 cycles  -j 1, 198 s
``model_dac_lsb`` (``model_codes``, fast and    0.963 to 0.975 %      0.9745 to 0.9757 %    -j 2, 182 s
slow_cold)
==============================================  ====================  ====================  ==================

Every row holds. The ``system`` run also gave 79.49 mW and 12.21 dB at 6 GHz. In
``model_codes`` the cell current fits a (N + code) with N of 86.5 to 86.6 at fast and
slow_cold. The design notes give 87.5 to 88.4 from c1a8be8, an earlier circuit, and the old
mirror was not run again here, so how much of that change is the mirror's is not known. The ``vcc_ramp`` runs saw ``vcc_ok`` rise at 2.424 V (slow_cold) and 2.402 V
(fast), 101 and 95 cycles after reset, and without mismatch the ``icq`` search ends on codes
13, 14, 14 and 13 at tt, slow, slow_cold and fast. At fast the search picks code 13 both in
the ramp and with both supplies up, and code 14 at 2.38 V, so all three cases read 24.04 to
24.28 mA. The ``drift`` testbench (``--schematic``, on aefbef5) ran at all four corners
without a failed operating point. Code 16 gives 24.55 to 24.82 mA at 27 C. At slow_cold that is
24.546 mA against 24.458 mA before (0.4 % more), most likely because ``xmpd``'s own Vds (its
Vgs) fell by about 0.2 V, closer to the output's.

Design failures
~~~~~~~~~~~~~~~

The first headroom testbench hung at 2.38 V
   It placed ``dpa_top`` as the trim benches do, and at code 16 and 2.38 V its operating point
   stayed in true gmin stepping for more than five minutes, with ``vcc_ok`` near its
   threshold at slow_cold. The testbench now holds the core, the lines and the DAC only, so
   no comparator sits at its threshold, and each operating point takes 1.3 to 2.5 s.

A 48:462 mirror broke the drift testbench at slow_cold
   At 1.7 uA a finger the rise from 2.38 to 2.55 V was only 0.31 % at code 16 and 0.56 % at
   code 31 (``dac_headroom`` at slow_cold on c2ff407), and the low-supply rows held. But in
   ``drift --corner slow_cold --schematic`` three of the operating points at 27 C with the
   probe sink on ``rep`` failed gmin stepping, source stepping and the transient fallback, with
   NaN node voltages. A copy of that run's deck with a guess for ``sum`` nearer its value
   (VCC - 0.85 V in place of VCC - 1.1 V) failed the same way. The testbench runs through at
   slow_cold with the 32:308 mirror (76 s) and with the old one (60 s, on 6e497ec), so the
   mirror is 32:308. The cause inside the solver was not found.

Open items
----------

The tgt copy of IREF (0.68 %) is now the second largest part of the calibrated error, after
the cells against the replica.

The mirror loop through the follower has no row of its own, only the step in the drift
testbench. The DAC's headroom at the ``vcc_ok`` trip is covered in its own section above.

With the 32:308 mirror, the ``icq_low`` transient of sample 20001 of seed 2 at slow_cold stops
at the start of the VCC ramp on a too-small time step in an HBT of ``vcc_ok``. The CI seed runs
through at tt and slow_cold.
