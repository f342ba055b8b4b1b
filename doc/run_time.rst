Run time and convergence
========================

Most of the sign-off's time goes into benches that simulate the whole of ``dpa_top`` on
transistors: the trim benches (``icq``, ``icq_low``, ``icq_temp``), which run the calibration
search many times over corners and mismatch samples, and the two whole-IP transients
(``system``, ``vcc_ramp``), which run the logic in d_cosim for 7 and 12 us. A run of any of them
costs about 5 to 10 ms of CPU per transient time point, because every point evaluates 128 HBTs
with self-heating, about 100 PSP transistors and about 200 rppd resistors. The cost of a run is
therefore the number of time points it needs, plus its operating points, which range from
0.2 s when Newton converges directly to 20 s when ngspice falls back to its transient
operating point.

What a run spends its time on
-----------------------------

A trim decision is two comparator decisions, so the latch and its SR output settle from a
state the latch itself reached. Each clock edge costs about 50 time points in the DC trim
benches and about 100 in ``system``, where the logic and the DAC switches follow the clock
too. A flat stretch costs one point per maximum step. Before this work the benches spent
their time as follows (tt, standalone runs of the decks of 0f9e6f9 with ngspice's
``rusage``):

* ``icq``: nine operating points of 1.7 to 2 s each, every one with dynamic gmin stepping,
  and five 240 ns latch transients of 2.7 to 3.5 s each, most of whose points sit at the four
  clock edges (211 of 241 in a trial at a 20 ns maximum step). At slow_cold the operating
  points of the last three decisions and of the trimmed reading took about 13 s each,
  through source stepping or the transient fallback.
* ``icq_low``: one 4.6 us transient with the clock running throughout, so 92 clock edges, of
  which 20 are needed for the five decisions.
* ``icq_temp``: two searches as in ``icq`` plus four readings, every operating point with
  gmin stepping, and at 85 C every transient point costs about twice as much as at -40 C.
* ``system``: about 200 time points per clock period at the edges for 70 periods, and 3200
  for the 6 GHz tone. At the 1 ns maximum step the flat stretches of each period add up to
  about 90 more.
* ``vcc_ramp``: 120 clock periods, already at a 5 ns maximum step.

Why every operating point needed gmin stepping
----------------------------------------------

ngspice starts an operating point with every junction at its critical voltage, where the
junction carries about Vt/sqrt(2) per ohm, some 18 mA in an npn13G2 of Nx=1, and the kit's HBT
has a thermal resistance of about 11 kK/W. We found three things that keep Newton from
converging from that start, each by simulating the device or block alone and then removing it
from the whole deck.

The core's dummies
   A lone npn13G2 with all four terminals on ground prints "The temperature limiting function
   received NaN" and needs dynamic gmin stepping (tt, 27 C). With 0.3 V on its base it
   converges directly, and so it does with its collector open at -40 C and 27 C (at 85 C every
   HBT needs gmin stepping, see below). The drawn core has seven such dummies. In the ``icq``
   deck at tt, the operating point took 1.7 s with them and 0.18 s without them (and without
   the next item).

   Open collectors on the dummies took the NaN away but cost more than they saved (see the
   design failures below), so the dummies stay grounded. Since the searches now solve
   operating points at code 16 only, the dummies cost one dynamic gmin stepping of about
   1.5 s per operating point at tt, two or three a run.

The vcc_ok comparator above its trip
   In ``dpa_vccok`` the single device q1 faces eight in parallel through a PMOS mirror. Above
   the trip (VCC above about 2.4 V) the mirror pulls q1's collector down to its emitter, and
   q1 sits in deep saturation (c1 at 0.487 V against e1 at 0.459 V at tt). The block alone
   needs dynamic gmin stepping at 2.7 V, and its sense pair with the mirror alone needs it at
   2.45 to 2.85 V and converges directly at 2.2 and 2.38 V, below the trip. A guess of the
   gain stage's state (``okh`` at VCC, ``okg`` at ground) makes it converge directly at tt.
   Every top bench now carries that ``.nodeset`` (``benches/top.inc``). The block itself would
   converge without it if q1 were kept out of saturation, for example by a clamp on c1; that
   change belongs to the block.

