dpa core layout
===============

The drawn core (``dpa_core``) holds the four gain cells with their Ca capacitors, the replica,
the mirror reference with its feed chain, cascode and beta helper, and the CB base divider. The lines and their
inductors are not drawn. They sit beside the core, on its top edge. The layout is built by
``layout/dpa_core.py`` (``make layout`` writes ``build/gds/dpa_core.gds``), a plain klayout.db
script that places the kit's npn13G2 cell from ``sg13g2_pr.gds`` and the kit's rppd, cmim,
ptap1 and nmosHV PCells and draws the wiring between them. Device counts and sizes are constants at the
top of the script, copied from the schematic, so they must be changed together with
``spice/dpa_cascode.sp``, ``dpa_replica.sp`` and ``dpa_bias.sp``.

.. figure:: core_layout.png

   The core as drawn, rendered by ``make layout-plot`` from the GDS of ``make layout``. The
   line-side ports are along the top, the bias, power and ground ports along the bottom.

The core measures 324 um by 149.7 um (48,503 um2, dpa_core.area_um2 of
``signoff run signoff/core.toml`` on this branch before merge). The ground return, the mirror's
cascode and beta helper and the larger mref capacitor all fit inside that outline, so the area
did not grow with them.

Floorplan
---------

Every HBT sits in one of three rows at a pitch of 8 um, all in the same orientation. The top
row holds the CB devices. The two rows below it hold the CE devices, one row for each of the
two devices of a ``dpa_ce`` unit, so each column is one CE unit with the CB device above it.
Along the rows, from left to right:

======================  ==========================================================
Columns                 Contents
======================  ==========================================================
1                       dummies (xdummy1), every terminal grounded, in all three rows
2 to 9                  cell 1
10 to 17                cell 2
18, 19                  replica units 1 and 2
20                      mirror reference (xref) in the CE rows, a dummy in the CB row
21, 22                  replica units 3 and 4
23 to 30                cell 3
31 to 38                cell 4
39                      dummies (xdummy2), in all three rows
======================  ==========================================================

The replica is placed in the middle of the cells' devices, with the mirror reference between
its two halves, so the replica and the reference see the same neighbours, the same
orientation and the same gradients as the cells they must track. The dummies at both ends
give the outer cell devices a neighbour on each side like every other device in a row, in the
CB row as well as in the CE rows. The CB row also has a dummy above the mirror reference, so
the replica's CB devices have no empty slot beside them. The schematic has one dummy pair,
and LVS drops the other five dummies as shorted devices. The replica's collector tracks are
1.6 um wide in both CE rows, like the cells' ce tracks.

Two CE rows at the old pitch keep each cell 64 um wide. A single row of 16 devices a cell
would double the length of every track and of the core. The lower row repeats the upper one
24 um further down, with its own ce and base tracks, and the cell's vertical straps join the
two rows.

Below each CE device sits its own 4 um by 4.2 um emitter resistor and a substrate tie, and
below those the row's ground rail. The band under the lower ground rail holds each cell's
25 ohm base stopper, its two feed resistors and Ca with its series resistor, all directly
below the cell they serve. The bce and bcb rails run the full width of the core there. The
feed chain of the mirror reference, its cascode and beta helper, the CB divider and its two
diodes sit below the replica. The ground drops of the cells and the replica run from the lower
ground rail to the bottom edge. The 2.4 pF bcb capacitor (40 by 40 um) sits between the drops
of cells 3 and 4. The 4.1 pF mref capacitor (52 by 52 um) is wider than the 50 um between two
drops, so it sits at the left end, left of cell 1's drop, and a Metal3 run (``MREF_RUN``)
between the bcb rail and the capacitor brings mref to it from the middle.

Mirror cascode and beta helper
------------------------------

