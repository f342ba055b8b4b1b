Power-down
==========

EN (a VDDL-level input) is high for on and low for power-down. It acts on the analog blocks
directly, so the amplifier wakes without a clock. In power-down every bias current of the IP
stops, while the logic keeps the DAC code on VDDL with the clock stopped low, so the amplifier
wakes on its calibrated code. IREF stays applied, and its pin stays low.

Level shift and header
----------------------

``dpa_enable`` makes the VCC-level controls from EN. An inverter on VDDL gives EN's inverse,
and the two drive the HV NMOS pull-downs of a cross-coupled HV PMOS pair. The PMOS loads are
long and narrow (0.5/2 um against 8/0.45 um pull-downs), so that the pull-downs win with 1.08 V
on their gates at ``slow_cold``. The output stage pulls each output with the device whose gate
is held hard in that state: ``en_vcc`` rises through a PMOS on the pair's low side and falls
through an NMOS driven by EN's inverse, and ``off_vcc`` the other way round. Nothing in the
block draws current in either state.

==========  ==========  ===================================================
Signal      Level       Meaning
==========  ==========  ===================================================
en          VDDL        the pin, high for on
en_vcc      VCC         EN at VCC levels
off_vcc     VCC         the inverse, high in power-down
vcc_bias    VCC         the core's ``vcc`` pin, through the header
==========  ==========  ===================================================

The core's ``vcc`` pin feeds only the CB base divider and the beta helper's drain, about 1.3 mA.
It now comes through an HV PMOS header (960/0.45 um), and a small NMOS holds it low in
power-down. The header drops 7.6 mV at ``tt``, which lowers the CB bases by 4.4 mV and the
cells' current at a fixed code by 0.006 %. The trim takes even that out, since the replica
shares the CB bases.

The switches
------------

We switch gates and bias nodes and put nothing in series with the DAC's output mirror, so the
mirror keeps the headroom it has at the ``vcc_ok`` trip (design review, finding X1).

============  =============================================  ================================
Block         Added devices                                  In power-down
============  =============================================  ================================
dpa_dac       ``xpx`` pulls the copies' gate ``x`` low       every copy off
dpa_dac       ``xpvb`` (gate EN) holds ``vb`` at VDDL        cascodes on, so IREF flows
                                                             through m2 and ``xpx`` to ground
dpa_dac       ``xsb`` (top of rb) and ``xs4`` (foot of m4)   vb generator draws nothing
dpa_dac       ``xppk`` and ``xpsum`` pull ``pk`` and         common-gate and output mirrors
              ``sum`` to VCC                                 off
dpa_dac       ``xpmref`` pulls ``mref`` low                  beta helper off, so the mirror,
                                                             cells and replica
dpa_enable    header ``xhead`` and ``xbleed``                CB divider off, ``vcc_bias`` at
                                                             ground
dpa_comp      header ``xhead`` for the preamplifier loads,   preamplifier, bias and followers
              its bias and the follower collectors, and      off, latch inputs at ground
              ``xoff`` holding that rail low
dpa_vccok     ``xsa`` at the top of the divider, ``xpc1``    divider and bandgap comparator
              and ``xpc2`` pulling the mirror and gain       off; ``okh`` falls, so
              stage gates to VCC                             ``vcc_ok`` reads low
============  =============================================  ================================

The comparator's header drops 22 mV at 0.28 mA (``tt``). Its sense resistors stay on VCC, so the
drop is common to both inputs and does not move the threshold. In ``dpa_vccok`` only the
divider's current passes the switch, which drops 7.2 mV and moves the trip by as much (see
Results).

With ``vb`` at VDDL the IREF pin sits at 40 to 63 mV in power-down. Holding ``vb`` there, and
not at ground, also saves the wake-up a recharge of the cascode gates (about 25 pF) through the
152 kohm of rb, which would take several microseconds. A second small PMOS, ``xpvbl``, whose
gate is VCC itself, holds ``vb`` at VDDL while VCC is still down.

Wake-up
-------

