dpa design notes
================

The amplifier
-------------

The input drives a 50 ohm artificial base line of four sections (Lb of 0.885 nH, with Lb/2 at
both ends) that ends in a 50 ohm rppd termination. Each section node feeds one gain cell
through a 183 fF cmim (Cb), and a 300 fF shunt cmim at the node makes up the rest of the
section capacitance. The cell input came out near 70 fF rather than the 43 fF we first
assumed, because the power-matched split puts half the swing on the CE collector and the
Miller effect multiplies its Cbc. The shunt was cut to 300 fF to hold 50 ohm.

The four cells drive a tapered collector line of pi sections. The segment after cell k has
200/k ohm (Lc of 3.5, 1.8, 1.2 and 0.9 nH), and the node capacitances (cell output, cmim and
an estimated wire load) follow tau/2 (1/Zc,k-1 + 1/Zc,k). The far end at cell 1 is open, so
the cells' currents add toward RFOUT. A 10 nH choke brings VCC to the RFOUT node and a 7.4 pF
cmim couples it out.

The HBTs' output resistance is tens of kilohms, so the line alone reflects almost
everything at the output. Each collector node has a DC-blocked rppd absorber (800 ohm at
nodes 1 and 2, 970 ohm at nodes 3 and 4, each through 372 fF). These load the top of the band
hardest, so a series RLC absorber (75 ohm, 8 nH, 1.05 pF, resonant near 1.7 GHz) sits at the
RFOUT node for the bottom of the band.

Gain cell
~~~~~~~~~

A cell (``dpa_cascode``) is eight 1-emitter CE devices and eight 1-emitter CB devices, each
its own npn13G2 instance, at 0.75 mA each. Every CE emitter has its own 164 ohm rppd
(``dpa_ce``), which drops about 120 mV and averages out the area spread of the devices. La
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
of IREF/64, and sets the mirror reference current to 7.8 uA x (86 + code) through a 1:10 HV
PMOS mirror. The reference is one ``dpa_ce``, diode connected through eight cell feed
resistors in series, so its feed drop matches a cell's and the 32:1 ratio into the cells and
4:1 into the replica holds over beta. The replica (``dpa_replica``) is four ``dpa_ce`` with
four CB devices and feeds scaled from the cell's, and it carries 3 mA when the cells carry
24 mA.

The comparator hangs the replica's collectors on R_rep (six rppd units in parallel, about
40 ohm) and a 50 uA copy of IREF on R_tgt (ten units in series plus a trim), so the two drops
are equal when the replica draws 60 x IREF. A 10 ohm trim puts the threshold half an LSB
high, so the search rounds to the nearest code. The preamplifier (eight devices a side, gain
12 to 24) drives emitter followers into rppd dividers, which put the StrongARM inputs near
0.6 V at every VDDL. An SR latch holds the decision on ``cmp``.

The logic (``rtl/dpa_cal.sv``) waits while ``vcc_ok`` is low, then tries each bit from the
MSB for nine clocks: eight for the bias to settle and one to read the latch. It finishes in
48 cycles and holds the code until the next reset.

In the system bench the logic's outputs read 0 until the first clock edge at 50 ns, because
d_cosim evaluates the logic only on an input event. The operating point is therefore taken at
code 0 with RST_N low, and the current moves to the reset code 16 within 0.2 us, long before
reset release at 1 us.

The CB base divider has two diode-connected npn13G2 in its lower leg and a resistor to
ground. With a single diode the CB emitters moved about 90 mV from -40 to 85 C, and the
divider's slope to VCC (0.78) moved the split by 0.2 V between the slow and fast corners.
With two diodes the split is close to 0.54 VCC and hardly moves with temperature.

``vcc_ok`` comes from a bandgap-type comparator (one npn13G2 against eight) on a VCC divider,
followed by an HV gain stage and an LV inverter at VDDL. It trips between 2.38 and 2.44 V over
the four corners (bias bench) and stays low when VCC is absent.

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

The comparator's offset from mismatch is about 1 % sigma
   The HBT input pair (10 % area spread a device, eight a side) gives about 1.1 % sigma, and
   the sense resistors and the latch add to it. This is above the 0.3 % budget, and it shows
   in the ``icq`` mismatch run. It is not fixed yet.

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
   operating point at slow_cold.

The sp sweep missed the band edge
   A logarithmic sweep from 0.1 to 50 GHz ends short of 50 GHz, so the S-parameter reader
   refused the file. The sweep is linear in 0.1 GHz steps.

Operating points at -40 C failed in the bias bench
   They need a guess. The bias bench carries ``.nodeset`` on mref, bcb and the DAC bias, and
   takes the ``vcc_ok`` trip from a slow VCC ramp transient rather than a DC sweep.
