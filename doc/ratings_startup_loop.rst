Ratings under drive, start-up and the IREF loop
===============================================

Three questions from the review of the first whole circuit have their own benches and rows:
which breakdown rating applies to the cell devices at full drive (V2), whether the IREF input
always starts when VCC comes up late (V3), and whether the IREF input loop is stable (V4).
None of them needed a circuit change. The DAC file was only restructured so that its loop can
be broken by a bench.

Ratings under drive
-------------------

At the fast corner and 8 dBm output, the CB device of cell 1 reaches 2.1 V of Vce at 3 GHz,
well above the typical BVCEO of 1.6 V. BVCEO is an open-base figure. It is the voltage at
which the holes made by avalanche at the collector junction, flowing out through the base,
cancel the base current that the device needs, so that the transistor amplifies its own
avalanche current. If the mean base current stays positive with the cell's own base network,
the device is not in that state, and the rating that applies is the collector-base one, BVCBO
(3.8 V minimum, SG13G2 Process Specification, section 3.1). The CB bases see 2.9 kohm at DC,
so we check both conditions directly.

The ``ratings`` bench (``benches/ratings.sp`` with ``benches/ratings_post.py``) runs the trim
search, takes the quiescent point, then drives the amplifier at 3 and at 6 GHz. At each
frequency it trims the source amplitude until the output tone is 8 dBm (0.794 V peak), runs 30
periods and keeps the last 6. The post script prints, for cells 1 and 4, the peak Vce and
peak Vcb of the CE and CB devices and the mean base current of each device. It also checks
that the output really is 8 dBm, within 0.1 dB.

The mean base current is read from the feed resistors and not from the device models, so
that it works on the extracted core as well, where devices lose their names. Each group of
bases shares one node fed through one resistor (``xrfce``, 1.1 kohm, and ``xrfcb``,
2.9 kohm), and the other branches on those nodes are capacitors (Cb through the stopper, and
Ca), which carry no mean current. The mean drop across the feed, divided by the feed's
resistance and by the number of bases on it (16 CE, 8 CB), is the mean base current of one
device. The bench holds copies of
both feed resistors at 1 uA to measure their resistance at the corner, so these copies must
follow any change of ``xrfce`` or ``xrfcb``. At the quiescent point this agrees with the
model's own base current to 0.1 nA. Under drive, on the schematic at the fast corner, it reads
0.01 to 0.03 uA more than the mean of the model's static base current. The rows use the
terminal current that the feed carries, because that is what the base network sees.

Inner nets are saved under both their schematic names (``xtop.xcore.xcell1.cbb``) and their
extracted names (``xtop.xcore.xcell1_cbb``). ngspice keeps the one that exists, and the post
script takes whichever it finds and fails when it finds neither. The drawn core labels the
emitter of the first CE device of cells 1 and 4 (``xcell1_xce1_e1``), so the CE Vce is
printed on the extracted core as well.

The figures below are from the drawn core, extracted, with the two-device CE units and the
re-centred lines, at the fast corner
(``signoff sim signoff/dpa.toml ratings --corner fast -j 1 --out build/me/ratings_fast``)
and once at 85 C outside CI
(``signoff sim signoff/dpa.toml ratings --corner fast --at temp=85 -j 1 --out
build/me/ratings_fast85``). The trim search ends at code 10 at -40 C and at code 11 at 85 C.

===========================================  =========  =========
Figure                                       fast       fast, 85 C
===========================================  =========  =========
Quiescent base current, CE / CB (uA)         0.12/0.32  0.33/0.86
Peak Vce, CB of cell 1, 3 GHz (V)            2.17       2.13
Peak Vce, CB of cell 4, 3 GHz (V)            1.92       1.88
Peak Vce, CB of cell 1 / 4, 6 GHz (V)        1.65/1.91  1.62/1.86
Peak Vce, CE of cell 1 / 4, 3 GHz (V)        1.79/1.71  1.83/1.74
Peak Vcb, CB of cell 1, 3 GHz (V)            1.32       1.39
Peak Vcb, CE of cell 1, 3 GHz (V)            0.95       1.11
Mean base current, CB of cell 1, 3 GHz (uA)  0.031      0.245
Mean base current, CB of cell 4, 3 GHz (uA)  0.20       0.62
Mean base current, CE of cell 1, 3 GHz (uA)  0.095      0.23
Mean base current, CB of cell 1, 6 GHz (uA)  0.32       0.90
Least mean base current (uA), row            0.031      0.245
Largest peak Vcb (V), row                    1.32       1.39
===========================================  =========  =========

The CE figures are per device, and a CE unit now has two devices at half the current, so its
quiescent base current is half what it was with one.

