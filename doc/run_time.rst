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
junction carries about Vt/sqrt(2) per ohm, some 18 mA in an npn13G2 of Nx=1, and the kit's
HBT has a thermal resistance of about 11 kK/W. We found three things that keep Newton from converging from that start, each by
simulating the device or block alone and then removing it from the whole deck.

The core's dummies
   A lone npn13G2 with all four terminals on ground prints "The temperature limiting
   function received NaN" and needs dynamic gmin stepping (tt, 27 C). With 0.3 V on its base
   it converges directly, and so it does with its collector open at -40 C and 27 C (at 85 C
   every HBT needs gmin stepping, see below). The drawn core has
   seven such dummies. In the ``icq`` deck at tt, the operating point took 1.7 s with them and
   0.18 s without them (and without the next item).

   The fix: every dummy keeps base and emitter on ground and leaves the collector strip open
   (``layout/dpa_core.py``, ``DUMMY_METAL_TOP``), and the schematic lists all seven with
   their own open collector nets. LVS matches without dropping any device. The dummies draw
   no current either way, so the nominal figures do not move. Note that the extractor now
   lists the core's devices in another order, so a mismatch sample draws its values in
   another order too: sample k after ae5856b is not the same chip as sample k before it.

The vcc_ok comparator above its trip
   In ``dpa_vccok`` the single device q1 faces eight in parallel through a PMOS mirror. Above
   the trip (VCC above about 2.4 V) the mirror pulls q1's collector down to its emitter, and
   q1 sits in deep saturation (c1 at 0.487 V against e1 at 0.459 V at tt). The block alone
   needs dynamic gmin stepping at 2.7 V, and its sense pair with the mirror alone needs it at
   2.45 to 2.85 V and converges directly at 2.2 and 2.38 V, below the trip. A
   guess of the gain stage's state (``okh`` at VCC, ``okg`` at ground) makes it converge
   directly at tt. The benches with VCC up from the start (``icq``, ``icq_temp``, ``system``)
   carry that ``.nodeset``. The block itself would converge without it if q1 were kept out
   of saturation, for example by a clamp on c1; that change belongs to the block.

The mirror's self-heating at slow_cold and at 85 C
   With both items above fixed, the tt operating point converges directly (0.21 s), but at
   slow_cold it still needs dynamic gmin stepping, and at codes other than 16 worse: code 24
   needed true gmin stepping and code 14 failed source stepping and fell back to the
   transient operating point (20 s). With self-heating off (``selft=0``) in the cells' CE
   devices, or in the replica and the mirror reference, code 14 converges by dynamic gmin
   stepping in 1.7 to 2.0 s. At 85 C a single biased npn13G2 (0.75 V on its base, 1.5 V on
   its collector) needs gmin stepping from about 70 C upward and converges directly with
   ``selft=0``. We found nothing in the design to change for this, so the benches no longer
   ask for it: every operating point of a trim bench is solved at
   code 16, which converges by dynamic gmin stepping at every corner and sample we ran, and
   any other code is reached in a transient.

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

Measurements
------------

Every run below was made with ``signoff sim`` at ``-j 1`` or ``-j 2`` while other designers
used the machine (load 6 to 8 on 8 cores), so the wall times are high and vary by up to a
factor of 2 between runs. The CPU time per run is the user time of the whole ``signoff sim``
command over its runs, extraction included. "Before" ran on 0f9e6f9, "after" on d8c3d50.

.. list-table:: Per-run wall time (s) under load, and CPU time per run (s)
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - tt samples 1, 2
     - slow_cold samples 1, 2
     - CPU per run
   * - ``icq`` before
     - 35.2
     - 68.0
     - 29.5, 32.0
     - 129.9, 89.9
     - 64
   * - ``icq`` after
     - 24.8
     - 30.4
     - 24.3, 27.6
     - 31.9, 33.8
     - 29
   * - ``icq_low`` before
     - 82.7
     - 87.2
     - 82.1, 65.4
     - 67.6, 76.9
     - 76
   * - ``icq_low`` after
     - 23.0
     - 27.9
     - 32.2, 34.7
     - 19.9, 20.9
     - 26
   * - ``icq_temp`` before
     -
     -
     - 103.8, 106.0
     -
     - 104
   * - ``icq_temp`` after
     -
     -
     - 52.3, 49.3
     -
     - 52
   * - ``system`` before
     - 211.2
     - 193.3
     -
     -
     - 204
   * - ``system`` after
     - 147.1
     - 151.1
     -
     -
     - 150
   * - ``vcc_ramp`` before
     - 257.9
     - 167.9
     -
     -
     - 214
   * - ``vcc_ramp`` after (bench unchanged)
     - 238.6
     - 211.1
     -
     -
     - 225
   * - ``sp`` after (trim only changed)
     - 23.5
     - 39.8
     -
     -
     - 33

The runs (bench, corners and samples, tree, output folder under ``/tmp/trim-speed``):

