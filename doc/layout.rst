dpa core layout
===============

The drawn core (``dpa_core``) holds the four gain cells with their Ca capacitors, the replica,
the mirror reference with its feed chain, and the CB base divider. The lines and their
inductors are not drawn. They sit beside the core, on its top edge. The layout is built by
``layout/dpa_core.py`` (``make layout`` writes ``build/gds/dpa_core.gds``), a plain klayout.db
script that places the kit's npn13G2 cell from ``sg13g2_pr.gds`` and the kit's rppd, cmim and
ptap1 PCells and draws the wiring between them. Device counts and sizes are constants at the
top of the script, copied from the schematic, so they must be changed together with
``spice/dpa_cascode.sp``, ``dpa_replica.sp`` and ``dpa_bias.sp``.

.. figure:: core_layout.png

   The core as drawn, rendered by ``make layout-plot`` from the GDS of ``make layout``. The
   line-side ports are along the top, the bias and power ports on the left and bottom.

The core measures 324 um by 149.7 um (48,503 um2, dpa_core.area_um2 of
``signoff run signoff/core.toml``).

Floorplan
---------

Every HBT sits in one of three rows at a pitch of 8 um, all in the same orientation. The top
row holds the CB devices. The two rows below it hold the CE devices, one row for each of the
two devices of a ``dpa_ce`` unit, so each column is one CE unit with the CB device above it.
Along the rows, from left to right:

======================  ==========================================================
Columns                 Contents
======================  ==========================================================
1                       dummies (xdummy1), every terminal grounded, CE rows only
2 to 9                  cell 1
10 to 17                cell 2
18, 19                  replica units 1 and 2
20                      mirror reference (xref), CE rows only
21, 22                  replica units 3 and 4
23 to 30                cell 3
31 to 38                cell 4
39                      dummies (xdummy2)
======================  ==========================================================

The replica is placed in the middle of the cells' devices, with the mirror reference between
its two halves, so the replica and the reference see the same neighbours, the same
orientation and the same gradients as the cells they must track. The dummies at both ends
give the outer cell devices a neighbour on each side like every other device in a row. The
lower row has its own pair of dummies, which LVS drops as shorted devices.

Two CE rows at the old pitch keep each cell 64 um wide. A single row of 16 devices a cell
would double the length of every track and of the core. The lower row repeats the upper one
24 um further down, with its own ce and base tracks, and the cell's vertical straps join the
two rows.

Below each CE device sits its own 4 um by 4.2 um emitter resistor and a substrate tie, and
below those the row's ground rail. The band under the lower ground rail holds each cell's
25 ohm base stopper, its two feed resistors and Ca with its series resistor, all directly
below the cell they serve. The mref and bcb rails run the full width of the core there. The
feed chain of the mirror reference, the CB divider and its two diodes sit below the replica.
The two 2.4 pF decoupling capacitors of mref and bcb fill the bottom of the core.

Ports
-----

Every port is labelled on metal in the top cell.

================================  =========  ===============================================
Ports                             Layer      Place
================================  =========  ===============================================
in1 ... in4                       TopMetal1  top edge, facing the lines, in cell order
ce1, em1, out1 ... out4           Metal4     top edge, facing the lines, in cell order
mref                              Metal3     left edge, end of the mref rail
gnd                               Metal5     left edge, on the ground ring
rep                               Metal4     bottom edge, below the replica
vcc                               TopMetal1  bottom edge, below the divider
================================  =========  ===============================================

Each cell's four ports come out within the cell's own width, in the order in, ce, em, out,
so the lines can land on the core without crossing over one another.

Two inner nets carry text labels on Metal2, so that a testbench can probe them on the
extracted core:

=================  ==========================================  ===========================
Label              Net                                         Probe in a testbench
=================  ==========================================  ===========================
xcell1/xce1/e1     emitter of the upper CE device, column 2    ``v(xdut.xcell1.xce1.e1)``
xcell4/xce1/e1     emitter of the upper CE device, column 31   ``v(xdut.xcell4.xce1.e1)``
=================  ==========================================  ===========================

In ``build/extracted/dpa_core.spice`` they appear as ``xcell1_xce1_e1`` and
``xcell4_xce1_e1``. The labels use the text datatype (10/25), so they name the net without
making it a port. The other emitter nodes are interchangeable, and LVS names them at random.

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

Ground is on Metal5 (a rail under each row of emitter resistors and one along the bottom,
joined at both ends), and vcc reaches the divider on TopMetal1, so no supply crosses the RF
tracks on a lower metal.

Wires are sized by the kit's average current densities (1 mA/um on Metal1, 2 mA/um on
Metal2 to Metal4, 0.4 mA per via). Each collector and emitter strap is 1 um wide with six or more cuts per
via level, against 0.375 mA in operation. Note that this does not carry the device's ICMAX of
3.5 mA on Metal1. The ce tracks are 1.6 um wide for the 3 mA of one row. The em and out tracks
and the straps to the top edge are 3 um wide, so the 6 mA of a cell stays under 2 mA/um.

Extracted wiring capacitance
----------------------------

The totals below sum every wiring capacitor on the net in ``build/extracted/dpa_core.spice``,
written by ``signoff extract signoff/core.toml dpa_core``. The whole core has 1,016.6 fF of
wiring (dpa_core.wiring_fF of ``signoff run signoff/core.toml``).

====================  ===========  ==============
Net                   Total (fF)   To ground (fF)
====================  ===========  ==============
in1..4                11.4         8.4
xcell1..4_bb          39.4         23.9
xcell1..4_cbb         22.8         13.3
ce1..4                37.1         27.0
em1..4                23.0         10.9
out1..4               17.6         13.1
mref                  48.9         39.7
bcb                   36.8         32.6
rep                   23.2         19.7
====================  ===========  ==============

The four cells agree within 0.15 fF on every net. Most of the rest of bb is coupling to the
emitters (10.4 fF), where its track crosses their straps. The emitters follow the base through the
degeneration, so this costs less than the same capacitance to ground. The cbb net couples 6.5 fF to em. The coupling from in to ce, em and out is 0.39,
0.35 and 0.30 fF, and from bb to ce 1.3 fF, where the ce strap crosses the upper base track.
The out figure is close to half of the 44 fF that the collector line places at the node of
cell 1, so the line's node capacitors must be re-centred on the extracted core.

Checks
------

``signoff run signoff/core.toml`` gives (the README names the CI run):

===============  ======================================================================
Check            Result
===============  ======================================================================
drc              no violation in the kit's KLayout deck (density and antenna rules not run)
lvs              222 devices and 20 ports match
pex              1,016.6 fF of wiring, capacitance only
cell_to_replica  0.9986 to 0.9998 at tt, slow, slow_cold and fast (limits 0.97 to 1.03)
fault            the layout fault is caught by lvs
===============  ======================================================================

The row comes from ``benches/core.sp``, which feeds mref with the DAC's code-16 current
(102 units of IREF/64, mirrored 1:10, so 0.797 mA), returns the cells' current through the
choke and the collector line's series resistance and takes the replica current through the
comparator's 120 ohm sense resistor. It prints the cells' total current against eight times the replica's.
At slow the cells draw 22.7 mA and the replica 2.84 mA.

The planted fault (``tests/faults/layout_replica_emitter.patch``) adds a Metal2 bridge between
the emitter straps of the upper-row devices in the first two replica columns, so both emitter
resistors end on one shared emitter node. DRC stays clean and LVS fails, with one npn13G2 and
one rppd fewer in the layout after parallel devices are merged.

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
