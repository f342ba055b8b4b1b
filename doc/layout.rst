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

The core measures 324 um by 122.5 um (39,690 um2).

Floorplan
---------

Every HBT sits in one of two rows at a pitch of 8 um, all in the same orientation. The lower
row holds the CE devices and the upper row the CB devices, so each column is one CE device
with the CB device above it. Along the rows, from left to right:

======================  ==========================================================
Columns                 Contents
======================  ==========================================================
1                       dummy (xdummy1), every terminal grounded, CE row only
2 to 9                  cell 1
10 to 17                cell 2
18, 19                  replica devices 1 and 2
20                      mirror reference (xref), CE row only
21, 22                  replica devices 3 and 4
23 to 30                cell 3
31 to 38                cell 4
39                      dummy (xdummy2)
======================  ==========================================================

The replica is placed in the middle of the cells' devices, with the mirror reference between
its two halves, so the replica and the reference see the same neighbours, the same
orientation and the same gradients as the cells they must track. The dummies at both ends
give the outer cell devices a neighbour on each side like every other device in the row.

Below each CE device sits its own 164 ohm emitter resistor and a substrate tie, and below
those the ground rail. The band under the ground rail holds each cell's 25 ohm base stopper,
its two feed resistors and Ca with its series resistor, all directly below the cell they
serve. The mref and bcb rails run the full width of the core there. The feed chain of the
mirror reference, the CB divider and its two diodes sit below the replica. The two 2.4 pF
decoupling capacitors of mref and bcb fill the bottom of the core.

Ports
-----

Every port is labelled on metal in the top cell.

================================  =========  ===============================================
Ports                             Layer      Place
================================  =========  ===============================================
in1, ce1, em1, out1 ... out4      Metal4     top edge, facing the lines, in cell order
mref                              Metal3     left edge, end of the mref rail
gnd                               Metal5     left edge, on the ground ring
rep                               Metal4     bottom edge, below the replica
vcc                               TopMetal1  bottom edge, below the divider
================================  =========  ===============================================

Each cell's four ports come out within the cell's own width, in the order in, ce, em, out,
so the lines can land on the core without crossing over one another.

Wiring
------

Each row has horizontal Metal3 tracks between the rows and above and below them: ce, em and
the CB base node between the rows, out above the CB row, and the CE base node below the CE
row. Each device reaches its tracks through short Metal1 and Metal2 straps with via stacks.
Vertical Metal4 straps in the gaps between columns carry the cell nodes to the top edge and
the bias nodes down to the band below. Ground is on Metal5 (a rail under the emitter
resistors and one along the bottom, joined at both ends), and vcc reaches the divider on
TopMetal1, so no supply crosses the RF tracks on a lower metal.

Wires are sized by the kit's average current densities (1 mA/um on Metal1, 2 mA/um on
Metal2 to Metal4, 0.4 mA per via). Each device strap is 1 um wide with eight or more cuts per
via level, about 1 mA against 0.75 mA in operation. Note that this does not carry the device's
ICMAX of 3.5 mA on Metal1. The ce, em and out tracks are 3 um wide and the straps to the top
edge 3 um, so the 6 mA of a cell stays under 1.3 mA/um.

Extracted wiring capacitance
----------------------------

The totals below sum every wiring capacitor on the net in ``build/extracted/dpa_core.spice``,
written by ``signoff extract signoff/core.toml dpa_core``. The whole core has 659.5 fF of
wiring (dpa_core.wiring_fF of ``signoff run signoff/core.toml``).

=======  ===========  ==============
Net      Total (fF)   To ground (fF)
=======  ===========  ==============
in1..4   9.7          4.7
ce1..4   21.5         12.3
em1..4   27.4         10.0
out1..4  18.1         13.1
mref     44.6         37.4
bcb      36.8         32.6
rep      20.3         17.3
=======  ===========  ==============

The four cells agree within 0.1 fF on every port. The rest of each total is coupling to the
cell's other nets, mostly between em and ce. The out figure is close to half of the 44 fF that
the collector line places at the node of cell 1, so the line's node capacitors must be
re-centred on the extracted core.

Checks
------

``signoff run signoff/core.toml -j 2`` gives:

===============  ======================================================================
Check            Result
===============  ======================================================================
drc              no violation in the kit's KLayout deck (density and antenna rules not run)
lvs              148 devices and 20 ports match
pex              659.5 fF of wiring, capacitance only
cell_to_replica  0.9986 to 0.9997 at tt, slow, slow_cold and fast (limits 0.97 to 1.03)
fault            the layout fault is caught by lvs
===============  ======================================================================

The row comes from ``benches/core.sp``, which feeds mref with the DAC's code-16 current
(102 units of IREF/64, mirrored 1:10, so 0.797 mA), returns the cells' current through the
choke and the collector line's series resistance and takes the replica current through its
40 ohm sense resistor. It prints the cells' total current against eight times the replica's.
At slow the cells draw 22.4 mA and the replica 2.81 mA.

The planted fault (``tests/faults/layout_replica_emitter.patch``) adds a Metal2 bridge between
the emitter straps of the first two replica CE devices, so both emitter resistors end on one
shared emitter node. DRC stays clean and LVS fails, with one npn13G2 and one rppd fewer in the
layout after parallel devices are merged.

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
