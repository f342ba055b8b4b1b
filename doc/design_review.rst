dpa design review
=================

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked cases by hand and reported faults R1 to R12. A second reading of the plan
added S1 to S3. Every fix below is in the first cut of the circuits and benches. Figures
name the run that gave them. CI RUN marks the whole ``signoff run`` of CI on this tree, and
the others are single-bench runs, ``signoff sim signoff/dpa.toml BENCH --corner CORNER``.

=====  ==========================================  ========  =========================================  ==========================================  ==========================================
ID     Failing case                                Severity  Fix, or reason for none                    Test or run                                 Figure
=====  ==========================================  ========  =========================================  ==========================================  ==========================================
R1     An open far end and HBT output resistance   blocks    A DC-blocked rppd absorber at each         ``sp`` s22_max at every corner              S22_FIGURE
       of tens of kilohms give S22 of -0.4 to      s22_max   collector node, plus an RLC absorber at
       -2.3 dB.                                              RFOUT for the low band.
R2     Node capacitance tau/Zc,k (none at RFOUT)   blocks    Pi sections, 44 to 310 fF at the cell      ``lines`` bench (each cell's load at 3, 6   lines, tt: cell loads 108 to 242 ohm;
       drops S21 to 7.7 dB at 10 GHz and gives     s21_min   nodes and 177 fF at RFOUT.                 and 10 GHz); ``sp`` s21_min                 S21_FIGURE
       cell 1 a capacitive load.
R3     Ca of 100 to 400 fF grounds the CB base,    blocks    Ca sized to split the swing (31 fF, see    ``cell`` bench, Vce minimum of both         cell, slow: 0.632 V (CE), 0.719 V (CB);
       so the CB takes most of the swing and       comp.     the design notes); stability rechecked.    devices at 8 dBm; ``compression`` at        slow_cold: 0.675 V, 0.676 V;
       reaches its knee at slow.                                                                    slow and slow_cold                          COMP_FIGURE
R4     Preamp outputs near VCC cannot drive a      blocks    Emitter followers into rppd dividers put   ``comp`` bench: latch input common mode     comp: 0.603 V (tt), 0.582 V (slow),
       StrongARM at VDDL, and would overstress     icq_cal   the latch inputs near 0.6 V.               and resolution at slow and fast             0.620 V (fast); resolution 0.02 % or
       its thin gates.                                                                                                                          better
R5     One replica instance against four cells     blocks    Replica of four separate 1-emitter         ``icq`` with 20 mismatch samples            MISMATCH_FIGURE
       gives 3.6 % sigma from the area spread.     icq_cal_  devices; cells of separate instances.
                                                   mismatch
R6     A supply ramp from 0 V stalls cold HBTs,    blocks    The ``system`` bench starts from an        ``system`` and ``icq`` at slow_cold and     SYSTEM_FIGURE
       and a failed trim op silently becomes a     corners   operating point with supplies up and       fast
       transient.                                            RST_N low.
R7     Ratings held only at the cold corner and    margin    Vbe-tracking divider (two diodes), no      ``bias`` bench: largest DC Vce of any       bias: 1.366 V at fast, 1.345 V at
       to the typical BVCEO.                                 beta helper.                               HBT at fast and at 2.85 V, 85 C             2.85 V and 85 C
R8     Reset released during a slow VCC ramp       margin    ``vcc_ok`` from the bias holds the         ``system`` ramp case; ``cosim`` bench       RAMP_FIGURE
       lets the search decide on unpowered                   search in its wait state.
       blocks.
R9     1 Mohm beside IREF at a 0.8 V pin leaks     margin    Regulated IREF input near 0.12 V.          ``bias`` bench, 1 Mohm against 100 Mohm    bias: 0.24 % (tt), 0.27 % (fast)
       1.6 % of the reference.
R10    Half an LSB is larger than budgeted away    margin    DAC range sized to the measured spread     ``icq`` untrimmed rows and final codes      UNTRIMMED_FIGURE
       from code 16.                                         plus 5 % each side (LSB near 1 %).         at every corner and over mismatch
R11    Headroom at the slow corners puts the       margin    Vbe-tracking CB bias, degeneration kept    ``compression`` at slow and slow_cold;      COMP_FIGURE
       8 dBm peak near the knee.                             near 120 mV.                               ``cell`` bench Vce minimum
R12    CPU time of the whole run (about 184        margin    Short three-level compression run, faults  CI wall time of ``signoff run``             CI_TIME_FIGURE
       CPU-minutes with the faults).                         aimed at short benches.
S1     Rows that the specification holds on        blocks    None yet: the core is not drawn. These     ``layout`` item on the pending list         open
       extracted cells are judged on the           release   rows are judged on the schematic until
       schematic core, so a loss from wiring                 the extracted ``dpa_core`` takes its
       would pass unseen.                                    place, and the pending list says so.
S2     VCC ramping slowly after reset release:     margin    See the ``icq`` low-supply case. The       ``icq`` low-supply case: trim at 2.38 V,    LOWSUPPLY_FIGURE
       every decision is made just above the                 search runs at the lowest ``vcc_ok``       read at the corner's VCC
       ``vcc_ok`` trip, and the code is frozen               trip, and the current is then read at
       while VCC rises further.                              the corner's supply.
S3     A trim search by alterparam and reset       blocks    The search sets the code with alter on     ``icq``: code 16 read before and after the  REPEAT_FIGURE
       redraws the mismatch at every bit, so the   icq_cal_  the code sources and never resets.         search
       mismatch row measures no calibration.       mismatch
=====  ==========================================  ========  =========================================  ==========================================  ==========================================
