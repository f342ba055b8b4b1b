dpa design review
=================

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked cases by hand and reported faults R1 to R12. A second reading of the plan
added S1 to S3. Every fix below is in the first cut of the circuits and benches.

Each figure names its run. In the R and S entries, CI RUN is CI's whole ``signoff run
signoff/dpa.toml`` on commit fb5a749, and the block benches (``cell``, ``lines``, ``bias``,
``comp``, ``cosim``) ran through ``make -j8 blocks`` on the same tree, which runs ``signoff sim
signoff/dpa.toml BENCH --corner CORNER`` at every corner. Those figures are from the first cut,
on the schematic. The V entries, from the review of the first whole circuit, name later runs.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Figure
   * - R1
     - An open far end and HBT output resistance of tens of kilohms give S22 of -0.4 to -2.3 dB.
     - blocks s22_max
     - A DC-blocked rppd absorber at each collector node, plus an RLC absorber at RFOUT for the low band.
     - ``sp`` s22_max at every corner; S22 curve in the datasheet
     - CI RUN: -10.83 dB (fast) to -8.17 dB (slow)
   * - R2
     - Node capacitance of tau/Zc,k, and none at RFOUT, drops S21 to 7.7 dB at 10 GHz and gives cell 1 a capacitive load.
     - blocks s21_min
     - Pi sections: 44 to 310 fF at the cell nodes and 177 fF at RFOUT.
     - ``lines`` bench (each cell's load at 3, 6 and 10 GHz); ``sp`` s21_min
     - lines, tt: cell loads 108 to 242 ohm, reactance 59 ohm or less; CI RUN: s21_min 9.82 dB (slow) to 12.39 dB (fast)
   * - R3
     - Ca of 100 to 400 fF grounds the CB base, so the CB device takes most of the swing and reaches its knee at slow.
     - blocks compression
     - Ca sized to split the swing (31 fF, see the design notes), and stability checked again with it.
     - ``cell`` bench, least Vce of both devices at 8 dBm; ``compression`` at slow and slow_cold
     - cell: 0.632 V (CE) and 0.719 V (CB) at slow, 0.675 V and 0.676 V at slow_cold; CI RUN: compression 0.45 dB (slow), 0.32 dB (slow_cold)
   * - R4
     - Preamplifier outputs near VCC cannot drive a StrongARM at VDDL and would overstress its thin gates.
     - blocks icq_cal
     - Emitter followers into rppd dividers put the latch inputs near 0.6 V.
     - ``comp`` bench: latch input common mode and resolution at slow and fast
     - comp: 0.603 V (tt), 0.582 V (slow), 0.534 V (slow_cold), 0.620 V (fast); resolution 0.02 % or better
   * - R5
     - One replica instance against four cells gives 3.6 % sigma from the area spread.
     - blocks icq_cal_mismatch
     - Replica of four separate 1-emitter devices, and cells of separate instances.
     - ``icq`` with 20 mismatch samples
     - CI RUN: 22.55 to 25.50 mA, sigma 0.70 mA (2.9 %), 2 samples outside; open, see the pending list
   * - R6
     - A supply ramp from 0 V stalls cold HBTs, and a failed trim operating point silently becomes a transient one.
     - blocks corners
     - The ``system`` bench starts from an operating point with the supplies up and RST_N low. The trim benches guess the latch and bias nodes.
     - ``system`` and ``icq`` at slow_cold and fast, logs free of the transient fallback
     - CI RUN: no ngspice error and no fallback note in any run; icq_cal 24.09 mA (slow_cold), 23.92 mA (fast)
   * - R7
     - Ratings held at the cold corner only and to the typical BVCEO.
     - margin
     - Vbe-tracking divider with two diodes, and no beta helper.
     - ``bias`` bench: largest DC Vce of any HBT at fast and at 2.85 V, 85 C
     - bias: 1.366 V at fast, 1.345 V at 2.85 V and 85 C
   * - R8
     - Reset released during a slow VCC ramp lets the search decide while the blocks are unpowered.
     - margin
     - ``vcc_ok`` from the bias holds the search in its wait state.
     - ``system`` ramp case; ``cosim`` bench
     - CI RUN: vcc_ok rose at 2.40 to 2.46 V, done 95 to 102 cycles after release, with the main case's code at every corner; cosim: search held (wait_held = 1)
   * - R9
     - 1 Mohm beside IREF at a 0.8 V pin leaks 1.6 % of the reference.
     - margin
     - Regulated IREF input near 0.12 V.
     - ``bias`` bench, 1 Mohm against 100 Mohm
     - bias: 0.24 % (tt), 0.27 % (fast)
   * - R10
     - Half an LSB is larger than budgeted away from code 16.
     - margin
     - DAC range sized to the measured spread plus 5 % each side, LSB near 1 %.
     - ``icq`` untrimmed rows and final codes at every corner and over mismatch
     - CI RUN: untrimmed 22.47 to 25.64 mA over corners and 23.85 to 25.44 mA over 20 samples; final codes 9 (fast) to 24 (slow)
   * - R11
     - Headroom at the slow corners puts the 8 dBm peak near the knee.
     - margin
     - Vbe-tracking CB bias and degeneration kept near 120 mV.
     - ``compression`` at slow and slow_cold; ``cell`` bench least Vce
     - as R3
   * - R12
     - CPU time of the whole run, about 184 CPU-minutes with the faults.
     - margin
     - Short three-level compression run, and faults aimed at short benches.
     - CI wall time of ``signoff run``
     - CI RUN: make check 317 s on 8 cores, 38 CPU-minutes, with no model, faults or flow yet; CI's make check on commit 0210d5b, with the model at four corners, the logic and flow benches and all four faults: 1081 s on 8 cores (the faults 436 s of it)
   * - S1
     - Rows that the specification holds on extracted cells are judged on the schematic core, so a loss from wiring would pass unseen.
     - blocks release
     - The core is drawn (``layout/dpa_core.py``), checked and extracted by ``signoff/core.toml``, and every bench of ``signoff/dpa.toml`` runs the extracted core. The wiring cost 1.1 dB of S21 at slow until the lines were re-centred (V6).
     - ``signoff run signoff/core.toml``; every row of ``signoff/dpa.toml``
     - see V6
   * - S2
     - VCC ramping slowly after reset release: every decision is made just above the ``vcc_ok`` trip, and the code is then frozen while VCC rises.
     - margin
     - No change to the circuit. The ``icq`` bench searches again with VCC at 2.38 V and reads the current at the corner's supply, and the row ``icq_cal_low_supply`` holds it to the specification's window.
     - ``icq`` low-supply case
     - CI RUN: 24.09 to 24.41 mA; at fast the code is 11 against 9, 2 % high
   * - S3
     - A trim search by alterparam and reset redraws the mismatch at every bit, so the mismatch row would measure no calibration.
     - blocks icq_cal_mismatch
     - The search sets the code with alter on the code sources and never resets.
     - ``icq``: code 16 read before and after the search, row ``icq_trim_repeat``
     - CI RUN: -0.0002 to +0.0002 % over 20 samples

Review of the first whole circuit
---------------------------------

This review ran the whole circuit at the four corners on the schematic and reported V1 to V6.
CI RUN 2 is CI's ``make check`` on commit 980de78 (both ``signoff run signoff/core.toml`` and
``signoff run signoff/dpa.toml``), with the extracted core in every bench of the second. Runs
outside CI name their command.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Figure
   * - V1
     - Calibration added more random error than it removed: 2.9 % sigma calibrated against 1.9 % untrimmed, with the replica against the cells (1.71 %) and the comparator offset (1.69 %) far above their budgets.
     - blocks icq_cal_mismatch
     - Every CE unit is two separate devices, so the replica has eight instances against 64. The sense drop is 360 mV and the preamplifier's input pair is a large HV NMOS pair.
     - ``split`` on the CI seed (``make split``); ``icq`` over 20 samples in CI; ``icq`` with ``--seed 2`` and ``--seed 3`` once outside CI
     - ``make split`` on the drawn core: calibrated 1.32 %, cells 0.97 %, comparator 0.24 %, tgt copy 0.77 %, sense 0.11 %, quantisation 0.31 %; CI RUN 2: icq_cal_mismatch 23.45 to 24.47 mA over the 20 samples, none outside (untrimmed 23.66 to 25.27 mA); seeds 2 and 3 (schematic core): 0.99 % and 1.49 %, none outside
   * - V2
     - At fast and 8 dBm output every CE and CB device peaks above BVCEO, and the CB bases see 2.9 kohm at DC.
     - margin
     - No change. The mean base current of every probed device stays positive, so the devices are not in open-base breakdown, and the peak Vcb stays far under BVCBO.
     - ``ratings`` at fast, rows ``ratings_base_current`` and ``ratings_vcb_peak``; the same at 85 C once outside CI
     - CI RUN 2: least mean base current 0.031 uA (CB of cell 1, 3 GHz), largest peak Vcb 1.32 V, largest peak Vce 2.17 V; fast at 85 C (``signoff sim signoff/dpa.toml ratings --corner fast --at temp=85``): least mean base current 0.245 uA, largest peak Vcb 1.39 V
   * - V3
     - The DAC's IREF input has a zero-current state, and its start-up was shown only by figures outside any row, which read 0 when ``vcc_ok`` never rose.
     - margin
     - The ramp case of the ``system`` bench is the row ``icq_cal_vcc_ramp`` at every corner. Its post script stops with an error when reset is not released, ``vcc_ok`` or CAL_DONE never rises, or CAL_DONE rises first.
     - ``system`` ramp case
     - CI RUN 2: 23.98 (slow_cold) to 24.14 mA (fast), on the same code as the main case at every corner
   * - V4
     - The regulated IREF input is a feedback loop whose stability was not shown.
     - margin
     - No change needed. The loop is broken at the copies' gate node inside the DAC (``dpa_dac_body``), and the loop gain is taken by double injection at codes 0, 16 and 31.
     - ``iref_loop``, row ``iref_loop_margin`` (45 degrees or more)
     - CI RUN 2: phase margin 65.0 degrees (fast) to 78.1 degrees (slow)
   * - V5
     - The stability row's least mu sits at the 0.1 GHz edge, so the in-band margin is not tracked.
     - margin
     - The ``sp`` bench also prints the least mu from 0.5 to 50 GHz and its frequency, held to 1 by the row ``stability_inner``. On the extracted core it falls steadily above 20 GHz toward 1 at 50 GHz, where the cells have no gain left, and no peak appears near 16 GHz.
     - ``sp`` at every corner on the extracted core
     - CI RUN 2: least mu from 0.5 to 50 GHz 1.014 (slow) to 1.018 (fast), at 50 GHz at every corner; mu at 16 GHz 1.80 (slow_cold) to 1.98 (fast), from the same run's S-parameters
   * - V6
     - S22 had 1.17 dB of margin, and wiring at the collector nodes would move the taper.
     - margin
     - The collector node capacitors were cut by the 16 fF that the extracted core adds at every node (node 1 lost its own capacitor), and the base line's Cb and shunt were re-sized for the 32 fF of extracted base wiring.
     - ``sp`` on the extracted core at every corner
     - CI RUN 2: S21 least 10.40 dB (slow) to 13.35 dB (fast), S22 greatest -8.30 dB (slow) to -10.50 dB (fast)