The mirror's self-heating at slow_cold and at 85 C
   With both items above removed from the deck, the tt operating point converges directly
   (0.21 s), but at slow_cold it still needs dynamic gmin stepping, and at codes other than 16
   worse: code 24 needed true gmin stepping and code 14 failed source stepping and fell back
   to the transient operating point (20 s). With self-heating off (``selft=0``) in the cells'
   CE devices, or in the replica and the mirror reference, code 14 converges by dynamic gmin
   stepping in 1.7 to 2.0 s. At 85 C a single biased npn13G2 (0.75 V on its base, 1.5 V on its
   collector) needs gmin stepping from about 70 C upward and converges directly with
   ``selft=0``. We found nothing in the design to change for this, so the benches no longer
   ask for it: every operating point of a trim bench is solved at code 16, and any other code
   is reached in a transient. Code 16 converges by dynamic gmin stepping at every corner and
   sample we ran but one, ``icq_temp`` sample 5 at -40 C, on the tree before the DAC's output
   mirror was widened. With the mirror gate's guess moved to the wider mirror, no sample of
   CI's run of 982ee8d falls back (see below).

What changed in the benches
---------------------------

``benches/trim.inc`` runs the whole search in one transient. The operating point at code 16
starts it, and the first pair of decisions uses the bench's own clock edges at 50 and 150 ns.
The second decision is read at 190 ns, 40 ns after its edge. After each reset edge the clock's
delay is altered so that it stays low, the next code is set, and the bias settles for 1 us
before the next pair. An 8 LSB step settles to 1e-5 of itself in 1 us at tt and slow_cold
(3e-6 at tt and 8e-6 at slow_cold, on the comparator's sense voltage), so a decision can
only differ from the one at an operating point if that point is within 1e-4 LSB of the
threshold. The last code settles from 5.85 us and the bench reads the cell current from
there to 6.2 us. ``icq`` takes the untrimmed current from the transient's first point, which
is the operating point at code 16. ``icq_temp`` reads a code at the other temperature the same
way: an operating point at code 16, a step to the code at 20 ns with the clock low, and the
average from 1.1 to 1.4 us.

``benches/trim_tran.inc`` keeps its supply ramp and its decision times (1.58 us and then every
0.5 us), and clocks only the two cycles before each decision, so 20 edges instead of 92.

``benches/system.sp`` steps at up to 5 ns instead of 1 ns, as ``vcc_ramp`` already did. The
tone's steps are set by the truncation error, so the figures do not move.

``benches/top.inc`` carries the guess of vcc_ok's state for every top bench.

Measurements
------------

The table gives the CPU time of single runs: the decks that ``signoff sim`` wrote, run again
on their own under ``/usr/bin/time``, one at a time beside other designers' runs (load 6 to 8
on 8 cores), so they are somewhat high. "Before" is 0f9e6f9, "after" is 0777434, whose benches
differ from e39223a only in where the guess of vcc_ok's state sits, and c976c2b for
``icq_temp``, whose readings step at up to 5 ns. Each run is one ngspice
process on one thread, and tt sample 1 is the first mismatch sample at tt.

==========  ==================  ==========  =========  ======================
Bench       Run                 Before (s)  After (s)  Operating points after
==========  ==================  ==========  =========  ======================
icq         tt                        40.8       26.7  2, dynamic gmin
icq         slow_cold                 81.0       33.3  2, dynamic gmin
icq         tt sample 1               31.1       28.7  2, dynamic gmin
icq_low     tt                        81.3       37.8  1 at VCC zero, gmin
icq_low     slow_cold                 76.8       35.3  1 at VCC zero, gmin
icq_low     tt sample 1               73.8       33.1  1 at VCC zero, gmin
icq_temp    tt sample 1              108.1       73.3  4, dynamic gmin
icq_temp    tt sample 3              105.3       84.3  4, dynamic gmin
system      tt                       260.4      208.8  1, dynamic gmin
system      slow_cold                230.5      207.3  1, dynamic gmin
==========  ==================  ==========  =========  ======================

Before, every operating point of ``icq`` and ``icq_temp`` needed dynamic gmin stepping (nine a
run in ``icq``, sixteen in ``icq_temp``), and at slow_cold and its samples ``icq`` went on to
source stepping three to seven times and to the transient fallback once or twice a run. After,
no run of the trim benches reached source stepping or the fallback but ``icq_temp`` sample 5
(these runs had the old DAC).
The two ``icq_temp`` sample 3 runs ran side by side, so they saw the same load; ``icq_temp``
is the bench that gained least, because at 85 C every transient point costs twice as much.

The ``signoff sim`` runs behind the table, with their wall times on the loaded machine:

==========  ===================================  ==========  ====================  ===================
Bench       Corners and samples                  Tree        Wall per run (s)      Folder
==========  ===================================  ==========  ====================  ===================
icq         tt, slow_cold, ``--samples 2``        0f9e6f9    29 to 130             ``b_icq``
icq         tt, slow_cold, ``--samples 2``        0777434    23 to 32              ``g_icq``
icq_low     tt, slow_cold, ``--samples 2``        0f9e6f9    65 to 87              ``b_icq_low``
icq_low     tt, slow_cold, ``--samples 2``        0777434    23 to 31              ``g_icq_low``
icq_temp    tt, ``--samples 2``                   0f9e6f9    104, 106              ``b_icq_temp``
icq_temp    tt, ``--samples 2``                   0777434    53, 116               ``g_icq_temp``
icq_temp    tt, ``--samples 5``                   0f9e6f9    81 to 95              ``b5_icq_temp``
icq_temp    tt, ``--samples 5``                   c976c2b    72 to 138             ``k_icq_temp``
system      tt, slow_cold                         0f9e6f9    211, 193              ``b_system``
system      tt, slow_cold                         0777434    180, 188              ``g_system``
vcc_ramp    tt, slow_cold                         0f9e6f9    258, 168              ``b_vcc_ramp``
sp          tt, slow_cold                         0f9e6f9    34, 81                ``b_sp``
sp          tt, slow_cold                         e39223a    33, 39                ``h_sp``
icq_low     tt, slow_cold, ``--samples 2``        e39223a    24 to 35              ``h_icq_low``
vcc_ramp    tt, slow_cold                         e39223a    226, 215              ``h_vcc_ramp``
model       tt                                    e39223a    33 (whole bench)      ``h_model``
twotone     tt                                    e39223a    79                    ``h_twotone``
==========  ===================================  ==========  ====================  ===================

The folders are under ``/tmp/trim-speed`` on the machine that ran them. Every figure of the
after runs equals the before run, sample by sample, to the printed digits: ``icq`` codes 13
and 14 at tt and slow_cold, 23.9101 and 23.976 mA trimmed, 24.6293 and 24.4474 mA untrimmed,
and the same codes and currents at all four samples; ``icq_low`` codes 14 and 20, 24.151 and
25.388 mA, and its samples; ``system`` 48 cycles, codes 13 and 14, 23.91 and 23.976 mA, 79.359
and 74.242 mW, 12.206 and 12.067 dB; and ``sp`` and ``vcc_ramp`` at both corners. ``model``
and ``twotone`` at tt match CI's record of 7fdc5c9 (s21_err_db 0.27223, OIP3 22.798 dBm with a
slope of 3.0537). In ``icq_temp`` the codes and currents match, and the drift moved by up to
0.0004 % points, because its 85 C trimmed current is now an average in a transient rather than
an operating point. ``icq16_repeat_pct`` at slow_cold sample 1 went from 0.00015 to 0.00009 %,
which is the operating point's own noise.

Whole run
---------

From the CPU times above, taking every mismatch sample at the cost of tt sample 1 and every
corner at the cost of tt or slow_cold, whichever is higher, the trim benches and the whole-IP
transients of ``make check`` need the following. ``icq_low`` is counted at 44 runs, with the
20 samples at slow_cold that are to be added.

==========  ====  =====================  ====================
Bench       Runs  Before (CPU-minutes)   After (CPU-minutes)
==========  ====  =====================  ====================
icq           24                   15.8                  11.8
icq_low       44                   54.6                  24.6
icq_temp      20                   35.6                  26.3
system         4                   17.4                  13.9
vcc_ramp       4                   14.3                  14.3
total                             137.7                  90.9
==========  ====  =====================  ====================

