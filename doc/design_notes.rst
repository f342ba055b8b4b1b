dpa design notes
================

The amplifier
-------------

The input drives a 50 ohm artificial base line of four sections (Lb of 0.885 nH, with Lb/2 at
both ends) that ends in a 50 ohm rppd termination. Each section node feeds one gain cell
through a 326 fF cmim (Cb), and a 260 fF shunt cmim at the node makes up the rest of the
section capacitance. The cell input is near 125 fF: its sixteen CE devices with the Miller
effect (the power-matched split puts half the swing on the CE collector, which multiplies
Cbc) and 32 fF of base wiring in the drawn core. Cb is sized so that the CE bases still get
0.72 of the line voltage, and the shunt makes up 351 fF a section for 50 ohm.

The four cells drive a tapered collector line of pi sections. The segment after cell k has
200/k ohm (Lc of 3.5, 1.8, 1.2 and 0.9 nH), and the node capacitances (cell output, cmim and
the core's extracted wiring and an estimated wire load for the line) follow
tau/2 (1/Zc,k-1 + 1/Zc,k). The core adds about 16 fF at every collector node, so node 1
(44 fF) needs no capacitor of its own. The far end at cell 1 is open, so
the cells' currents add toward RFOUT. A 10 nH choke brings VCC to the RFOUT node and a 7.4 pF
cmim couples it out.

The HBTs' output resistance is tens of kilohms, so the line alone reflects almost
everything at the output. Each collector node has a DC-blocked rppd absorber (800 ohm at
nodes 1 and 2, 970 ohm at nodes 3 and 4, each through 372 fF). These load the top of the band
hardest, so a series RLC absorber (75 ohm, 8 nH, 1.05 pF, resonant near 1.7 GHz) sits at the
RFOUT node for the bottom of the band.

Gain cell
~~~~~~~~~

A cell (``dpa_cascode``) is eight CE units and eight 1-emitter CB devices at 0.75 mA each.
A CE unit (``dpa_ce``) is two separate npn13G2 instances of 0.375 mA, each with its own
290 ohm rppd of 4 x 4.2 um, which drops about 110 mV. The kit spreads every instance's area by
10 % whatever its size, so only the count of instances averages the spread down. The cells,
the replica and the mirror reference are all built from this unit, so their ratios hold. La
(0.6 nH) sits between the CE collectors and the CB emitters. The CB bases share one node with
Ca to ground through a 164 ohm stopper, and their DC comes from the bias divider through
2.9 kohm. A 25 ohm stopper in front of the CE bases keeps the CE input conductance positive
above 12 GHz.

Ca sets how the swing is split. The CB base follows the collector through Ca and the CB
device's own Cbc, so a small Ca lets the base move with the output and the CB device takes
less of the swing. We ended at 31 fF, where the cell bench shows the two devices sharing the
6 GHz swing evenly at 8 dBm output.

Bias and calibration
~~~~~~~~~~~~~~~~~~~~

The DAC takes IREF into a regulated input that holds the pin near 0.12 V, copies it in units
of IREF/64, and sets the mirror reference current to 7.5 uA x (86 + code) through an 8:77 HV
PMOS mirror (32:308 fingers, at 2.5 uA a finger for headroom at the ``vcc_ok`` trip). The reference is one ``dpa_ce`` under an HV NMOS cascode whose gate sits on the
CB base rail, so its Vce (0.9 V) stays near the cells' (1.2 V). An HV NMOS follower on its
collector (``mref``) drives the base node ``bce`` of the cells, the replica and the
reference, so the bases take nothing from the DAC's current. The reference's own base is fed
through eight cell feed resistors in series, so its feed drop matches a cell's and the 32:1
ratio into the cells and 4:1 into the replica holds over beta. Why the follower and the
cascode are there is in the notes on calibration accuracy, section "Drift over temperature".
The replica (``dpa_replica``) is four ``dpa_ce`` (eight
instances against the cells' 64) with four CB devices and feeds scaled from the cell's, and
it carries 3 mA when the cells carry 24 mA.

The comparator hangs the replica's collectors on R_rep (six rppd units in parallel, about
120 ohm) and a 50 uA copy of IREF on R_tgt (ten units in series plus a trim), so the two
drops of 360 mV are equal when the replica draws 60 x IREF. A 40 ohm trim puts the threshold
half an LSB high, so the search rounds to the nearest code. The preamplifier's input pair is
a large HV NMOS pair (w=800u l=2u a side, near weak inversion, gain 12 to 18), whose
threshold spread is a fifth of the eight HBTs it replaced. It drives emitter followers into
rppd dividers, which put the StrongARM inputs at 0.54 to 0.62 V at every corner. An SR latch
holds the decision on ``cmp``. How the calibrated error splits, and the runs behind it, are
in the notes on calibration accuracy under mismatch.

The logic (``rtl/dpa_cal.sv``) waits while ``vcc_ok`` is low, then tries each bit from the
MSB for nine clocks: eight for the bias to settle and one to read the latch. It finishes in
48 cycles and holds the code until the next reset or calibration request.

In the system bench the logic's outputs read 0 until the first clock edge at 50 ns, because
d_cosim evaluates the logic only on an input event. The operating point is therefore taken at
code 0 with RST_N low, and the current moves to the reset code 16 within 0.2 us, long before
the first decision, about 1.2 us after reset release at 0.3 us.

The CB base divider has two diode-connected npn13G2 in its lower leg and a resistor to
ground. With a single diode the CB emitters moved about 90 mV from -40 to 85 C, and the
divider's slope to VCC (0.78) moved the split by 0.2 V between the slow and fast corners.
With two diodes the split is close to 0.54 VCC and hardly moves with temperature.

``vcc_ok`` (``dpa_vccok``) comes from a bandgap-type comparator (one npn13G2 against eight) on a VCC divider,
followed by an HV gain stage and an LV inverter at VDDL. It trips between 2.38 and 2.44 V over
the four corners (bias bench) and stays low when VCC is absent.

Calibration accuracy
--------------------

The calibrated current carries the random error of everything between the replica and IREF,
so calibration only helps if that stays below the untrimmed spread. The ``split`` bench
(``make split``) takes each mismatch sample of the CI seed apart at its final code. On the
drawn core it gives, in sigma over 20 samples:

=============================  =========
Part                           Sigma (%)
=============================  =========
cells against 8 x replica      0.97
comparator offset              0.24
sense ratio and trim           0.11
tgt copy of IREF               0.77
quantisation                   0.31
calibrated                     1.32
=============================  =========

The untrimmed spread of the same draw is about 2 %, and the 20 calibrated currents lie
between 23.45 and 24.47 mA. Two further draws of 20 (``signoff sim signoff/dpa.toml icq
--corner tt --samples 20 --seed 2`` and ``--seed 3``, on the schematic core, whose DC equals
the extracted one) were run once after the design was frozen and never used to tune it. They
gave 0.99 % and 1.49 % calibrated, every sample inside the window. The notes on calibration
accuracy under mismatch have the before-and-after tables and the runs.

The model bench sees the DAC law from the cells' side. At the four corners the cell current
fits a (N + code) to within 0.04 %. With the output mirror at 10 uA a finger, N was 87.5 to
88.4 where the DAC has 86 fixed units (``make -j4 model-fits`` on commit c1a8be8), and a run
with 85 fixed units moved N by 1.02. Since the mirror runs at a quarter of that density, N is
86.5 to 86.8 (``model_codes`` in CI's run of 982ee8d), so the two extra LSB most likely
came from the old output mirror, whose drain headroom shrank as the code raised ``mref``. The same bench measures the comparator's
threshold as 60.55 to 60.66 times the IREF pin current, about one LSB above 60 rather than
half of one, so the search rounds slightly high. The calibrated currents in CI (24.0 to 24.1 mA
at the corners) show that this stays well inside the window.

Crossings
---------

Beyond the four corners, ``make -j8 crossings`` runs the short benches once at five more
points of ``signoff/crossings.toml``: fast devices and passives at 85 C with VCC at 2.55 and
2.85 V, slow devices and passives at -40 C and 2.85 V, and typical devices with worst-case and
best-case passives. CI does not run them. Every bench ran to its end at every point, and the
figures below are from one run on the tree of the drawn, two-device core (extracted core,
schematic elsewhere).

=========================  ===========  ===========  ============  ===========  ===========
Figure                     fast, 85 C,  fast, 85 C,  slow, -40 C,  typical,     typical,
                           2.55 V       2.85 V       2.85 V        wcs passive  bcs passive
=========================  ===========  ===========  ============  ===========  ===========
S21 least (dB)             12.39        12.37        11.38         11.44        12.26
S22 greatest (dB)          -10.46       -10.52       -8.39         -8.23        -10.49
S11 greatest (dB)          -16.40       -16.48       -11.81        -11.78       -16.11
mu least                   1.008        1.008        1.012         1.012        1.008
calibrated current (mA)    24.17        24.03        24.11         24.05        24.10
final code                 13           11           14            14           14
trim at 2.38 V, read (mA)  24.17        24.50        24.35         24.28        24.34
largest DC Vce (V)         1.215        1.389        1.338         1.258        1.289
vcc_ok trip (V)            2.408        2.408        2.397         2.401        2.412
comparator threshold (%)   0.57         0.57         0.56          0.54         0.59
=========================  ===========  ===========  ============  ===========  ===========

The largest DC Vce comes from the bias bench (every HBT of the cells, replica, reference,
divider and ``vcc_ok`` on the real bias). At fast and 85 C with 2.85 V it is 1.389 V, which
leaves 11 mV to the 1.4 V minimum BVCEO. The cell bench's own figure there (1.44 V) uses a
fixed 6 mA and an ideal divider in place of the calibrated bias, so it does not apply. No
block stopped working and no row was missed, so no crossing became a row.

Where the design departs from the plan
--------------------------------------

================================  ======================  ======================================
Item                              Plan                    Built, and why
================================  ======================  ======================================
Ca                                5 to 15 fF              31 fF. With 10 fF the CE took 70 % of
                                                          the swing (0.45 V minimum Vce at tt).
CB divider                        one diode               Two diodes, so the CB emitters stay
                                                          put over temperature.
DAC LSB                           near 1.6 %              About 0.95 %. The measured untrimmed
                                                          spread (-6.4 to +6.8 % over corners)
                                                          plus 3 % mismatch and 5 % each side
                                                          needs only 0.84 to 1.15 of nominal.
S22 absorbers                     rppd or R-L shunts      rppd absorbers plus an RLC at RFOUT
                                                          for the low band.
Trim search in the RF benches     alterparam, reset, op   alter on the code sources and a short
                                                          latch transient a bit, with no reset,
                                                          so a mismatch sample is never redrawn.
================================  ======================  ======================================

Design failures
---------------

Each entry gives what went wrong, its cause and the fix.

Ca of 10 fF left the CE with 70 % of the swing
   The CE's Miller coupling and the CB base network need more than Cbc to split the swing.
   Ca of 31 fF gives an even split at 6 GHz.

mu fell to 0.59 at 16 GHz (tt) and to -0.01 (slow_cold)
   With Ca at 31 fF and La at 1 nH the cells peak near the Bragg cutoff, and the CE input
   conductance turns negative above 12 GHz. La was cut to 0.6 nH and a 25 ohm CE base stopper
   was added. A longer CB stopper made mu worse.

S22 was -7.3 dB at 3 to 4 GHz (slow_cold) while it reached -20 dB at 10 GHz
   The DC-blocked rppd absorbers load the high band, but the open line reflects most in the
   low band. An RLC absorber at RFOUT resonant near 1.7 GHz was added and the rppd
   absorbers were made weaker.

The CE fell to 1.02 V DC at the slow corner
   The CB base current through a 5.2 kohm feed dropped 107 mV, and it moves with beta. The
   feed is now 2.9 kohm and the divider is stiffer.

The CB emitters moved 90 mV over temperature with a one-diode divider
   bcb = 2 Vbe (1 - k) + k VCC needs two diodes for the emitter node to be flat. The lower
   leg now has two.

IREF copies were 2 % off
   At a 0.12 V pin the HV NMOS sink is barely saturated, so a few mV of drain difference moved
   the copies. Each copy now has a cascode at the common-gate device's current density, with
   long cascodes and wider copies.

The DAC could stay at zero current
   The cascode gate bias came from the regulation loop's own current, which had a stable
   zero state. It now comes from VCC through rppd, and a follower from the pin lifts the sink
   gate at start-up. An earlier trickle current into the loop added 0.5 % to IREF and was
   removed.

The comparator had more than 2 % of hysteresis
   The StrongARM outputs drove a NAND SR latch directly, so their loads depended on the stored
   state. Equal inverters now buffer both outputs into a NOR SR latch.

The comparator threshold first sat at 2.2 % instead of half an LSB
   The rppd head resistance (about 19 ohm at w = 4 um) outweighed the body of a short trim. The
   trim is now a wide, short rppd.

Calibration added more random error than it removed (2.4 % sigma against 2.3 % untrimmed)
   The replica had four instances against the cells' 32, and the HBT input pair of the
   comparator gave 1.6 mV of offset over a 120 mV sense drop. Every CE unit is now two
   instances, the sense drop is 360 mV and the input pair is a large MOS pair. The calibrated
   sigma is 1.0 % on the CI seed (split bench, schematic core).

Bench stand-ins kept the earlier sense resistors
   When the sense drop went from 120 to 360 mV, the core, bias and IREF-loop benches still
   loaded the replica with 40 ohm and the tgt sink with 2.4 kohm. They now use 120 ohm and
   7.2 kohm, as the comparator does. The core row's top moved from 0.99975 to 0.99984 and the
   loop's phase margin by under 0.1 degree.

The extracted core lost 1.1 dB of S21 at the slow corner
   Its 25 to 40 fF of wiring on the CE bases sits behind Cb and lowered the share of the line
   voltage that reaches them. Cb was enlarged and the shunt reduced to keep the section at
   351 fF, and the collector node capacitors were cut by the 16 fF the core adds there.

``make rtl`` failed
   vlnggen names its output after a source ending in ``.v``, and Verilator wanted a
   timescale in every module. The rule copies the wrapper as ``.v``, and ``dpa_cal.sv`` has
   a timescale.

Benches read every latch decision as 0
   In an ngspice ``.control`` block, ``>`` and ``<`` redirect output and input. The benches
   compare with ``gt``, ``lt``, ``ge`` and ``eq``.

The trim search lost its state after the first decision
   Each analysis makes a new plot, and vectors made with ``let`` in the last plot are no
   longer found. The search keeps its code and step in shell variables (``set``).

The compression bench spent minutes in the first trim decision
   The 6 GHz source was already on, so the 240 ns latch transient ran at picosecond steps.
   The source is silent until the drives start.

Operating points of the trim search failed or fell back to a transient one
   At one mismatch sample of ``icq`` the operating point before a latch decision failed with
   a singular matrix (and an HBT self-heating temperature of NaN), and at slow_cold some
   decisions of ``sp`` and ``compression`` converged only by ngspice's transient fallback.
   The decision latch is bistable and the bias nodes started far from their values. The top
   benches now set ``.nodeset`` on the SR latch (low) and on mref, bcb and the DAC bias nodes,
   and add a 1 Tohm shunt on every node (``rshunt=1e12``), which carries 3 pA at the highest
   node voltage. The shunt stays out of the block benches, where it stopped the bias bench's
   operating point at slow_cold. On the drawn core one decision of the ``compression`` trim
   at slow_cold still converges only by the transient fallback (signoff notes it). The search
   ends on code 14 there, the code that ``sp``, ``icq`` and ``system`` reach at that corner.
   Later every operating point was traced to gmin stepping, and the trim benches now solve
   one operating point, at code 16, and reach every other code in a transient. "Run time and
   convergence" has the causes and the one fallback left.

The VCC ramp case made the system bench too long for a loaded machine
   The two whole-IP transients of ``system`` (7 us, then 12 us with VCC ramping) ran in one
   deck, and on a machine loaded to twice its cores the run passed the 30-minute limit. The
   ramp case is now its own bench, ``vcc_ramp``, and both decks take the logic's d_cosim
   instance and its output drive from ``benches/logic.inc``. ``vcc_ramp`` took 7.0 minutes at
   slow_cold on b1c0ba5, with the machine otherwise loaded to about six runs.

The band-edge compression trim fell back at slow_cold
   One decision of the ``compression_edges`` search converged only by ngspice's transient
   operating point, as in ``compression`` before. Both benches now search in the supply-ramped
   transient of ``benches/trim_tran.inc`` (see "Calibration accuracy under mismatch", the
   low-supply search), and neither log shows the fallback at slow_cold. There ``compression``
   took 3.5 minutes on commit 8963a42 and ``compression_edges`` 5.1 minutes on c51a280.

The logic bench passed a search that was too short
   It checked only that CAL_DONE rose within 64 cycles, so a search with seven settling clocks
   a bit (43 cycles) or a one-flop ``vcc_ok`` synchroniser (47 cycles) found the right codes
   and passed. Every case now checks the designed count, 2 + 1 + 5 x 9 = 48 cycles from the
   release or from ``vcc_ok`` rising, exactly. Both short searches give 322 failures, and the
   one-flop synchroniser is kept as the planted fault ``cal_sync_one_flop``.

The sp sweep missed the band edge
   A logarithmic sweep from 0.1 to 50 GHz ends short of 50 GHz, so the S-parameter reader
   refused the file. The sweep is linear in 0.1 GHz steps.

Operating points at -40 C failed in the bias bench
   They need a guess. The bias bench carries ``.nodeset`` on mref, bcb and the DAC bias, and
   takes the ``vcc_ok`` trip from a slow VCC ramp transient rather than a DC sweep.

The model trimmed to code 13 where the transistors trimmed to 14
   The model took the comparator threshold as designed, 60 x (1 + half an LSB). Measured from
   the two sense drops it is 60.55 to 60.66 times the IREF pin current, about 1 % high. The
   model bench now fits the threshold from the transistors' own sense currents, and the two
   codes agree at every corner.

The model's third-order products grew with a slope of 4.25
   One Rapp limiter with a fitted smoothness of 1.6 has no true cubic term, so OIP3 could not
   be read. The output current now passes a soft cubic limiter and then a sharper saturation.

The model's high-pass corner and zero stuck at their bounds
   Fitted from 2 GHz up, the high-pass corner ran to 0.05 GHz at the slow corners, and a free
   zero ran to 200 GHz. The fit starts at 1 GHz and the zero was dropped.

The compression fit was biased
   It took the weakest of the three drives as exactly linear. It now refers every drive to that
   drive's own small compression.

ngspice notes broke the model's sweep records
   Notes such as "Starting dynamic gmin stepping" came on stderr in the middle of echoed rows.
   ngspice now runs line-buffered with stderr in its own file.

A warning became a figure
   scikit-rf's divide-by-zero warning on the model's zero S12 went to the command's log as
   ``out = 20``, which signoff read as a figure. The model's dB values are taken with the
   warning silenced.

``.option interp`` garbled the 3 GHz one-tone records of the model
   P1dB came out at 16 dBm, above the model's own saturation. The option is not used.

Hold failed at the fast corner after the clock tree
   Eleven endpoints missed hold by up to 0.28 ns, the worst at the first ``vcc_ok`` synchroniser
   stage from an input with zero minimum delay. The flow repairs timing after the tree in
   ``flow/post_cts.tcl``, with the SDC read again so that the clocks are propagated, and
   added five hold buffers.

Decap cells broke the kit's DRC
   The flow fills the rows with plain fill cells only.

Icarus reported false unknowns
   Icarus 13's ``$isunknown`` returns 1 on a concatenation whose bits are all known, so the
   reset test first gave 101 failures. It tests ``^{code, done} === 1'bx`` instead. The
   monitor also looks 10 ps after an output event, because ``code`` and ``done`` change in the
   same time step.

``wrdata drive$drive.tdata`` wrote no file
   ngspice reads ``$drive.tdata`` as one variable name. The power-sweep bench writes
   ``drive{$drive}.tdata``.

Linearity on the transistors and in the model
---------------------------------------------

Three benches measure linearity on the calibrated amplifier with the extracted core, and a
fourth fits the model's compression to it. ``twotone`` drives two equal tones at 5.8 and
6.2 GHz, at -24, -19 and -14 dBm available each, and reads the fundamentals and the
third-order products (5.4 and 6.6 GHz) over the last 5 ns of a 6 ns run. The OIP3 is
extrapolated from all three drives with lines of slope 1 and 3, and the bench prints the
products' slope between neighbouring drives, so that a reader can see the extrapolation holds.
``compression_edges`` runs one tone at 3 and 10 GHz at -15, -4, -2 and 0 dBm and interpolates
the gain at 8 dBm output between the two drives on either side of it, and ``compression`` does
the same at 6 GHz for the specification's row. Each starts with a trim search.

The transient step
~~~~~~~~~~~~~~~~~~

Every RF transient takes its step from the highest frequency it reads:

==============================  ==========================  =======================
Reading                         Highest frequency read      Points a period
==============================  ==========================  =======================
third-order products            2f2 - f1                    80
fundamental of one tone         the tone                    40
==============================  ==========================  =======================

so ``twotone`` steps at 1.894 ps (6.6 GHz), ``compression`` at 4.167 ps, and
``compression_edges`` at 8.333 ps at 3 GHz and 2.5 ps at 10 GHz. The decks work the step out
in their control block from the parameter ``step_divider`` (1), so the same bench at half the
step is ``signoff sim signoff/dpa.toml BENCH --corner C --at step_divider=2``.
``model_linearity`` reads the same parameter from ``SIGNOFF_STEP_DIVIDER``. The post scripts
take the step back from each record (``held_step`` in ``dpa_measure/linearity.py``) and refuse
a record whose step is coarser than the rule. Where products are read they also refuse one in
which ngspice shortened more than 2 % of the steps below the cap, and print the step as
``step_ps``.

The second check is the one that matters at 9 GHz. In trial runs at ``tt`` with the code held
at 0 and no trim search, two drives (-24 and -14 dBm) and a 3 ps cap, ngspice's own error
control shortened 64 % of the steps with tones at 8.8 and 9.2 GHz. The uneven steps put the
bins with no product at -81 to -87 dBm, a few dB under the products at the weaker drive, and
the OIP3 read 1.1 dB under the finer runs with a product slope of 2.75. At 1.5 ps (69 points a
period) no step was shortened, the empty bins fell to -113 to -116 dBm, and the OIP3 moved by
0.06 dB or less down to 0.5 ps. At 5.8 and 6.2 GHz the 3 ps step was held evenly and still read
0.07 to 0.09 dB under the finer runs. A fundamental hardly depends on the step: the 10 GHz
compression of ``compression_edges`` at ``slow`` was 0.4633 dB at 3 ps (commit 0f9e6f9) and
0.4566 dB at 1.25 ps.

Each figure was read again at half the step, on the extracted core:

======================  =========  ========================  ==========  ==========  ==========
Bench                   Corner     Figure                    At the      At half     Change
                                                             step        the step
======================  =========  ========================  ==========  ==========  ==========
``twotone``             tt         OIP3 (dBm)                22.886      22.902      +0.016
``twotone``             tt         product slope             3.096       3.071       -0.025
``compression_edges``   slow       compression, 10 GHz (dB)  0.4653      0.4566      -0.009
``compression_edges``   slow       compression, 3 GHz (dB)   0.3406      0.3417      +0.001
``compression``         slow       compression, 6 GHz (dB)   0.4641      0.4526      -0.012
``model_linearity``     tt         ``oip3_err_db`` (dB)      0.391       0.438       +0.047
``model_linearity``     tt         cells' OIP3, 4 GHz (dBm)  23.471      23.641      +0.170
``model_linearity``     tt         cells' OIP3, 6 GHz (dBm)  22.861      22.968      +0.107
``model_linearity``     tt         cells' OIP3, 9 GHz (dBm)  23.025      23.140      +0.115
======================  =========  ========================  ==========  ==========  ==========

The runs are ``signoff sim`` with ``-j 1`` and no mismatch samples, on commit 5064315, except
``compression`` at half the step, which ran on cb28bb8 (the two commits hold the same decks
and post scripts of these benches). Every row figure moved by 0.05 dB or less. The single
reading of ``model_linearity`` at -19 dBm does not: the products there are about 60 dB under
their tones, and they move by 0.2 to 0.3 dB with the step, as the middle drive of ``twotone``
does (-65.96 against -66.17 dBm), while its extrapolation over three drives moves 0.016 dB.
The model is fitted to the same readings, so the difference that the row holds moves less
than either side, but the cells' intercepts that ``model_linearity`` prints carry about
0.15 dB of step error, and the ``twotone`` figure is the one to quote at 6 GHz. Read at
-14 dBm instead, every intercept held within 0.05 dB at half the step, but the model fitted
there was no longer cubic at low drive (see the design failures), so -19 dBm was kept.

Figures on the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~

``twotone`` and ``compression_edges`` gave, on commit 5064315 (cb28bb8 for ``twotone`` at
``slow``, ``slow_cold`` and ``fast`` and ``compression_edges`` at ``slow``):

=========  ==========  ====================  =================  ==================
Corner     OIP3 (dBm)  Product slopes        Compression at     Compression at
                                             3 GHz, 8 dBm (dB)  10 GHz, 8 dBm (dB)
=========  ==========  ====================  =================  ==================
tt         22.89       3.12, 3.07            not run            not run
slow       21.86       3.06, 3.07            0.34               0.47
slow_cold  23.15       3.16, 3.12            0.25               0.34
fast       23.82       3.06, 3.12            not run            not run
=========  ==========  ====================  =================  ==================

With the 3 ps step on commit 0f9e6f9 the OIP3 read 22.80, 21.79, 23.14 and 23.72 dBm, so the
step rule raised it by 0.02 to 0.10 dB at 6 GHz, and the band-edge compression moved by
0.002 dB or less. ``compression`` read 0.4641 dB at ``slow`` and 0.4777 dB at ``slow_cold``
(0.4559 and 0.4676 dB at 3 ps).

The model's compression across the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's output current passes its two limiters between a zero and a pole at the same
frequency (``compression_pole_ghz``). They cancel at small signal, so S21 is unchanged, but a
tone at frequency f meets the limiters at 1/\|P(f)\| of its output current, so the model
compresses earlier as the frequency rises, as the cells do. The zero and pole are linear
contributions on internal nodes, because OpenVAF compiles ``ddt`` correctly but not the
event and delay functions.

The cells' OIP3 moves little across the band: at ``tt`` it is 23.47, 22.86 and 23.03 dBm at 4,
6 and 9 GHz (table below). The pole used to be fitted to one-tone drives at 6 and 10 GHz,
where the cells compress more at 10 GHz, and to products at 6 GHz alone. With the parameters
of that fit at ``tt`` (``model_linearity`` on commit 0f9e6f9) the model's law gives 22.74,
22.33 and 21.49 dBm at 4, 6 and 9 GHz, against 23.57, 22.90 and 23.01 dBm for the cells in
two-drive trial runs at 80 points a period, so it read 1.5 dB low at 9 GHz. The products now
set the pole. ``model_linearity`` runs, after the trim search and the S-parameters:

* one tone at 10 GHz, +2 dBm available, read over its last 1.5 ns of 2.5 ns, for the
  saturation;
* equal tones at 3.0 and 3.4 GHz and at 9.8 and 10.2 GHz, -19 dBm available each, for the
  soft limit and the pole (the fit's pairs);
* equal tones at 3.8 and 4.2, 5.8 and 6.2, and 8.8 and 9.2 GHz, -19 dBm each, which the fit
  does not see (the check's pairs).

Every pair is 400 MHz apart and read like ``twotone``'s. At 800 MHz the cells' OIP3 at 6 GHz
was 0.9 dB lower (22.03 against 22.91 dBm), because the upper product at 7.2 GHz grows faster
than the lower one, so a fit at another spacing would not carry over. Each pair's intercept is
read from its one drive, for the cells and for the model alike. The fit halves the products'
dBc residuals, so that each counts as the intercept it moves, and weighs them with the
one-tone gain drop in dB. The model is then run with the same drives, and row ``model_oip3``
is the largest difference of the three check pairs.

``model_linearity`` gave, at ``tt`` as its own run on commit 5064315, and at the other corners
through ``make model-fits`` on 5e39ae2, whose benches differ from it only in comments:

=========================================  =======  =======  =========  =======
``model_linearity``                        tt       slow     slow_cold  fast
=========================================  =======  =======  =========  =======
Fit, 3.0 and 3.4 GHz, cells (dBm)          23.52    22.79    24.41      23.96
Fit, 3.0 and 3.4 GHz, model (dBm)          23.52    22.71    24.39      23.99
Fit, 9.8 and 10.2 GHz, cells (dBm)         22.86    21.41    22.61      23.94
Fit, 9.8 and 10.2 GHz, model (dBm)         22.78    21.27    22.41      23.79
Check, 3.8 and 4.2 GHz, cells (dBm)        23.47    22.62    24.02      24.24
Check, 3.8 and 4.2 GHz, model (dBm)        23.48    22.76    24.31      23.95
Check, 5.8 and 6.2 GHz, cells (dBm)        22.86    21.89    23.13      23.90
Check, 5.8 and 6.2 GHz, model (dBm)        23.25    22.32    23.74      23.92
Check, 8.8 and 9.2 GHz, cells (dBm)        23.03    22.29    23.75      23.95
Check, 8.8 and 9.2 GHz, model (dBm)        22.88    21.55    22.73      23.77
Largest difference of the check (dB)       0.39     0.74     1.02       0.30
Gain drop, 10 GHz, +2 dBm, cells (dB)      2.39     2.08     2.59       3.27
Gain drop, 10 GHz, +2 dBm, model (dB)      2.70     2.34     2.93       3.50
Soft limit (mA)                            132.9    123.2    152.2      144.6
Saturation current (mA)                    60.9     62.4     63.4       56.4
Pole (GHz)                                 25.2     16.0     14.0       1000
=========================================  =======  =======  =========  =======

Row ``model_oip3`` runs at ``tt``, where it reads 0.39 dB. The other corners are recorded for
the model's sweeps. At ``fast`` the pole ran to its bound, since the cells' OIP3 is flat
across the band there.

A zero and a pole can only lower the intercept as the frequency rises, so the cells' dip at
6 GHz is the model's largest error at ``tt``. At ``slow_cold`` the cells' OIP3 falls 1.15 dB
from 9 to 10 GHz, and the pole fitted at 10 GHz carries that fall to 9 GHz, where the model
reads 1.02 dB low. That corner is not held by the row, and the model's figures at 9 GHz and
``slow_cold`` should be read with it in mind. Because the row's figure misses there,
``signoff sim`` exits non-zero at ``slow_cold`` and ``make model-fits`` stops before it
copies ``linearity.json``. For the sweeps in the datasheet it was copied from the run's folder
by hand. Part of the difference at 6 GHz is the model's
small-signal gain, which is fitted with 5 to 7 GHz left out (row ``model_s21``).

With its third-order term set by the products, the model compresses more than the cells at
strong drive, 0.23 to 0.34 dB more gain drop at 10 GHz and +2 dBm, so its P1dB reads low. A
one-tone drive at 6 GHz as well changed the check's differences by 0.01 dB in a trial fit on
the ``tt`` runs, and was left out for its run time.

Run time
~~~~~~~~

These benches run in CI at the corners of their rows. The table gives the wall time of each
run with ``-j 1``, before the step rule (commit 0f9e6f9) and after it, both measured on this
machine while it was loaded to 6 to 8 of its 8 cores, so an idle core runs each faster. The
user CPU time of each run was within 2 % of its wall time.

======================  =========  ==============  ==============
Bench                   Corner     Before (s)      After (s)
======================  =========  ==============  ==============
``twotone``             tt         89              91
``twotone``             slow       125             127
``twotone``             slow_cold  186             211
``twotone``             fast       94              122
``compression_edges``   slow       227             200
``compression_edges``   slow_cold  248             195
``compression``         slow       133             149
``compression``         slow_cold  160             127
``model_linearity``     tt         205             195
Total                              1467            1417
======================  =========  ==============  ==============

The same load moved one run by 10 to 15 % between tries (``compression`` at ``slow`` took
139 s at half the step and 149 s at the step), so five of the runs were repeated in pairs, the
tree of 0f9e6f9 and commit d202429 (672997e for ``model_linearity``, with the same benches)
started together, so that both saw the same load:

======================  =========  ==============  ==============
Bench                   Corner     Before (s)      After (s)
======================  =========  ==============  ==============
``twotone``             slow_cold  157             172
``twotone``             fast       77              98
``compression_edges``   slow       266             238
``compression``         slow_cold  140             149
``model_linearity``     tt         184             199
Total                              824             856
======================  =========  ==============  ==============

Side by side, the finer step costs ``twotone`` 15 to 21 s a run and ``model_linearity``
15 s, and the coarser step at 3 GHz saves ``compression_edges`` about 28 s, so the nine CI
runs together take about as long as before, within a few percent either way. The longest run
is ``twotone`` at ``slow_cold``, where most of the time goes to the trim search's operating
points at -40 C. ``model_linearity`` reads each pair at one drive to stay within this budget:
with two drives a pair it took 351 s at ``tt``.

Design failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Products read with a plain transform were off by up to 9 dB
   The first two-tone run gave a product slope of 4.4 between -24 and -19 dBm, and the
   product at -19 dBm moved by 4 dB when the 5 ns window was moved by 0.5 ns. The fundamentals
   still settle after the drive is switched on, and a rectangular window leaks them into the
   products' bins two bins away. ``tone_peaks`` now weights the record with a Hann window, and
   refuses tones less than two bins apart. Two window positions then agree within 0.2 dB.

Tones 800 MHz apart in a 1.25 ns window were unreadable
   The products fell in the bins next to the fundamentals. Every two-tone pair is read over
   5 ns.

A 3 ps step read the products at 9 GHz 1.1 dB low
   With tones at 9.6 and 10.4 GHz at ``slow_cold`` the product slope was 1.97, and the model's
   fit had been moved to 5.6 and 6.4 GHz to avoid it. The cause is the step: ngspice shortened
   most steps under the 3 ps cap at these frequencies, and the uneven steps raised the floor
   of the spectrum to the products' level (the trial runs above). Every RF transient now takes
   its step from its highest frequency read, and a record with uneven steps is refused. The
   fit's pair at 9.8 and 10.2 GHz now reads at every corner.

The model's OIP3 held only beside its fit
   Fitted at 5.6 and 6.4 GHz and checked at 5.8 and 6.2 GHz, the model's law read 0.83, 0.57
   and 1.52 dB under the cells at 4, 6 and 9 GHz (above). The fit now takes its pole from pairs
   at both ends of the band, and the row checks three pairs.

Pairs read at -14 dBm made the model's products grow too fast
   With every pair read at -14 dBm (commit 28ffe11), where the products lie 50 dB under their
   tones, every intercept held within 0.05 dB at half the step and the row read 0.43 dB at
   ``tt``. The fit then took a larger soft limit (133 to 195 mA against 123 to 152 mA), so the
   model's third-order term weakened against its saturation, its products grew with slopes of
   3.30 to 3.70 between -30 and -20 dBm at ``slow_cold`` and ``fast``, and three of the twelve
   points of ``make oip3`` failed. The
   difference at 9 GHz also grew to 1.22 dB at ``slow_cold``. The pairs are read at -19 dBm,
   where every sweep point passes.

Fit pairs read at one drive, checked at two, set the level off
   Fitting the model's law to two-drive trial runs at ``tt`` with each fit pair read only at
   -14 dBm put the model up to 0.86 dB above the cells' two-drive intercepts, and only at
   -24 dBm up to 0.52 dB below, because the model's products grow a little faster with the
   drive than the cells'. With two drives for every pair the bench held within 0.36 dB on
   commit f38d821 but took 5.8 minutes. Fit and check now read every pair at the one drive
   between them, -19 dBm, for the cells and the model alike.

A step written with six digits was refused
   ``model_linearity`` wrote 1.17925 ps for 1/(80 x 10.6 GHz), a hair above the rule, and its
   own check refused the record after a six-minute run. Steps are written with ten digits,
   and a step within 1e-4 of the rule is taken.

A parameter used only inside an expression was not seen
   ``--at step_divider=2`` on a deck whose only use was ``.csparam step={1 / (step_divider *
   ...)}`` stopped with "the deck never uses {step_divider}". The decks bring the parameter
   itself into the control block (``.csparam step_divider={step_divider}``) and work out the
   step there.

A drive level was lost after the first transient
   A deck that set two sources after each ``tran`` gave "&peak: no such variable", and the
   next runs had no drive and stopped with a timestep too small. As in the trim search, each
   analysis makes a new plot, so the peak is worked out again before the sources are set.

Three drives overstated the band-edge compression
   At ``slow`` the drives of the ``compression`` bench (-15, -2 and +2 dBm) gave 0.38 dB at
   3 GHz and 0.49 dB at 10 GHz, against 0.35 and 0.45 dB with drives 2 dB apart around 8 dBm
   output. ``compression_edges`` uses the closer drives.

The model bench passed a third of its time limit
   On a loaded machine it took 4 min 5 s at ``tt`` before any two-tone run was added, against
   its 10 minutes. The code sweep and the bias fit moved to a ``model_codes`` bench of its own,
   and ``model_linearity`` runs everything after one trim search in one deck, with the
   S-parameter ports' own 50 ohm as the source and load of the transients.

A warning became a figure again
   The first ``model_linearity`` run printed ``out = 20`` from scikit-rf's divide-by-zero
   warning on the model's S12. That bench also reads the model's S21 with the warning silenced.

Power-down and calibration on request
-------------------------------------

EN and CAL_REQ reach the logic through two-flop synchronisers, like ``vcc_ok``, and CAL_REQ
has a third flop for its rising edge. A fall of EN clears its synchroniser at once, as RST_N
does, and only its rise is synchronised. The search runs only while EN and ``vcc_ok`` are both
high. Once CAL_DONE is high the logic holds its code whatever EN and ``vcc_ok`` do, with the
clock running or stopped. We chose to hold it through a fall of ``vcc_ok`` too, because the
``vcc_ok`` detector is off in power-down and reads low there, and because the code is a
property of the die rather than of the supply. A new search is the user's call, by CAL_REQ.

=========  ==========================================  ==========================================
State      Leaves on                                   Goes to
=========  ==========================================  ==========================================
WAIT       EN and ``vcc_ok`` high                      SEARCH
SEARCH     EN or ``vcc_ok`` low                        WAIT, code 16
SEARCH     last bit decided                            FINISHED, CAL_DONE high
FINISHED   CAL_REQ rising with EN high                 SEARCH, code 16, CAL_DONE low
=========  ==========================================  ==========================================

A CAL_REQ edge during WAIT or SEARCH, or with EN low, is dropped and not remembered, since the
search under way gives a fresh code anyway. A request taken while ``vcc_ok`` is still low
spends one cycle in SEARCH and then waits in WAIT like any interrupted search.

==============================================  ==========
Sequence                                        Cycles
==============================================  ==========
reset release to CAL_DONE, EN and vcc_ok high   48
later of EN and vcc_ok rising to CAL_DONE       48
EN or vcc_ok back after a fall, to CAL_DONE     48
CAL_REQ rising to CAL_DONE                      48
CAL_REQ rising to CAL_DONE falling              3
==============================================  ==========

Each count of 48 is 2 synchroniser cycles, 1 cycle to start and 5 bits of 9 cycles. A search
restarts on the first clock after EN falls, or on the third after ``vcc_ok`` falls, so EN can
stop the clock at once and the search still restarts when the clock comes back. The logic
bench checks each count and each of these boundaries exactly (380 cases, 0 failures, commit
1b278b0).

The logic synthesises to 25 flops, two of them for EN and three for CAL_REQ. The flow (flow
bench, commit 1b278b0, 4.4 minutes with the DRC) still closes with wide margins:

==========  ================  ================
Corner      Setup slack (ns)  Hold slack (ns)
==========  ================  ================
slow        78.19             0.396
fast        79.11             0.136
==========  ================  ================

Routing and the kit's DRC found no violation. Hold at the fast corner was 0.129 ns before the
new inputs. Its worst path is now ``state[1]`` feeding itself, not one of the synchronisers,
and EN's recovery and removal to its synchroniser are not among the worst paths.

Design failures met
~~~~~~~~~~~~~~~~~~~

A request through WAIT took 49 cycles
   With FINISHED going to WAIT on a request, the search started one cycle later than after
   reset. FINISHED already reads the synchronised edge in the cycle in which WAIT reads
   ``vcc_ok`` after reset, so WAIT added a cycle. A request now goes straight to SEARCH at
   code 16 and takes 48 cycles.

A search missed EN falling when the clock stopped at once
   With a plain two-flop synchroniser on EN, a search whose clock stopped before the
   synchroniser had seen EN fall carried on when the clock came back, as if nothing had
   happened. In the logic bench (case "en low and clock stopped after 20 cycles") it ended
   28 cycles after the clock came back, on code 24 where the loop now called for 8.4. A fall
   of EN now clears its synchroniser without a clock.

The whole-IP run of the modes took 6 minutes
   The wake-up and the request were first a bench of their own, which ran its own reset
   search before the power-down. At ``tt`` it took 375 s, against 180 to 200 s for ``system``,
   and most of that went into the two searches' clock edges. The ``system`` bench now holds
   the clock and drops EN after its reset search, wakes, and runs the request before its
   6 GHz tone, so one search is saved at every corner. It took 317 s at ``tt``, with the
   same reset search, code and gain as before (``signoff sim`` at ``tt`` on 7c599da merged
   with the first power-down switches, 4d4aa78).

The first request check read CAL_DONE too early
   The bench checked that CAL_DONE had fallen 150 ns after CAL_REQ rose, but the request
   needs three clock edges (two to synchronise, one for the edge), so CAL_DONE falls 250 to
   350 ns after the rise. The first run at ``tt`` stopped there although the request had
   worked. The check now looks 0.4 us after the rise.

Model of power-down and wake-up
-------------------------------

EN drives one state in ``dpa_amp``, a node that is 1 when the amplifier is on and 0 in
power-down. It follows EN (taken at VDDL/2) through a first-order lag, with ``wake_tau_ns``
while EN is high and ``sleep_tau_ns`` while it is low. The lag is a ``ddt`` on a 1 nF node,
because OpenVAF gets the event and delay functions wrong. Every part of the on state is scaled
by the state: the cells' and replica's current, the VCC current outside the cells, the VDDL
current, the output current and ``vcc_ok``. What is left in power-down is given by these
parameters:

======================  ==================================================================
Parameter               Meaning with EN low
======================  ==================================================================
``off_vcc_ua``          VCC current
``off_vddl_ua``         VDDL current
``iref_off_v``          IREF pin voltage at 50 uA, on the same exponential law as the pin
                        in the on state
``input_off_ohm``,      resistor and capacitor from RFIN to ground
``input_off_ff``
``output_off_ohm``,     resistor and capacitor from RFOUT to ground
``output_off_ff``
``feedthrough_ff``      capacitor from RFIN to RFOUT, mostly the cells' junction
                        capacitances in series through the CE and CB devices
======================  ==================================================================

The ports blend from their on values to their off values with the state, and the feed-through
current is scaled by one minus the state. With EN high the state is exactly 1, so every present
behaviour is unchanged. The model's S-parameters at ``tt`` were identical to those of the
model before EN was added, to the last digit.

The ``model_modes`` bench (``benches/model_modes.py``) fits these from one transistor run at
code 16, without the logic and with the clock held low:

* S-parameters with EN low, from 1 to 20 GHz;
* a transient that starts in power-down, with the comparator's latch set by ``.ic`` as in the
  ``pd`` bench. The supply currents, the cells' current and the IREF pin are averaged over 20
  to 90 ns. EN rises at 100 ns and falls at 1.7 us. The on current is the mean over the last
  200 ns before the fall, and it must move by less than 0.1 % between the two halves of that
  span.

Each lag is fitted so that the first-order lag settles in the same time as the cells. The wake
lag is the time from EN's rise to the cells' current within 1 % of the on current, divided by
ln 100. The sleep lag uses the time to fall below 1 % of the on current. The ports and the
feed-through are started from the amplifier's own pi network (from its Y-parameters), and
then fitted together to \|S11\|, \|S21\| and \|S22\| in dB from 3 to 10 GHz. The model is
then run through the same analyses with the fitted card.

The rows ``model_pd_current``, ``model_pd_s21`` and ``model_wake`` are stretch rows on the
model's power-down current, its S21 with EN low and its 1 % wake time. ``model_modes`` gave
these figures on commit 91c43e4, and the same fits again in ``make model-fits`` on e90af23:

=========================================  =========  =========  =========  =========
``model_modes``                            tt         slow       slow_cold  fast
=========================================  =========  =========  =========  =========
VCC plus VDDL current, EN low, cells (nA)  2.79       5.16       1.30       4.61
Difference of the model (nA)               < 0.001    < 0.001    < 0.001    < 0.001
IREF pin, EN low (V)                       0.040      0.063      0.046      0.025
Largest S21, EN low, cells (dB)            -34.69     -34.32     -34.33     -35.41
Largest S21, EN low, model (dB)            -35.23     -34.73     -34.75     -35.87
S21 difference, 3 to 10 GHz (dB)           0.59       0.82       0.81       0.58
S22 difference, 3 to 10 GHz (dB)           5.37       4.22       4.27       5.83
On current at code 16 (mA)                 24.67      24.56      24.53      24.76
Wake-up to 1 %, cells (ns)                 355.5      366.3      317.3      346.2
Wake-up to 1 %, model (ns)                 355.6      366.3      317.4      346.3
Wake-up to half, cells (ns)                232.4      221.9      222.5      240.9
Wake-up to half, model (ns)                53.6       55.2       47.8       52.2
Fall to 1 %, cells (ns)                    7.70       13.17      9.03       5.92
``wake_tau_ns``                            77.20      79.53      68.91      75.17
``sleep_tau_ns``                           1.67       2.86       1.96       1.29
``off_vcc_ua``                             0.00142    0.00403    0.00117    0.00244
``off_vddl_ua``                            0.00137    0.00113    0.00014    0.00218
``iref_off_v``                             0.0399     0.0633     0.0462     0.0248
``input_off_ohm``                          50.0       44.3       44.4       45.8
``input_off_ff``                           19.0       29.6       28.4       0.0
``output_off_ohm``                         26.4       24.5       24.7       28.4
``output_off_ff``                          0.0        0.0        0.0        0.0
``feedthrough_ff``                         16.0       19.0       18.8       14.8
=========================================  =========  =========  =========  =========

The cells draw nothing for about 220 ns after EN rises (at ``tt`` the current is 0.0 % of the
on current at 200 ns, 59 % at 240 ns and 94 % at 300 ns), so a first-order lag matched at 1 %
reaches half the on current 170 to 190 ns early.
In a system simulation the model's gain is therefore present too early in the first 300 ns
after EN rises, and its 1 % time is right. The off ports follow the size of the cells'
S22 (-8 to -16 dB) but not its ripple across the band, which is 4 to 6 dB away.

Design failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The on state's operating point failed at ``slow``
   After the power-down switches were added, an ``op`` with EN high at code 16 received NaN
   from the HBT self-heating and failed gmin stepping, source stepping and the transient
   fallback (four to six minutes a try). The ``model_codes`` operating points at ``slow`` on
   the same netlist converge after dynamic gmin stepping, and that bench took 3.2 minutes,
   against 1.5 minutes on the netlist before the switches (one run each). The
   bench now reads the on current at the end of its own wake-up, and needs no operating
   point with EN high. The new nodes of ``dpa_enable`` have no guess in ``top.inc``, and in a
   trial at ``slow`` the same operating point converged in 7 s with ``.nodeset
   v(xtop.vcc_bias)={vdd} v(xtop.off_vcc)=0 v(xtop.en_vcc)={vdd}`` added, at 24.565 mA
   against the bench's 24.564 mA from the transient. In ``make model-fits`` on commit e90af23
   the ``model`` bench failed at ``slow`` and ``slow_cold``, and ``model_codes`` and
   ``model_linearity`` at ``slow_cold``, each at its first operating point with EN high, so
   those corners have ``modes.json`` but not every other part of their fit.

Supply currents at an operating point with EN low were not the leakage
   The comparator's latch is metastable at an operating point in power-down and draws a
   crowbar current from VDDL. The supply currents are read in the transient, whose start
   holds the latch with ``.ic``.

A port fitted by its mean conductance hid the output mismatch
   The method of the ``model`` bench gave the output with EN low as 44 ohm and 8 fF, and
   the model's S22 as -24 dB, where the cells show -8 to -16 dB (a difference of 16.5 dB at
   ``tt``). The ports and the feed-through are now fitted together to the three magnitudes.

A resistor in series with the feed-through capacitor was not needed
   In a trial at ``tt`` before the switches existed, with the core's bias node held at 0 V,
   the resistor ran to its lower bound, and the capacitor alone held S21 within 0.58 dB. The
   feed-through is one capacitor.

Operating points of the code sweep failed at ``slow_cold``
   ``model_codes`` solved an operating point at each of the 32 codes. With the power-down
   switches in, four of them at ``slow_cold`` (codes 9, 19, 21 and 22) received NaN from the
   HBT self-heating and failed every fallback, and the run took over ten minutes where it had
   taken 203 s. Code 9 alone failed the same way with ``itl1=500`` and without the bench's
   guesses, and converged in 6 s with ``noopiter`` or ``gmin=1e-11``, but each of those still
   left one or two of the 32 codes failed. The bench now solves the operating point at code 16
   only, as the trim benches do, and steps the transistors through the codes in one
   transient with the clock held low, reading each code over the last 100 ns of its window.
   With windows of 0.5 us, a code after a carry was still ringing: 15 to 16 read 7e-4 high,
   and the fit's residual grew from 0.0055 % to 0.066 % at ``tt``. Each code now gets 0.5 us
   for every bit that changes (2.5 us for 16), 29.5 us in all.

A difference of a few femtoamperes was taken for a wrong unit
   ``signoff`` refused ``pd_current_err_ua`` of 5e-8 as not printed in uA. The bench entry
   lists it in ``as_printed``.