Nothing in the wake needs a clock. When EN rises, IREF charges the copies' gate ``x`` (about
20 pF) through m2, and the start-up device takes over once the pin rises. The copies then slew
the output mirror's gate ``sum`` (about 20 pF) down from VCC with the 80 uA of code 16, and
``mref``, the helper and the cells follow within about 50 ns. At ``tt`` ``x`` is up 150 ns after
EN, the cells start to conduct at about 210 ns, and they are within 1 % of their on value at
348 ns. On the way the IREF pin rises to about 3.0 V for some 90 ns, which is the start-up path
that the DAC already took at power-up.

The 200 ns goal is missed. The two slews take about 200 ns between them and are set by IREF and
the code-16 current against the gates of the copies and of the output mirror. On the first
circuit (4f0996a) a start-up device eight times wider charged ``x`` 50 ns sooner, but the cells
reached 1 % only 10 ns sooner, so it was not kept.

The pd testbench
----------------

``benches/pd.sp`` holds the whole IP with IREF applied and the code at 16. It first solves the
S-parameters with EN low (3 to 10 GHz). A transient then starts from the operating point with
EN high, as every bench of the on state does. One clock pulse at 20 ns sets the comparator's
latch and the clock then stays low. EN falls at 150 ns and rises again at 2.1 us. The supply
currents and the IREF pin are averaged from 1.9 to 2.09 us. ``benches/pd_post.py`` reads S21
and S22, and the wake-up time, which is the last time the cell current (read as
``benches/cells.inc`` does) is more than 1 % from its value just before EN fell, less the time
EN crosses VDDL/2 on its way up.

The power-down state is reached by a transient and not solved directly, because operating
points with every HBT at zero current start in dynamic gmin stepping (the self-heating NaN),
and one of them failed every fallback at ``slow_cold`` and 85 C. The figures therefore include
what is left of the discharge 1.75 us after EN fell, some tens of nanoamperes, which also
appears as a few nanoamperes flowing back into VDDL. Solved directly, where it converged, the
power-down current was 1 to 5 nA at the four corners and 19 to 99 nA at 85 C. The operating
point of the S-parameters at EN low still starts in gmin stepping, and it converged at every
corner and at 85 C. A run took 45 to 75 s on a shared machine with three runs at once. The transient now steps at up to 5 ns
instead of 2 ns, which cut a run at ``tt`` to under 20 s. At ``tt`` the total moved from
34.2 to 34.3 nA and the wake-up from 0.348 to 0.344 us (``signoff sim`` at ``tt`` on 9b28104).

Results
-------

``signoff sim signoff/dpa.toml pd --corner C --samples 0``, which runs each corner at its own
temperature and again at 85 C (row ``pd_current_hot``). ``tt`` and ``slow_cold`` ran on
edd1215, ``slow`` and ``fast`` on 8559b3f, which differs from it in a comment only. Currents
are in nanoamperes, and ``slow`` is at 85 C already.

=========  ======  ======  ======  =========  ======  =======  =======  =========  =========
Corner     Total   VCC     VDDL    Total at   IREF    S21 off  S22 off  Wake (us)  Wake at
                                   85 C       pin mV  (dB)     (dB)                85 C (us)
=========  ======  ======  ======  =========  ======  =======  =======  =========  =========
tt         34.2    38.8    -4.6    56.0       39.8    -34.69   -7.61    0.348      0.369
slow       51.3    57.0    -5.7    51.3       63.2    -34.33   -6.43    0.358      0.358
slow_cold  31.7    36.1    -4.4    51.3       46.2    -34.33   -6.48    0.313      0.358
fast       24.6    27.3    -2.7    128.8      24.8    -35.41   -9.15    0.338      0.378
=========  ======  ======  ======  =========  ======  =======  =======  =========  =========

Every corner meets ``pd_current`` (10 uA), ``pd_iref_pin`` (0.3 V), ``pd_isolation`` (-20 dB)
and the goals of 2 uA on VCC and -30 dB. The worst total is at ``fast`` and 85 C, where the
VDDL part (62 nA) is the leakage of the thin-oxide devices.