Review of the drawn core and the complete specification
-------------------------------------------------------

This review came after the whole specification was met. It re-extracted the core with wire
resistance, ran the benches with decks of its own on the extracted core, and ran CI on a
machine loaded to twice its cores, and reported W1 to W9. CI RUN 3 is CI's ``make check`` on
commit 7fdc5c9 (``.ci/run`` on a clean clone), which runs ``signoff run signoff/core.toml``
(core extracted with wire resistance) and ``signoff run signoff/dpa.toml`` (core extracted
with capacitance only). Runs outside CI name their command.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Figure
   * - W1
     - With wire resistance extracted, ``cell_to_replica`` read 1.0396 at ``tt`` and the four cells 7.01 to 5.97 mA at code 16, because one 2.7 um Metal5 rail a row carried the whole return to one pin.
     - blocks icq_cal, icq_cal_mismatch
     - Return redrawn: stacked Metal2, Metal3 and Metal5 rails, straps between the rows on Metal5 and TopMetal1, a drop per cell and one for the replica and reference to a TopMetal2 bus with five ``gnd`` pins. CB-row dummies, the slot beside the reference filled, the replica's collector track as wide as the cells'.
     - ``signoff/core.toml`` with ``parasitics = "rc"``: rows ``cell_to_replica`` and ``cell_spread``; fault ``layout_shared_ground_line``
     - CI RUN 3: cell_to_replica 0.9973 (slow) to 0.9986 (fast), cell_spread 0.12 to 0.14 %; cells at tt 6.147, 6.158, 6.156 and 6.157 mA (core bench on the branch before merge); the planted shared return line passes LVS and reads 2.29 to 3.37 % in cell_spread (core sign-off on the branch before merge)
   * - W2
     - The same rails ran at 4.1 to 5.4 mA/um.
     - margin
     - Every rail and strap sized for the process specification's current densities (section 2.15), taken at 85 C.
     - density table in the layout notes
     - worst entry 1.82 mA/um (ce, em and out straps, Metal4, against 2 mA/um); worst in the return 0.89 mA/um (row rail, taken on its 3.5 um Metal2)
   * - W3
     - At a fixed code the cells moved -0.032 %/K, so a part trimmed cold read 3.9 % low hot.
     - margin on icq_cal
     - The cause was the bases' share of the DAC current (4.7 % at 27 C, moving with beta), found by the ``drift`` bench. The bases now hang on an HV NMOS follower with a bleed, the reference sits under an HV NMOS cascode, and the DAC's output mirror is 8:77.
     - rows ``icq_cal_cold_read_hot`` and ``icq_cal_hot_read_cold`` over the 20 samples, stretch rows on the drift
     - ``drift`` bench at tt: reference against DAC +2.26 / -1.95 % at -40 / 85 C before, 0.00 after. CI RUN 3: trimmed cold and read hot 23.46 to 24.43 mA, trimmed hot and read cold 23.35 to 24.49 mA, drift -0.79 to +0.77 %
   * - W4
     - The low-supply trim hung on samples 9 and 13, so it ran at the corners only, and one trim decision at ``slow_cold`` fell back to ngspice's transient operating point.
     - margin
     - The low-supply search, ``compression`` and ``compression_edges`` search in one transient from a supply ramp (``benches/trim_tran.inc``), stopping to read each decision.
     - rows ``icq_cal_low_supply`` and ``icq_cal_low_supply_mismatch``; the logs of the trim benches
     - CI RUN 3: icq_cal_low_supply 24.15 to 25.39 mA (slow_cold, 0.05 mA inside), over the 20 samples 23.65 to 24.71 mA; no fallback in icq_low, compression or compression_edges. icq (slow_cold) and icq_temp (sample 5) still fall back, which stands in the pending list
   * - W5
     - At ``fast``, 8 dBm and 3 GHz avalanche cancelled 91 % of the CB base current of cell 1.
     - margin
     - None reached. Four attempts (the DC split of the divider, a stiffer CB feed, a larger absorber at node 1) trade the CE and CB devices of cell 1 against each other or make it worse, and the DC split is at the CE devices' BVCEO budget ("ratings_base_current: attempts"). The row stays pending.
     - row ``ratings_base_current`` as the least ratio of mean to quiescent base current, at least 0.5; 85 C and 20 samples outside CI
     - CI RUN 3: 0.073 (CB of cell 1, 3 GHz), largest peak Vcb 1.32 V; at 85 C 0.258; over 20 samples 0.038 to 0.114, so no base current reverses
   * - W6
     - The datasheet's OIP3 came from the model and was 2.4 dB optimistic, and compression at the band edges was not held.
     - margin
     - Transistor two-tone bench; the model's third-order term fitted to its own two-tone run and its compression made frequency-dependent; the datasheet quotes the transistors.
     - stretch rows ``oip3`` and ``oip3_slope``; rows ``compression_edges`` and ``model_oip3``
     - CI RUN 3: OIP3 21.79 (slow) to 23.72 dBm (fast), 22.80 dBm at tt, slopes 3.04 to 3.14; compression_edges 0.34 (slow_cold) to 0.46 dB (slow); model_oip3 0.46 dB at tt
   * - W7
     - On a loaded machine ``system`` and ``model`` passed their time limits.
     - blocks CI on a busy machine
     - The VCC ramp case is the bench ``vcc_ramp``; the model is fitted by three benches (``model``, ``model_codes``, ``model_linearity``).
     - CI's per-bench times in the README
     - CI RUN 3: make check 2910 s, over the 25 minutes aimed at (pending); longest run vcc_ramp 638 s at slow, 418 s after beb8870; system 499 s; model 123 s of its 600 s
   * - W8
     - The logic bench passed a search 5 or 10 cycles short and a one-flop synchroniser, and the README said ``vcc_ok`` held the search.
     - margin
     - Every case checks the designed 48 cycles exactly; the diagram says that ``vcc_ok`` lets the search start. The behaviour of a ``vcc_ok`` dip belongs to the power-down work and is not defined yet.
     - ``logic`` bench; fault ``cal_sync_one_flop``
     - CI RUN 3: logic_bench 0 failures, faults cal_trial_bit_inverted and cal_sync_one_flop caught; a settling of 7 clocks gives 322 failures (hand run on a copy)
   * - W9
     - Group delay and the least mu where the amplifier has gain were not printed.
     - margin
     - The ``sp`` bench prints both.
     - stretch rows ``group_delay_spread`` and ``stability_gain``
     - CI RUN 3: group-delay spread 24.7 to 38.0 ps (28.8 ps at tt); least mu where S21 is above -20 dB 1.012 (slow_cold) to 1.046, at the low band edge