No base current reverses at either temperature, and the largest Vcb, 1.39 V, is little more
than a third of the BVCBO minimum. The CB device of cell 1 at 3 GHz is the tight case. Its
collector sees the open end of the 200 ohm line, where the swing is largest, and at -40 C
avalanche takes 90 % of its quiescent base current at the peaks. At 85 C the higher base current of the lower beta wins,
even though avalanche itself is stronger. A stiffer CB base at DC would not change the sign of
the mean base current, so the base network was left as it is. The margin is thin, though. A
larger drive, a cell that carries less than its share of current, or a base network that
couples more of the collector swing would reverse it first.

The row now holds the least ratio of mean to quiescent base current, at least 0.5, so that
half of every probed device's base current is left under drive. With the mirror's beta helper
(commit a4feebb) it read 0.073 at fast and 0.258 at fast with 85 C, and 0.038 to 0.114 over
20 mismatch samples at fast, always for the CB devices of cell 1 at 3 GHz. In CI's run of
982ee8d it reads 0.071 at fast. None of the seven
attempts recorded in "ratings_base_current: attempts" reaches 0.5, so the row is marked out of
reach and stands in the pending list with its best figure.

Past 8 dBm
~~~~~~~~~~

The design review of the repaired core extrapolated the CB devices of cell 1 to reverse near
9.5 dBm at fast. The bench now raises the 3 GHz drive from the 8 dBm point in eight steps of
0.5 dB and prints the least ratio at each, the least over the sweep (stretch row
``ratings_sweep_ratio``, which asks for no reversal), and the output power of the first
reversal if there is one. On the drawn core at fast (CI's run of 982ee8d) no probed base
current reverses:

================  =====  =====  =====  =====  =====  =====  =====  =====  =====
Output (dBm)      7.99   8.45   8.90   9.33   9.75   10.15  10.53  10.90  11.24
Least ratio       0.071  0.045  0.083  0.205  0.417  0.658  0.697  0.739  0.742
================  =====  =====  =====  =====  =====  =====  =====  =====  =====

The least is 0.045 at 8.45 dBm, for the CB devices of cell 1. The first run of the sweep, on
commit ec28e5e before the DAC's output mirror was widened, gave 0.047 there. Above that the ratio
recovers, because at the negative peaks the CB device's collector-base junction conducts
forward and adds base current. The CE devices of cell 1 stayed between 0.74 and 0.78 over the
sweep in the run on ec28e5e. The extrapolation missed this turn, so the sign holds to 11.2 dBm at
this corner, although the margin at 8.5 dBm is only 5 % of the quiescent base current.

Start-up with VCC ramping
-------------------------

The DAC's IREF input is regulated by a loop that also has a state with no current. In normal
operation the ``system`` bench starts from an operating point with both supplies up, so that
state is never tried. The second case of the same bench holds VDDL up, releases RST_N at
1 us, and ramps VCC from zero to the corner's value between 1.5 and 6.5 us. ``vcc_ok`` must hold
the search until VCC is up, and the DAC must then come out of the zero-current state by
itself. The cell current after calibration is now the row ``icq_cal_vcc_ramp``, held to the
same 22.56 to 25.44 mA as the main case at every corner.

The ramp case is now a bench of its own, ``vcc_ramp``, so that neither whole-IP transient
runs long on a loaded machine. ``benches/vcc_ramp_post.py`` exits with an error and prints no
figure when reset is never released, when ``vcc_ok`` never rises after the release, when
CAL_DONE never rises, when CAL_DONE rises before ``vcc_ok``, or when CAL_DONE comes too late to
leave 0.3 us of settled current before the end of the record. The ramp stays slow, because
that is the case the review asked for, with all five decisions falling inside the ramp if the
search started early.

The figures come from ``make check`` (``signoff run signoff/dpa.toml``) on the extracted core
with the two-device CE units; the README names the run.

=========  =============  ============  ====  ============  ============
Corner     vcc_ok at VCC  Cycles after  Code  Ramp case     Main case
           (V)            reset               current (mA)  current (mA)
=========  =============  ============  ====  ============  ============
tt         2.431          98            14    24.071        24.071
slow       2.463          102           22    24.050        24.050
slow_cold  2.424          101           14    23.982        23.982
fast       2.402          95            10    24.139        24.139
=========  =============  ============  ====  ============  ============

The search lands on the same code in both cases at every corner, so the start from zero VCC
leaves no trace. Note that at the slow corners ``vcc_ok`` rises within 0.1 V of the 2.55 V
supply.

The IREF input loop
-------------------

The input sinks IREF in m1, whose gate node (``x``) also drives every copy in the DAC. The
common-gate device m2 holds the pin near 0.12 V and feeds ``x`` from the pin, and the PMOS
``xmpx`` feeds ``x`` a fifth of m1's current through the mk mirror. A rise of the pin lowers
the current of m2, which lets ``x`` rise and m1 sink more, so the loop is negative. Node ``x``
holds the gates of 277 units and is the dominant pole, and the pin with its 0.2 pF of source
capacitance is the second.

Every loop of the input passes through ``x``, so the loop is broken there. ``dpa_dac`` is now a
wrapper around ``dpa_dac_body``, in which ``x`` is split into its driven side (``xdrive``: the
drains of m2 and ``xmpx`` and the start-up follower) and its gate side. The wrapper ties the two
together, so the circuit and its node names (``xdac.x``, ``xdac.vb``) are unchanged, and the
bias bench gives the same figures to the last digit. The ``iref_loop`` bench
(``benches/iref_loop.sp`` with ``benches/iref_loop_post.py``) places ``dpa_dac_body`` with the
bench's IREF source (50 uA, 1 Mohm, 0.2 pF), the mirror reference of ``dpa_bias`` on ``mref``
and 7.2 kohm on ``tgt`` (the comparator's R_tgt). A 0 V source between the two sides keeps the operating point.

The loop gain comes from Middlebrook's double injection. One AC run injects a voltage in series
at the break, another injects a current into the driven side, and the two return ratios give
T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances on either side. The phase margin is
180 degrees plus the phase of T where its magnitude falls through 1, the least over every such
crossing. The post script prints it at codes 0, 16 and 31, because switched-off copies sit in
triode and load ``x`` differently, and the row takes the least.

The row asks for 45 degrees or more. Below that a step of IREF or of VCC rings with more than
about 25 % overshoot, which the trim search would read as a wrong decision if it lasted into
the latch clock. As a check on the injection, the bench also steps IREF by 1 % (1 ns edge) and
prints the overshoot of ``x``.

The figures come from ``signoff sim signoff/dpa.toml iref_loop --corner CORNER -j 1 --out
build/me/loop_CORNER``, and CI's run gives the same phase margins. Each run takes about 3
seconds.

=========  ============  ============  ===============  =============
Corner     Loop gain at  Phase margin  Unity-gain       Step
           10 Hz (dB)    (deg)         frequency (MHz)  overshoot (%)
=========  ============  ============  ===============  =============
tt         74.4          69.9          8.0              4.6
slow       66.3          78.1          4.9              7.6
slow_cold  73.0          71.2          7.8              6.1
fast       79.4          65.0          9.9              5.4
=========  ============  ============  ===============  =============

The margin hardly moves with the code (0.1 degree from code 0 to 31). At tt and fast an
overshoot of 4.6 to 5.4 % is what a two-pole loop with 65 to 70 degrees of margin gives, so the
two methods agree. At the slow corners ``x`` does not ring. It peaks about 100 ns after the step
and then sinks by 6 % of the step over some 300 ns while the pin recovers, a slow settling tail
rather than a resonance, so there the overshoot overstates what the phase margin says.

Rows
----

================================  ==============================  ============  ==========
Row                               Figure                          Limit         Corners
================================  ==============================  ============  ==========
``ratings_base_current``          ``ratings.ib_ratio_min``        at least 0.5  fast
``ratings_vcb_peak``              ``ratings.vcb_peak_max_v``      at most 3.8   fast
``ratings_sweep_ratio``           ``ratings.ib_ratio_sweep_min``  at least 0    fast
                                                                  (stretch)
``icq_cal_vcc_ramp``              ``vcc_ramp.icq_ma``             22.56 to      every
                                                                  25.44
``iref_loop_margin``              ``iref_loop.iref_loop_pm_deg``  at least 45   every
================================  ==============================  ============  ==========

The ratings rows run at the fast corner only, where the supply, the swing and the beta are
highest. The 85 C case above is run once outside CI.

Design failures
---------------

The voltage injection alone read a loop gain of 37 at 10 GHz
   With a series voltage source at ``x``, Tv is the loop gain plus the ratio of the driven
   side's impedance to the gate side's. The driven side is a cascode and the gate side is
   several picofarads of gates, so that ratio stays large at high frequency and the magnitude of Tv never falls through 1.
   The bench adds the current injection and combines the two.

The ratings bench lost its probes on the extracted core
   On the drawn core the devices are renumbered and inner nets are renamed (``xcell1/cbb``
   becomes ``xcell1_cbb``), so the model's base current and the schematic net names were gone.
   The base current is now read from the feed drops, the nets are saved under both names, and
   the post script picks the one that exists. The layout now labels one CE emitter in cells 1
   and 4, so their Vce is printed on the extracted core too.

The ramp case printed 0 when ``vcc_ok`` never rose
   The post script wrote 0 as the trip voltage and a done flag of 0 in place of failing, so a
   start-up that never happened looked like a figure. It now exits with an error and prints no
   ramp figure.

Probe names in the ratings deck expanded to nothing
   ngspice takes dots as part of a variable name, so ``xcell$cell.xce1`` looked up a variable
   ``cell.xce1``. The deck writes ``xcell{$cell}.xce1``.