With EN high, the amplifier is unchanged. ``sp`` at ``tt`` on 8559b3f gives an S21 least of
11.9064 dB and an S22 greatest of -9.4317 dB, against 11.9068 and -9.4311 dB on 90b7573.

The switches in ``dpa_vccok`` raise its trip by 6 to 9 mV. From the ramp in the ``bias``
testbench, the trip is 2.4133 V at ``tt`` (2.4062 V on 90b7573), 2.4476 V at ``slow`` and
2.3833 V at ``fast`` and 2.4041 V at ``slow_cold`` (2.397 V before). The lowest trip is then above the 2.38 V at which ``icq_low`` trims, so
that bench still covers a search at the trip.

Design failures
---------------

The SR latch
  The first pd run read 68 uA from VDDL. Its power-down operating point had left the
  comparator's SR latch metastable, with q and qb both at 0.65 V. The transient now gives the
  latch one clock pulse while EN is high.

Operating points and the level shift's weak side
  At first the outputs followed one side of the pair through two inverters. With EN high, that
  side (``shift``) is held high only by the pair's weak PMOS, and the operating point with EN
  high at ``slow`` (85 C) failed every fallback, in ``sp`` as in ``pd``. Taking the outputs from
  the other side moved the problem into power-down, where a pd operating point at ``tt`` failed.
  The output stage now pulls each output through a device whose gate is held hard in that
  state (a pull-down driven from EN or its inverse, or a PMOS on the pair's low side), and every
  operating point of ``sp`` and ``pd`` converged. Guesses for the new nodes in
  ``benches/top.inc`` had cured ``slow`` on the first output stage, and they are no longer
  needed.

Floating vb with VCC down
  In ``icq_low`` at ``slow_cold`` under mismatch, the operating point with VCC at zero failed for
  one sample in 20, and one transient stopped with "timestep too small". With VCC down, the
  switches of the vb generator are all off and the VDDL hold is off too (EN is high), so ``vb``
  floated. Driving the hold from ``en_vcc`` cured that sample, but made the operating point with
  EN high fail at ``slow_cold`` in ``sp``. The hold now keeps its gate on EN, and ``xpvbl``,
  whose gate is VCC, holds ``vb`` while VCC is down.

Checks
------

Run on the final circuit (edd1215, 8559b3f and 18ff512 differ in comments only):

==========================================================  ================  =======================================
Run                                                         Commit            Result
==========================================================  ================  =======================================
``pd`` at every corner and at 85 C                          edd1215, 8559b3f  met, table above
``sp`` at ``tt``, ``slow``, ``slow_cold``, ``fast``         edd1215, 8559b3f  rows met, ``tt`` as above
``iref_loop`` at ``tt`` and ``slow_cold``                   8559b3f           69.71 and 71.02 deg
``icq`` at ``tt``, no mismatch                              8559b3f           code 13, 23.95 mA, untrimmed 24.67 mA
``icq_low`` at ``slow_cold``, 20 samples                    edd1215           23.501 to 24.416 mA, every sample met
``vcc_ramp`` at ``tt`` and ``slow_cold``                    18ff512           23.95 and 24.06 mA
``system`` at ``tt``                                        18ff512           48 cycles, 23.95 mA, 79.5 mW, 12.21 dB
fault ``pd_bias_path_left_on`` at ``tt`` and ``slow_cold``  8559b3f           ``pd_current`` missed, 36.6 and 30.3 uA
==========================================================  ================  =======================================

Not run: ``pd`` under mismatch, ``system`` and ``vcc_ramp`` at the other corners,
``compression``, ``icq_temp``, the model benches, and the wake-up with the logic, which the
row ``wake_time`` takes from another bench.

``dac_headroom`` at ``tt`` did not finish. Its operating points took about ten times as long as
on 90b7573 (26 of 144 in 12 minutes, against 49 in 150 s), and one of them fell back to
ngspice's transient operating point. The headroom at 2.38 V and code 0 is unchanged (0.4251
against 0.4251 V). The cause is not found yet.