Review of the repaired core
---------------------------

This review came after the ground return, the temperature repairs and W1 to W9 were built. It
solved the extracted ground network, reran benches at points the project does not run, with
mismatch where named, and reported X1 to X6. CI RUN 4 is CI's ``make check`` on commit
982ee8d (``.ci/run`` on a clean clone), which took 1404 s on 8 cores. Runs outside CI name
their command and commit.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Figure
   * - X1
     - Trimmed with VCC at 2.38 V and read at 2.55 V, 5 of 8 mismatch samples at ``slow_cold`` ended above 25.44 mA, because the DAC's output PMOS was in triode at the ``vcc_ok`` trip.
     - blocks icq_cal in a slow power-up
     - The output mirror is 32:308 fingers, the same 8:77 ratio at a quarter of the current density, so its vdsat is 0.15 V against 0.22 V of headroom at 2.38 V and ``slow_cold``. The trip and the core are unchanged ("Calibration accuracy under mismatch", section "Headroom at the vcc_ok trip").
     - row ``icq_cal_low_supply_mismatch`` over the 20 samples at ``tt`` and ``slow_cold``; bench ``dac_headroom`` (by hand)
     - CI RUN 4: 23.69 to 24.49 mA at tt and 23.52 to 24.58 mA at slow_cold, icq_cal_low_supply 24.09 to 24.30 mA; ``dac_headroom`` at slow_cold, code 16, from 2.38 to 2.55 V: +3.90 % before (6e497ec), +0.42 % after (aefbef5). The other calibration rows hold in CI RUN 4: icq_cal_mismatch 23.45 to 24.48 mA, trimmed cold and read hot 23.47 to 24.47 mA, trimmed hot and read cold 23.39 to 24.53 mA, icq_cal_vcc_ramp 23.95 to 24.09 mA, iref_loop_margin 64.8 deg or more
   * - X2
     - ``make check`` took 2910 s, every trim operating point needed dynamic gmin stepping with an HBT self-heating NaN, and some still took ngspice's transient operating point.
     - blocks CI once the modes and the drawn front end are added
     - The causes were the core's zero-bias dummies (the NaN), the ``vcc_ok`` comparator's saturated sense device and the kit's HBT self-heating at -40 and 85 C. The dummies' open-collector fix converged but moved the mismatch draws and an ``sp`` operating point, so it was taken back. A guess of ``vcc_ok``'s state and of the DAC's mirror gate now serves every top bench; the trim search solves one operating point, at code 16, and reaches every other code in a transient; the supply-ramped search clocks only the cycles it reads; ``system`` steps at up to 5 ns; the rows are listed longest runs first ("Run time and convergence").
     - CI's ``make check`` with per-bench times in the README
     - CI RUN 4: make check 1404 s (1668 s on 5d2188b before the guess and the row order, 1501 s on a16c0f0 with the same benches, so no margin, and the pending list keeps ``ci_time``); 146 CPU-minutes for the rows; longest run vcc_ramp 426 s; no operating point fell back to the transient one. Not fixed at its cause: 113 of the 114 run logs still print the NaN and start with dynamic gmin stepping, which the pending list carries
   * - X3
     - Least ratio 0.073 at ``fast``; the four recorded attempts ran before the beta helper and tried only a stiffer feed.
     - margin (reliability)
     - None reached 0.5. Three attempts on today's core, each with a record of its own: Ca cut to 20 fF, a CB base network stiff at DC and soft at RF, and npn13G2v CB devices (with Ca doubled in a second trial). The row is marked out of reach. The bench also sweeps the 3 GHz drive past 8 dBm.
     - row ``ratings_base_current``; stretch row ``ratings_sweep_ratio``; "ratings_base_current: attempts"
     - CI RUN 4: 0.071 at fast (CB of cell 1, 3 GHz); over the sweep to 11.24 dBm the least is 0.045 at 8.45 dBm and no base current reverses. Attempts on the schematic (0.239 unchanged): 0.256, 0.231, -2.11 and -0.58
   * - X4
     - The two-tone bench's 3 ps step left the FFT floor 5 dB under IM3 at 9 GHz, and ``compression_edges`` used the same step.
     - margin (a figure is numerical)
     - Each RF transient takes its step from the highest frequency it reads: 80 points a period of 2f2 - f1 where products are read, 40 of the tone where only the tone is read. The posts refuse a coarser step.
     - ``twotone``, ``compression_edges``, ``model_linearity`` at half the step ("dpa design notes", section "Linearity on the transistors and in the model")
     - On 5064315: twotone OIP3 at tt +0.016 dB, compression_edges at slow -0.009 dB (10 GHz), model_oip3 +0.047 dB at half the step; CI RUN 4: oip3 21.90 to 23.84 dBm, slopes 3.06 to 3.14, compression_edges 0.34 to 0.46 dB
   * - X5
     - The model's OIP3 fell 1.6 dB short of the cells' at 9 GHz, and ``model_oip3`` checked one pair beside the fit.
     - margin (the model misleads a user)
     - The compression's frequency dependence is fitted to two-tone pairs at 3.2 and 10 GHz, and ``model_oip3`` is the worst of pairs near 4, 6 and 9 GHz that the fit does not use.
     - row ``model_oip3`` at tt; ``make model-fits`` for the other corners
     - CI RUN 4: 0.39 dB at tt; at the other corners on 5e39ae2, 0.74 (slow), 1.02 (slow_cold) and 0.30 dB (fast)
   * - X6
     - The notes called the replica's ground landing the worst case, left cell 1's deficit unexplained, rated the row rail on Metal5, and the layout script and the README's "Running it" were out of date.
     - margin (documentation)
     - Corrected: the landing table with each landing's spread, cell 1's deficit traced to its return, the row rail rated on its 3.5 um Metal2, the replica's CE feed comment, and the README's run time, install step, closing line and run folder.
     - "dpa core layout", sections "Ground return", "Current density" and "Checks"; the README
     - core bench at tt on 0f9e6f9: spread 0.125 % at the replica's pin, 0.460 % at cell 1's drop, 0.483 % at cell 3's pin; cell 1's emitter resistors end at 2.93 mV against 2.65 to 2.69 mV for the other cells; row rail 0.89 mA/um

Later reports
-------------

Faults reported after the review of the repaired core.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Figure
   * - Y1
     - An IREF source that cannot rise to VCC leaves the amplifier off; IREF applied after RST_N release gives a wrong code.
     - blocks start-up and icq_cal
     - Both stated in "dpa datasheet", "Operating conditions" and "Operation".
     - none (documents)
     - none