The two HV NMOS devices (``xmc`` and ``xmh``, each 160/1 um in 16 fingers of 10 um) sit one
above the other, centred under the reference's collector strap and below its feed chain, with
a 20 um substrate tie between them that reaches the replica's drop on Metal5. Each device's
sources are joined on Metal2 and Metal3 over the upper half of its fingers and its drains over
the lower half, and a poly bar joins its gates on the side away from the tie.

==========  =====================  ==========================================================
Device      Place                  Wiring
==========  =====================  ==========================================================
xmc         lower (CASCODE_Y)      sources to refc (the reference's strap, from above),
                                   drains to mref (the pin's strap, from below), gate bar
                                   below the fingers to bcb on a Metal4 strap at its left
xmh         upper (HELPER_Y)       sources to bce on a Metal4 strap in the channel right of
                                   replica column 1, drains to the vcc TopMetal1, gate bar
                                   above the fingers to mref
xrbl        right of xmh           top end on xmh's sources, bottom end down Metal5 to the
                                   ground rail under the bus
==========  =====================  ==========================================================

The reference's Metal4 strap keeps its place in the channel left of the reference, but it is
now cut at the cascode. Above the cut it carries the reference's collector current (refc) down
from both CE rows. Below the cut the mref pin, still at the bottom edge under the same strap,
feeds the cascode's drains, so the DAC's current reaches the reference through the cascode and
runs on no other wire. A second Metal4 strap 4 um to its left takes mref on to the helper's
gate bar and to the run to the mref capacitor. It carries no DC.

The helper's source strap joins the bce rail 150 um from the core's left edge, close to the
middle of the four cells' feed resistors (32.5 to 264.5 um from that edge, mean 148.5 um).
The first resistor of the reference's feed chain joins that strap on Metal2. The bleed takes
its current straight from the helper's sources to ground, so the strap and the rail carry
only the base current of the cells, the replica and the reference. At the core bench's
operating points (code 16, on this branch before merge, read with zero-volt sources added to
a copy of its netlist) the bleed draws 0.22 to 0.29 mA and the bases 0.01 to 0.10 mA over the
four corners.

The devices lie below the bias rails, between the drops of cells 2 and 3 and more than 20 um
from the nearest in track (in3). No ce, em or out strap comes below the ground rails. The mref
run passes 14 um below the lower end of in2's track and crosses no RF track.

Ports
-----

Every port is labelled on metal in the top cell.

================================  =========  ===============================================
Ports                             Layer      Place
================================  =========  ===============================================
in1 ... in4                       TopMetal1  top edge, facing the lines, in cell order
ce1, em1, out1 ... out4           Metal4     top edge, facing the lines, in cell order
mref                              Metal4     bottom edge, below the mirror reference
gnd                               TopMetal2  bottom edge, five pins, one under each drop
rep                               Metal4     bottom edge, below the replica
vcc                               TopMetal1  bottom edge, below the divider
================================  =========  ===============================================

Each cell's four ports come out within the cell's own width, in the order in, ce, em, out,
so the lines can land on the core without crossing over one another. The ground grid of the
level above should land on all five gnd pins. The DAC's current must enter at the mref pin,
which feeds the cascode's drains directly.

Four inner nets carry text labels, so that a testbench can probe them on the extracted core:

=================  ==========  ==========================================  ===========================
Label              Layer       Net                                         Probe in a testbench
=================  ==========  ==========================================  ===========================
xcell1/xce1/e1     Metal2      emitter of the upper CE device, column 2    ``v(xdut.xcell1.xce1.e1)``
xcell4/xce1/e1     Metal2      emitter of the upper CE device, column 31   ``v(xdut.xcell4.xce1.e1)``
bce                Metal3      the bce rail, at its left end               ``v(xdut.bce)``
bcb                Metal3      the bcb rail, at its left end               ``v(xdut.bcb)``
=================  ==========  ==========================================  ===========================

In ``build/extracted/dpa_core.spice`` they appear as ``xcell1_xce1_e1``, ``xcell4_xce1_e1``,
``bce`` and ``bcb``. The whole-IP benches probe the last two as ``v(xtop.xcore.bce)`` and
``v(xtop.xcore.bcb)``. The labels use the text datatype (10/25 and 30/25), so they name the
net without making it a port. The other emitter nodes are interchangeable, and LVS names them
at random.

Wiring
------

The CB row has horizontal Metal3 tracks for em and the CB base node (cbb) between it and the
upper CE row, and out above it. Each CE row has a ce track above it and a base track (bb)
below it. Each device reaches its tracks through short Metal1 and Metal2 straps with via
stacks. Vertical Metal4 straps in the gaps between columns carry ce, em and out to the top
edge and bring the bias nodes up from the band below. The ce strap also joins the ce tracks of
the two rows, and the bb strap joins the two base tracks to the stopper.

The base nets set most of the gain lost to wiring, so they are kept thin and away from the
outputs. The bb and cbb tracks are 0.8 um wide, since they carry only base current, and cbb
sits 2 um from em. The ce track of the upper row is 2.4 um from em. Each in port runs from its
stopper to the top edge on TopMetal1, which crosses the Metal3 output tracks from far above,
so the feedback from ce, em and out into in stays near 0.3 fF each.

Ground return
-------------

About 28 mA of emitter current (cells, replica and reference) leaves through the ground, so
its wiring sets how well the cells and the replica match. Each CE device's emitter resistor ends on the row's ground rail
through its own tie stack (Metal1 to Metal5). From there the current goes down to the bottom
edge and never far along a row:

- Each row has a ground rail 4 um wide on Metal5, with Metal2 and Metal3 rails 3.5 um wide
  under it. The tie stack of every column joins the three layers.
- Row-to-row straps, 3 um wide on Metal5 and TopMetal1, join the upper rail to the lower
  one in the channels right of columns 5, 6 and 7 of each cell and right of each replica
  column. They avoid the channels of the bb and cbb straps and the TopMetal1 of ``in``.
- Each cell has a drop 14 um wide on Metal5, TopMetal1 and TopMetal2, from the lower rail to
  the bottom edge, placed 41 um to 55 um right of the cell's first column, where the band
  below the rows is free.
- The replica and the mirror reference share one drop, centred on the reference. It is
  8.75 um wide where a cell's is 14 um, in proportion to their five CE units against a
  cell's eight (about 4 mA against 6 mA), so it drops the same voltage as a cell's drop, and
  the replica and the reference return at the cells' mean potential.
- A TopMetal2 bus, 16 um high, runs along the bottom edge and joins all five drops, and a
  Metal5 rail under it also collects the decoupling capacitors' bottom plates, the
  divider's diodes and the bleed. Five gnd pins on TopMetal2 lie on that edge, one under each drop.

The extraction (Magic with wire resistance, see below) ties the ``gnd`` port to one pin only,
the first in the GDS. A second pin at the other end of the core changed no figure, and
``joined`` changed nothing either. The script writes the replica's pin first, so the core
bench sees the whole return landing at the middle of the bus. That landing is the kindest of
the five, not the worst, because it sits between the replica and the cells and the bus carries
the cells' current symmetrically to it. Landing nearer one end makes the cells on that side
draw more:

=====================================  ===========  ===============  ==================
Ground lands at                        cell_spread  cell_to_replica  Source
=====================================  ===========  ===============  ==================
the replica's pin (the extraction's)   0.125 %      0.99816          core bench at tt
cell 1's drop, 7 um above its pin      0.460 %      0.99987          core bench at tt
cell 3's pin, 6 um from its centre     0.483 %      0.99944          core bench at tt
cell 4's pin                           0.79 %                        linear solve
all five pins                          0.135 %                       linear solve
=====================================  ===========  ===============  ==================

The first three rows are ``signoff sim signoff/core.toml core --corner tt`` on commit 0f9e6f9,
the extracted netlist of that run moved in a copy so that the port lands on the named node
through 1 mohm (``doc/ground_landing.py``). Magic's network reduction leaves no node near the
pins of cells 2 and 4, so those landings were not run. The last two rows are the linear solve
of the same extracted network in "Design review of the plan", section "Review of the repaired
core". Every landing stays far inside the 2 % of the ``cell_spread`` row, so a ground grid of
the level above may land on any of the pins, and on all five is best.

The constants ``GND_BAND``, ``GND_CHANNELS``, ``GND_CHANNEL_WIDTH``, ``DROP`` and
``GND_BUS`` at the top of the script set the return. ``REPLICA_DROP`` follows from the device
counts, so it scales if the replica or a cell changes size.

Current density
---------------

Every rail, strap and track that carries the cells' current is sized to the kit's maximum
current densities, from the "SG13G2 Process Specification" (Rev. 1.2), section 2.15
"Maximum Current Densities". The figures there hold for 11 years at 105 C (its note A.v),
so we use them unchanged at the specification's 85 C. They are 1 mA/um on Metal1, 2 mA/um
on Metal2 to Metal5 (lines wider than 0.3 um), 15 mA/um on TopMetal1, 16 mA/um on
TopMetal2, 0.4 mA per cut of Via1 to Via4, 1.4 mA per TopVia1 and 10 mA per TopVia2, and
1.2 mA/um in rppd (section 2.8).

The currents are the calibrated maximum, 25.44 mA in the four cells (6.36 mA a cell, 0.40 mA
a CE device, 0.80 mA a CB device), 3.18 mA in the replica and 0.88 mA in the reference at
code 31 (the DAC's 8:77 output mirror). The bleed and the helper are taken at the core bench's
greatest values over the corners, 0.29 mA and 0.32 mA at code 16, with the base current's
share raised in proportion to code 31. Where a path is on more than one metal, the density is worked out as if the whole
current ran in the lowest of them, which is the worst case. Only the Metal5 rail under the
bus is given its real share, because it runs beside a TopMetal2 bus of about thirty times
its conductance.

===================================  ==================  ============  ===============  =============
Path                                 Metal, width        Current (mA)  Density (mA/um)  Limit (mA/um)
===================================  ==================  ============  ===============  =============
Emitter resistor to its tie stack    Metal1, 3.96 um     0.40          0.10             1
Tie stack, each via level            16 cuts             0.40          0.025 a cut      0.4 a cut
Row rail, worst segment (lower row)  Metal2, 3.5 um      3.1           0.89             2
Row-to-row strap                     Metal5, 3.0 um      1.1           0.35             2
Cell drop                            Metal5, 14 um       6.36          0.45             2
Cell drop, TopVia1 ends              64 cuts             6.36          0.10 a cut       1.4 a cut
Cell drop, TopVia2 ends              14 cuts             6.36          0.45 a cut       10 a cut
Replica and reference drop           Metal5, 8.75 um     4.06          0.46             2
TopMetal2 bus, worst segment         TopMetal2, 16 um    12.7          0.80             16
Metal5 rail under the bus            Metal5, 4.0 um      0.4           0.10             2
Same, bleed and divider to a drop    Metal5, 4.0 um      1.8           0.45             2
gnd pin under a cell's drop          TopMetal2, 14 um    6.36          0.45             16
gnd pin, all current at one pin      TopMetal2, 8.75 um  30.6          3.5              16
CE collector strap                   Metal1, 1.0 um      0.40          0.40             1
ce track, worst segment              Metal3, 1.6 um      2.0           1.25             2
ce strap to the top edge             Metal4, 3.5 um      6.36          1.82             2
CB emitter strap                     Metal2, 1.0 um      0.80          0.80             2
em track, worst segment              Metal3, 3.0 um      4.0           1.33             2
em strap to the top edge             Metal4, 3.5 um      6.36          1.82             2
CB collector strap                   Metal1, 1.0 um      0.80          0.80             1
out track, worst segment             Metal3, 3.0 um      4.0           1.33             2
out strap to the top edge            Metal4, 3.5 um      6.36          1.82             2
rep strap to the bottom edge         Metal4, 2.0 um      3.18          1.59             2
mref strap from the pin to xmc       Metal4, 1.5 um      0.88          0.59             2
xmc's bands to either strap, Via3    27 cuts             0.88          0.033 a cut      0.4 a cut
xmc's source and drain bands         Metal2, 4.5 um      0.88          0.20             2
xmc's source or drain strip          Metal1, 0.3 um      0.11          0.37             1
xmc's strip to its band, Via1        9 cuts              0.11          0.012 a cut      0.4 a cut
refc strap from the reference        Metal4, 1.5 um      0.88          0.59             2
xmh's drain band to vcc              Metal3, 4.5 um      0.34          0.08             2
xmh's drain band to vcc, TopVia1     4 cuts              0.34          0.085 a cut      1.4 a cut
xmh's source band to the bleed       Metal3, 4.5 um      0.29          0.064            2
Bleed                                rppd, 2.0 um        0.29          0.15             1.2
Bleed to the ground rail             Metal5, 1.96 um     0.29          0.15             2
bce strap from xmh to the rail       Metal4, 1.0 um      0.11          0.11             2
vcc to the divider and xmh           TopMetal1, 1.7 um   about 1.45    0.85             15
Divider's upper resistor             rppd, 2.0 um        about 1.1     0.55             1.2
===================================  ==================  ============  ===============  =============

The worst entries are the ce, em and out straps at 1.82 mA/um, 9 % under the limit, which is
why they are 3.5 um wide. The rest of the return runs at less than half its limit. The row
rails' worst segment is where the lower rail carries the lower row's first five columns and
one strap's share of the upper row into a cell's drop. The bus's worst segment is the one
next to the replica's pin, carrying cells 3 and 4 when ground lands at that pin alone. The
divider's current is estimated from the schematic's values at the fast corner. The row for
the rail under the bus beside a drop adds the bleed and the whole divider to the rail's share
of the bus, as if both ran to the replica's drop on Metal5 alone. An inner strip of xmc serves
two fingers, so it carries twice an outer strip's current. The last pin row is the
extraction's single landing (cells, replica, reference and divider at the replica's pin),
which a ground grid on all five pins spreads out.

Extracted wiring capacitance
----------------------------

The totals below sum every wiring capacitor on the net in the capacitance-only extraction
that ``signoff/dpa.toml`` simulates (the ``sp`` bench at tt on this branch before merge). Each
row is the mean of the four cells, which agree within 0.15 fF. The whole core has 1,279.6 fF
of wiring (dpa_core.wiring_fF of ``signoff run signoff/core.toml``).

====================  ===========  ==============
Net                   Total (fF)   To ground (fF)
====================  ===========  ==============
in1..4                11.8         8.9
xcell1..4_bb          41.2         25.8
xcell1..4_cbb         24.3         14.7
ce1..4                41.3         30.7
em1..4                23.4         11.0
out1..4               17.9         13.1
mref                  107.0        66.4
bce                   60.9         30.8
bcb                   88.5         66.0
refc                  50.2         22.2
rep                   27.7         22.2
====================  ===========  ==============

The cascode and the helper moved no cell row by more than 0.1 fF. Most of the 144 fF they
added sits on the bias nodes: mref gained the helper's gate bar, the cascode's drain band and
the run to its capacitor at the left end, bcb the cascode's gate bar and strap, and refc is the
reference's strap with the cascode's source band. Each of mref and bcb carries a capacitor of
several pF, so their wiring does not matter.

Most of the rest of bb is coupling to the emitters, where its track crosses their straps. The
emitters follow the base through the degeneration, so this costs less than the same
capacitance to ground. The coupling from in to ce, em and out stays near 0.3 fF each. The
return added 4.2 fF to ce, 1.9 fF to bb and 1.5 fF to cbb, from the row-to-row straps over
the lower row's tracks, the Metal2 and Metal3 rails beside the lower ce track and the wider
ce strap. The amplifier's figures barely moved, so the lines were not re-centred. The
``sp`` and ``icq`` benches of ``signoff/dpa.toml`` (capacitance only, one run each, on this
branch before merge) gave:

========================================  ==============  ==============  ==================
Figure                                    Old return      New return      Cascode and helper
========================================  ==============  ==============  ==================
S21 least, 3 to 10 GHz, tt                12.011 dB       11.994 dB       11.904 dB
S21 least, 3 to 10 GHz, slow              10.401 dB       10.382 dB       10.301 dB
S22 greatest, 3 to 10 GHz, tt             -9.346 dB       -9.316 dB       -9.430 dB
S22 greatest, 3 to 10 GHz, slow           -8.301 dB       -8.265 dB       -8.339 dB
Calibrated cell current, tt (code)        24.071 mA (14)  24.071 mA (14)  23.910 mA (13)
========================================  ==============  ==============  ==================

The last column comes from ``signoff sim signoff/dpa.toml sp --corner slow`` (and ``--corner
tt``) and ``signoff sim signoff/dpa.toml icq --corner tt --samples 0``, one run each with
``-j 1`` on this branch before merge, with the new mirror in the schematic of the bias and the
DAC as well as in the layout. The calibration now settles one code lower at tt, and S21 at
slow lost 0.08 dB, which leaves 2.3 dB to the specification's 8 dB.

Extraction with wire resistance
-------------------------------

``signoff/core.toml`` extracts the core with ``parasitics = "rc"``, so the core bench sees
the DC drops in the ground return. A capacitance-only extraction has the schematic's DC,
and it showed the cells 0.1 % from eight times the replica while the old return (one
2.7 um Metal5 rail a row to one pin at the left edge) held them 4 % apart.

``signoff/dpa.toml`` keeps ``parasitics = "c"`` for the core. Its benches are RF benches
(S-parameters, compression, ratings under drive) and transients of the whole IP, and a
resistive extraction multiplies the netlist. The extracted core grows from 223 nodes and 1,029
capacitors to about 740 nodes, 5,700 to 6,400 resistors and 2,300 capacitors, and the ``sp``
bench at tt took 1,201 s of wall time with it against 55 s with the capacitance-only netlist,
on this branch before merge with the machine shared. That is over a third of the 30-minute
limit for the shortest bench, and the transients would be far longer. The same rc run gave S21
at least 11.76 dB at tt against 11.99 dB on the capacitance-only netlist, so the wiring's
resistance costs about 0.2 dB, which the 10.38 dB at slow covers with room to spare.

Magic gives no resistance to a wire that ends on an npn13G2. While the mref pin sat at the
left edge and the reference's collectors were on mref, the DAC's 0.8 mA ran 157 um along the
1 um Metal3 rail to the reference, about 14 ohm and 11 mV, which would have raised cells 1 and
2 by about 6 % and 3 % in silicon while the bench saw nothing. That estimate is by hand, from
the sheet resistance and the degeneration. The mref pin was then moved under the reference's
own strap. The cascode now sits on that strap, and the rail that feeds the bases is bce, which
carries base current only. A drop along the refc strap only moves the reference's Vce, which
the cascode sets.

Checks
------

``signoff run signoff/core.toml -j 3`` on this branch before merge ended in SIGNOFF PASS
after 250 s of wall time:

===============  ======================================================================
Check            Result
===============  ======================================================================
drc              no violation in the kit's KLayout deck (density and antenna rules not run)
lvs              225 devices and 20 ports match
pex              1,279.6 fF and 6,254 resistors of wiring
cell_to_replica  0.9973 to 0.9986 at tt, slow, slow_cold and fast (limits 0.97 to 1.03)
cell_spread      0.12 % to 0.14 % (limit 2 %)
faults           both layout faults caught
===============  ======================================================================

=================  ===============  =============  ===============
Corner             cell_to_replica  cell_spread    Cells (mA)
=================  ===============  =============  ===============
tt                 0.99816          0.125 %        24.62
slow               0.99731          0.117 %        24.47
slow_cold          0.99823          0.118 %        24.58
fast               0.99858          0.140 %        24.71
=================  ===============  =============  ===============

At tt the four cells draw 6.147, 6.158, 6.156 and 6.157 mA, and the replica 3.083 mA. With the
cascode and helper the cells' total at a fixed code moves only 1.0 % across the corners, where
it moved 12 % before (22.63 to 25.53 mA). Cell 1 sits lowest at every corner, 0.16 to 0.19 %
under the mean of the other three. The cause is its ground return. The ground ends of its
sixteen emitter resistors sit at 2.93 mV on average, against 2.66, 2.69 and 2.65 mV for cells
2, 3 and 4 and 2.55 mV for the replica and the reference (``doc/ground_landing.py`` on the run
of the landing table above). With about 110 mV across the emitter resistors plus a thermal
voltage in the device, the extra 0.25 mV costs about 0.18 % of current, which is the deficit.
Landing the ground at cell 1's drop turns it around, and cell 1 then draws the most of the
four. The rail was suspected earlier, but the helper now joins it near the middle of the four
feeds, and the offset at tt only went from 0.18 % to 0.17 %.

The rows come from ``benches/core.sp``, which feeds mref with the DAC's code-16 current
(102 units of IREF/64, mirrored 8:77, so 0.767 mA), returns the cells' current through the
choke and the collector line's series resistance and takes the replica current through the
comparator's 120 ohm sense resistor. A zero-volt source between each cell's out port and
its node of the line reads that cell's current. The bench prints the cells' total against
eight times the replica's, each cell's current, and ``cell_spread_pct``, the largest
departure of one cell from the mean of the four, in percent. It is one operating point and
runs in about 30 s a corner.

Both faults are layout patches that ``make -B layout`` applies to a copy of the script:

============================  ================================================================
Fault                         What it does, and what catches it
============================  ================================================================
layout_replica_emitter        a Metal2 bridge between the emitter straps of the upper-row
                              devices in the first two replica columns, so both emitter
                              resistors end on one emitter node; LVS fails, with one npn13G2
                              and one rppd fewer in the layout after parallel devices merge
layout_shared_ground_line     cell 4's emitter resistors return through one 1 um Metal1 line
                              under each CE row, tied down at the cell's last column only;
                              LVS matches, and cell_spread reads 2.29 % to 3.37 % at the four
                              corners
============================  ================================================================

The return has no single strap whose loss the core bench can see. With cell 4's drop left
out, with its drop and row-to-row straps left out, or with the whole TopMetal2 bus left out,
the spread stayed under 0.6 % and the ratio within 0.8 % of one, since the rails and the
other drops carry the current around the gap. The fault therefore puts a narrow wire in
series with one cell's return, which is what a careless tie-down would do.

Problems met
------------

The schematic's estimated wire loads (cw_mref, cw_bcb, cw_rep in ``spice/dpa_core.sp``) are
ideal capacitors, which signoff refuses in a drawn cell, so LVS stopped before comparing
anything. They were removed, because the extracted netlist now carries the real wiring.

The first DRC run found two Metal2 areas under the minimum of 0.144 um2. They were the via
pads on the lower terminals of the replica's 0.5 um wide feed resistors, which are only
0.46 um by 0.3 um. The pads now reach 0.2 um further below the terminal.

The same run found TopMetal1 narrower than 1.64 um where the wire to each Ca top plate ended
partway across the plate's edge and left a 0.44 um notch. The wire now runs across the whole
width of the plate.

The kit's PCell library imports Python's inspect module, so a file named ``inspect.py`` in
the folder of the layout script breaks the import with an error inside the library's
dataclasses. Keep such scratch files elsewhere.

A first version of the planted fault shorted one replica emitter resistor to ground, so both
of its ends sat on one net. Magic's extraction of that layout did not finish (more than four
minutes at full load in ext2spice, against seconds for the clean core), and the run was
stopped. The fault now bridges two emitters instead, which leaves no resistor with both ends
on one net.