``vcc_ramp`` did not change. The other benches took about 82 CPU-minutes in CI's run of
7fdc5c9 and the faults about 8. Those are wall times on a loaded machine, so they overstate
the CPU time, and the benches that trim with ``benches/trim.inc`` (``sp``, ``twotone``,
``ratings`` and the model benches) now spend less on their search (``sp`` at slow_cold went
from 81 to 39 s of wall time in the runs above). The sum is at most about 180 CPU-minutes, which
spreads to about 22 minutes on 8 idle cores if the runs pack well, plus a few minutes for
``signoff/core.toml`` before it. So the 25 minutes aimed at are met at best narrowly, and
this estimate was made before any run of ``make check`` (see below for CI's). ``vcc_ramp`` is counted at the CPU time of
its ``signoff sim`` run, 214 s a run, since it was not run on its own. The longest run, ``vcc_ramp`` at about 4 minutes, stays well under a third of its
30-minute limit, and ``icq_temp`` at about 1.3 minutes is the longest trim run.

The whole sign-off in CI
------------------------

CI's ``make check`` on commit 5d2188b, the first with these benches, the DAC's wider output
mirror and the linearity benches' step rule, took 1668 s on 8 cores. Two things cost it the
25 minutes:

* The operating points of ``sp``, ``system`` and ``twotone`` at slow_cold, at the trimmed code
  14, and of ``icq_temp`` sample 8 at -40 C, failed gmin and source stepping and took the
  transient fallback. ``system`` at slow_cold ran 733 s. The ``.nodeset`` for the DAC's mirror
  gate ``sum`` (VCC - 1.1 V) had been right for the old output mirror, and the wider mirror
  put ``sum`` 0.14 V (slow_cold) to 0.24 V (tt) higher. At VCC - 0.9 V, within 0.06 V of the
  node at every corner, all four converge without the fallback (``signoff sim`` of ``sp``,
  ``twotone`` and ``system`` at slow_cold and of ``icq_temp`` over samples 1 to 8, on the tree
  of 982ee8d), and ``system`` at slow_cold took 261 s.
* signoff starts the runs in the order of the rows. The project's rows had the many short trim
  runs first and the long single runs (``model_linearity``, ``ratings``) last, so those ran
  alone at the end. The rows are now listed longest runs first.

CI's ``make check`` on commit 982ee8d, with both changes, took 1404 s. The rows of
``signoff/dpa.toml`` took 1109 s and 146 CPU-minutes (1309 s and 151 CPU-minutes before), the
faults 159 s (228 s), and no operating point of any run of a row fell back to the transient
one.
The longest runs are ``vcc_ramp`` at slow (426 s) and ``ratings`` at fast (418 s), under a
third of their 30-minute limit, and ``model`` took 45 s of its 10 minutes.

CI's run of a16c0f0, which only moves ``icq_temp``'s reading into ``benches/readcode.inc``,
gave the same figures to the digit and took 1501 s. Every bench ran 10 to 30 % longer than in
the run of 982ee8d (``icq_temp`` 30.8 against 23.8 CPU-minutes), so the two runs bracket the
machine's own variation, and the 25 minutes hold with no margin. ``icq_temp``, ``icq_low``,
``icq`` and the whole-IP transients are where more time can come from.

Power-down, wake-up and the request
-----------------------------------

The power-down work added four things to the sign-off. ``system`` now holds the clock, powers
down, wakes and runs a calibration request after its reset search, 13.1 us in all, so its four
runs took 33.7 CPU-minutes in CI's run of bd1884b against 12.0 in the run of 982ee8d. ``pd``
adds seven short runs (3.5 CPU-minutes), ``model_modes`` four (1.8), and ``model_codes`` now
steps through its codes in one 29.5 us transient (11.9 against 7.9 CPU-minutes), because its
operating points at other codes failed at slow_cold (design notes). The rows took 1436 s and
186 CPU-minutes, and the faults 438 s, since signoff runs the faults one after another and the
one aimed at ``model_dac_lsb`` reruns ``model_codes`` at four corners. ``make check`` took
2012 s, with the datasheet's wake-up plot run on one core beside it for its first 20 minutes,
so the 25 minutes are missed and ``ci_time`` stays pending. A reset search per run is what
``system`` mostly costs. Its longest run, 545 s at tt, is under a third of its limit.

CI's run of 480d9a2, with the same circuits and benches on an idle machine, gave the same
figures to the digit and took 915 s: the rows 632 s and 83 CPU-minutes, the faults 215 s, and
``system`` 188 s at tt. The rows took 2.2 times those CPU-minutes in the run of bd1884b. One
single-threaded run beside eight workers accounts for far less than that, so most of it is
the speed of the machines, and ``ci_time`` stays pending until the 25 minutes also hold on the
slower one. The README's time table has each bench's runs, longest run and CPU time from the
run of 480d9a2.

Design failures met on the way
------------------------------

Runs that stopped after the power-down switches went in
   The switches sit among the DAC's, comparator's and ``vcc_ok``'s own devices, and
   ``dpa_enable`` comes first in ``dpa_top``, so every mismatch sample draws other values than
   before and each sample is another chip. In CI's run of bde6ed9, ``icq_low`` sample 2 at tt
   stopped at 3.11 us with "timestep too small" in cell 2's CE device, ``icq_temp`` sample 20
   at tt stopped at 3.53 us in ``vcc_ok``'s q1, and the planted fault ``lines_taper_reversed``
   went uncaught, because ``sp`` at slow_cold under it failed its operating point in every
   fallback while the other three corners read S22 at -1.4 to -1.9 dB. Each deck failed the
   same way when run again on its own. We tried two cures, each in a whole CI run:

   * gmin at 1e-11 S, ten times ngspice's default, let the three decks complete on their own,
     but in CI's run of 1d4c908 ``system`` at slow_cold stopped at 5.35 us in the same CE
     device, and two ``icq_temp`` samples stopped too.
   * The new devices placed after the old ones in every block, and ``dpa_enable`` after the
     other blocks, gave the old devices their old draws back (``icq_low`` samples 1 and 2 at
     tt read 24.117 and 24.418 mA against 24.120 and 24.420 mA in CI's run of 982ee8d). In
     CI's run of 20e6abb, with that order, ``system`` at slow_cold stopped at 5.35 us in cell
     3's CB device, and eight more runs of ``icq``, ``icq_temp`` and ``icq_low`` stopped, on
     chips that had all completed before the switches.

   Both were taken back. Which runs stop moves with the order of the netlist and with gmin,
   so the cause is a numerical fragility of the cells' HBTs with self-heating in these
   transients, which the switches have made more likely, and not one sample or one node. It is
   not cured, and the runs that stop stand in ``signoff/pending``. The ``sp`` bench now starts
   its operating point in gmin stepping (``noopiter``), which completed the faulted run at
   slow_cold (S22 -1.39 dB) and left the unfaulted figures as they were.

The search stopped at -40 C with "timestep too small"
   The first version of the transient search stepped at up to 20 ns and stopped the run at
   each decision, with the clock still high. In ``icq_temp`` tt sample 1 at -40 C the resume
   after the first stop failed at 191 ns with "timestep too small" in a cell's HBT, and every
   later decision read a stale vector. The search now steps at up to 5 ns, as the supply-ramped
   search always did, and stops only after the reset edge, with the clock low.

Open collectors on the core's dummies
   With base and emitter on ground and the collector strip open, a dummy converges directly
   on its own, and in the ``icq`` deck at tt (with the guess of vcc_ok's state) every
   operating point converged directly. DRC, LVS and the extracted core's rows of
   ``signoff/core.toml`` passed with unchanged figures. Two things made us take it back.
   The extractor listed the core's devices in another order, so every mismatch sample drew
   its values in another order and became another chip, which moves every sample figure of
   the record. And the ``sp`` analysis at slow_cold, whose operating point at code 14 had
   converged by source stepping, now failed it and took the transient fallback, which moved
   S22 from -8.4523 to -8.4723 dB and the group-delay spread from 37.971 to 37.862 ps. With
   the dummies' collectors grounded again in that netlist, source stepping converged and
   every figure came back. The open collector nodes, tied only through junctions and the
   1 Tohm shunt, seem to be what source stepping could not carry at -40 C. Tried once more on
   the tree with the new search (0aa998f with the open collectors), ``icq`` at slow_cold still
   printed the NaN once in every run, so at -40 C there is another zero-current HBT that we
   have not found, and ``sp`` at slow_cold again took the transient fallback. The NaN and the
   dynamic gmin stepping therefore stay (113 of the 114 run logs of CI's run of 982ee8d), and
   the pending list carries them.

The sp operating point after the new search
   With the new search and the guess of vcc_ok's state only in ``icq``, ``icq_temp`` and
   ``system``, the ``sp`` analysis at slow_cold (run ``g_sp`` on 0777434) failed source
   stepping at code 14 and took the transient fallback, which moved S22 from -8.4523 to
   -8.4723 dB and the group-delay spread from 37.971 to 37.862 ps. The same deck with the
   guess converged by source stepping and gave the old figures, so the guess moved into
   ``benches/top.inc`` for every top bench (e39223a, run ``h_sp``).

The guess of vcc_ok's state did not fit in supplies.inc
   The first place for the ``.nodeset`` on ``dpa_vccok`` was ``benches/supplies.inc``. The
   model benches include that file around the Verilog-A model, where the node does not
   exist, and ngspice stops on a ``.nodeset`` of a missing node (seen in a test deck), so it
   was moved before any model run. It sits in ``benches/top.inc``, which every bench that
   places ``dpa_top`` includes.