==========  ========================================  =======  ===============
Bench       Corners and samples                       Tree     Folder
==========  ========================================  =======  ===============
icq         tt, slow_cold, ``--samples 2``             0f9e6f9  ``b_icq``
icq_temp    tt, ``--samples 2``                        0f9e6f9  ``b_icq_temp``
icq_low     tt, slow_cold, ``--samples 2``             0f9e6f9  ``b_icq_low``
system      tt, slow_cold                              0f9e6f9  ``b_system``
vcc_ramp    tt, slow_cold                              0f9e6f9  ``b_vcc_ramp``
icq         tt, slow_cold, ``--samples 2``             d8c3d50  ``f_icq``
icq_temp    tt, ``--samples 2``                        d8c3d50  ``f_icq_temp``
icq_low     tt, slow_cold, ``--samples 2``             d8c3d50  ``f_icq_low``
system      tt, slow_cold                              d8c3d50  ``f_system``
sp          tt, slow_cold                              d8c3d50  ``f_sp``
model       tt                                         d8c3d50  ``f_model``
vcc_ramp    tt, slow_cold                              d8c3d50  ``f_vcc_ramp``
icq         tt, slow_cold, ``--samples 2``             mixed    ``e_icq``
icq_temp    tt, ``--samples 2``                        mixed    ``t2_icq_temp``
icq_low     tt, slow_cold, ``--samples 2``             mixed    ``t1_icq_low``
==========  ========================================  =======  ===============

The three runs marked mixed have the layout and schematic of 0f9e6f9 with the benches of
d8c3d50 (``t2_icq_temp`` and ``t1_icq_low`` ran before the vcc_ok guess was added, which
moves no figure).

Every nominal figure of the after runs equals the before run: ``icq`` codes 13 (tt) and 14
(slow_cold), 23.910 and 23.976 mA trimmed, 24.629 and 24.447 mA untrimmed; ``icq_low``
codes 14 and 20, 24.151 and 25.388 mA; ``system`` 48 cycles, codes 13 and 14, 23.9101 and
23.976 mA, 79.359 and 74.242 mW, 12.2060 and 12.067 dB; ``sp`` at tt 28.848 ps and mu 1.0457,
``model`` s21_err_db 0.27223. The samples of the after runs are other chips, because of the
dummies' new extraction order. To show that the searches give the same code and current on
the same chips, the new benches also ran on the layout of 0f9e6f9 (the mixed runs). Every
code and current matched the before run sample by sample to the printed digits. The
``icq_temp`` drift moved by up to 0.0004 % points, because its 85 C trimmed current is now an
average in a transient rather than an operating point, and ``icq16_repeat_pct`` at slow_cold
sample 1 went from 0.00015 to 0.00009 %, which is the operating point's own noise.

Whole run
---------

With the CPU per run above, the trim benches and the whole-IP transients of ``make check``
need the following, with ``icq_low`` at 44 runs once its 20 samples at slow_cold are added.

==========  ====  =====================  ====================
Bench       Runs  Before (CPU-minutes)   After (CPU-minutes)
==========  ====  =====================  ====================
icq           24                   25.6                  11.6
icq_low       44                   55.7                  19.1
icq_temp      20                   34.7                  17.3
system         4                   13.6                  10.0
vcc_ramp       4                   14.3                  14.3
total                             143.9                  72.3
==========  ====  =====================  ====================

The other benches took about 82 CPU-minutes in CI's run of 7fdc5c9 and the faults about 8.
Those are wall times on a loaded machine, so they overstate the CPU time, and the benches
that trim with ``benches/trim.inc`` (``sp``, ``twotone``, ``ratings`` and the model benches)
now spend less on their search. The sum is at most about 160 CPU-minutes, which spreads to
about 20 minutes on 8 idle cores after the few minutes of ``signoff/core.toml``. That is close
to the 25 minutes aimed at and not verified by a run of ``make check``. The longest run,
``vcc_ramp`` at about 4 minutes, stays well under a third of its 30-minute limit.

Where the transient fallback remains
------------------------------------

No trim search in the runs above reached ngspice's transient operating point. The ``sp``
analysis at slow_cold still does, after the search: its own operating point at the trimmed
code 14 needs source stepping and then the fallback, as the design notes describe for
``compression``. A bench that reads a code other than 16 by an operating point (``sp``,
``twotone``, ``ratings``, ``psweep``, ``split``, the model benches) keeps that cost at
slow_cold.

Design failures met on the way
------------------------------

The search stopped at -40 C with "timestep too small"
   The first version of the transient search stepped at up to 20 ns and stopped the run at
   each decision, with the clock still high. In ``icq_temp`` tt sample 1 at -40 C the resume
   after the first stop failed at 191 ns with "timestep too small" in a cell's HBT, and every
   later decision read a stale vector. The search now steps at up to 5 ns, as the supply-ramped
   search always did, and stops only after the reset edge, with the clock low.

The guess of vcc_ok's state did not fit in supplies.inc
   The first place for the ``.nodeset`` on ``dpa_vccok`` was ``benches/supplies.inc``. The
   model benches include that file around the Verilog-A model, where the node does not
   exist, and ngspice stops on a ``.nodeset`` of a missing node (seen in a test deck), so it
   was moved before any model run. The guess now sits in the three benches that place
   ``dpa_top`` with VCC up from the start.