The first extraction of the two-row layout did not match: the replica's collectors in the
lower row formed a net of their own, apart from xreplica/mid. Their Metal3 track ended at the
last replica column, short of the Metal4 strap that joins it to the em track. The track now
runs on to the strap.

The planted fault no longer applied after the rows were rewritten, and the fault check
reported an error instead of a catch. The patch is now made against the two-row script and
bridges the upper-row devices only.

Failures met redrawing the return
---------------------------------

With wire resistance extracted, the old return read 1.0396 in ``cell_to_replica`` at tt and
cells of 7.01, 6.41, 5.97 and 6.01 mA. Each CE row had one 2.7 um Metal5 rail, about 12 ohm
end to end, into one 4 um pin at the left edge, so the rails rose 40 to 78 mV along the
row and the replica and reference sat about 7 mV above the cells' mean. The rails and the
4 um strap to the pin also ran at 4.1 and 5.4 mA/um, twice the kit's limit. The return was
redrawn as described above.

In the first build of the new return the replica's gnd pin was given its corners in the
wrong order, so one TopMetal2 shape ran from -121 um to 166 um in both directions. LVS
matched, but the area grew to 128,080 um2 and DRC flagged a TopMetal2 wider than 30 um
without slits. The corners are now in the order ``pin`` expects.

Where a row-to-row strap lies over a drop, the strap's TopVia1 array and the drop's array
fell on two grids and overlapped, which broke TV1.a and TV1.b. A strap over a drop now
leaves the vias to the drop.

The first CB-row dummies had their via stack over the kit's npn13G2 cell, whose own Via1
and Metal2 it collided with (V1.a, V1.b, V1.b1, M2.c1). The stack moved beside the device,
and then 0.3 um further out to clear the device's Metal2 by 0.21 um (M2.b).

A second gnd pin changed no figure of the core bench. Magic's resistance extraction ties the
port to the first pin in the GDS only (``joined`` did not change that), so the replica's pin
is written first, as described under the ground return.

The first faults tried (cell 4's drop left out, then also its row-to-row straps, then the
TopMetal2 bus left out) moved the spread by less than 0.6 % and could not be caught by any
row. The planted fault is now a narrow shared return line in one cell.

The mref rail's drop of about 11 mV was found while reading why the extraction showed none.
The extraction gives no resistance to wires that end on an npn13G2, so the bench could not
see it, and the mref pin was moved to the reference's strap.

The first full sign-off after the mref pin moved failed with an error on the replica-emitter
fault: its layout build stopped inside the kit's PCell library, which writes its modules
under fixed names in the temp folder and deletes them again, and the two faults' builds ran
at the same time. The script now gives each build a temp folder of its own, and nine builds
at once then completed.

Failures met drawing the cascode and helper
-------------------------------------------

The mref capacitor grew from 40 to 52 um a side, and the gap between two cells' drops, where
it sat, is 50 um. It moved to the left end of the core, where 55 um are free between the edge
rail and cell 1's drop, and mref reaches it on a Metal3 run.

The first DRC run then flagged M5.f at the capacitor's left edge. Its Metal5 plate overhangs
the MIM by 0.6 um and stood 0.4 um from the 4 um Metal5 edge rail, where a line wider than
5 um needs 0.6 um over a parallel run longer than 10 um. The capacitor moved 0.3 um to the
right, which leaves 0.7 um to the edge rail and 1.1 um to the drop.
