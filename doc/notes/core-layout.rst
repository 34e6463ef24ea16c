Layout of odec_core
===================

The core is drawn by ``layout/odec_core.py``, a klayout.db script that places the kit's nmos, ptap1 and
cmim PCells one at a time and draws all wiring as plain shapes. ``make layout`` writes
``build/layout/odec_core.gds``, and ``doc/layout_image.py`` renders ``doc/odec_core.png`` from it.

.. figure:: ../odec_core.png
   :width: 100%

   The drawn layout, rendered by ``doc/layout_image.py`` from ``build/layout/odec_core.gds`` with the active,
   poly, Metal1 to Metal4, MIM and TopMetal1 layers shown. The switch row and the two TopMetal1 output buses
   are at the top, and the seven CM capacitors stand in two columns on each side.

Floorplan
---------

The 71 units and one dummy fill a 9 by 8 array inside a ring of dummies, 11 by 10 slots of 2.0 by 5.8 um.
Every dummy has its gate, source and drain on VSS. Each eight-unit cell (the seven MSB cells, whose eighth
unit is the sign unit, and the reference cell R) has two units in each quadrant. The quadrant at the top
left is filled as below, and the other three are its mirror images about the array's centre lines, so the
centroid of every eight-unit cell lies exactly at the array centre. Within the quadrant each cell's two units
are point-symmetric about the quadrant's centre.

.. list-table:: Top-left quadrant (array row 0 at the top)
   :header-rows: 1

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
   * - 0
     - 1
     - 5
     - 2
     - 6
   * - 1
     - 3
     - 7
     - 4
     - R
   * - 2
     - R
     - 4
     - 7
     - 3
   * - 3
     - 6
     - 2
     - 5
     - 1

The centre column holds the binary cells from the top down as L2, L1, L2, L0, dummy, L2, L1, L2. The
cells of four and two units are centred exactly, and the single unit of L0 sits half a row above the centre.
The sign unit of each MSB cell is one of its units in the half of the array next to the cell's cascodes.

Over each row run eight Metal2 tracks. The outer two, at the ends of the unit, carry VSS from the sources,
and the six between them are spread evenly and carry the drains of the row's cells to the side of the array
where those cells' cascodes are. The long summing-node tracks are separated by the short sign and centre
tracks, and the summing-node track next to a VSS track belongs to one cell of a side in even rows and to
the other in odd rows. The drains of the centre column go straight up on Metal3 to the binary cascodes. VSS
is a mesh of the row tracks, Metal3 straps over the columns and Metal4 straps over the rows, fed from both
sides. VBN runs on Metal2 under each row.

Beside the array, a channel on each side holds a substrate tie under the VSS trunk, the VBN trunk, and one
Metal3 trunk for each summing node and sign node of that side's cells, 1.4 um apart and starting 1.6 um
from the VBN trunk. The groups of MSB cells 1 to 4 stand on the left and those of cells 5 to 7, mirrored, on
the right. The reference and binary cascodes sit above the centre of the array, with their gates on one VBC
line.

The groups of each side have three substrate ties running the whole height of the column: one outside the
groups, one in the channel beside the array, and one 0.3 um past the groups' inner edge (on the left under
the trunk nearest the groups). Each group's VSS rail reaches the outer and the inner tie. Rule LU.b allows
20 um from any part of N+ active to a tie. The outer and the channel ties alone, 41.2 um apart, would leave
the middle of each group, in its trim sources and in the switches below them, up to 20.6 um from the nearer
one; with the inner tie no part of N+ active is more than 14.1 um from a tie. The kit's KLayout deck passes
an active area when any part of it lies within reach, so ``layout/odec_core.py`` measures every part and
stops when one is beyond reach. In the merged extracted netlist the inner tie adds 0.33 fF to VSS from the
sign node of cell 4, whose trunk runs over it, 0.28 fF to VBN and less than 0.1 fF to any other net. These
distances were measured on the drawn layout of commit dc5d3b9 and of the commit before it, with the measure of
``layout/odec_core.py`` at reaches stepped by 0.5 um and from the tie coordinates, and the capacitances by
comparing the two commits' extracted netlists (``make extracted``) net pair by net pair.

Each group holds the main and cal cascodes, the trim sources, the sign unit's tenth (xu8a to xu8d), and the
trim and sign switches. The switches hang from one row at the bottom of the group, those to VDD first and
those to the summing node at the end towards the array, so the summing-node rail runs only over them and
the cascodes. Above the switches lie the rails, from the bottom sign, trim2, trim1, trim0, VSS and VDD, and
1.2 um above VDD the summing node. The cascodes and the sources stand side by side above the rails, and
the summing node comes down to its rail from the last source strip of the cal cascode.

The sources are fingers of 5.2 to 5.6 um in one row beside the cal cascode, centred on the single finger of
xt2. A stack of fingers in series is drawn as two pieces of shared diffusion, the first half of the stack left
of xt2 and the second half mirrored on the right, so the row reads xu8a-b, xt0a-b, xt1a, xt2, xt1b, xt0c-d,
xu8c-d and every source has its centroid on xt2. The node between the two halves of a stack (t1m, t0m2 and
s8m2) is joined above the row, t1m on Metal3 and the other two on Metal4. The other inner nodes are the
pieces' own diffusion. The top nodes and VSS go down to their rails on Metal3 over the devices, so they
cross the switch strips on another layer. The VSS strips of the row are joined over the devices and come
down once, so that no riser lies over a summing-node drain. VBN reaches the sources' gate line on a Metal3
riser from the VBN line under the switches. The row is raised to the top of the group, which keeps its gate
line about 2 um from the summing-node rail.

Each CM line has its 1 pF capacitor (``xdcm``, 25.8 by 25.8 um) beside its group. The capacitors of cells 4
and 3 share the lower row on the left and those of cells 2 and 1 the upper row, the lower cell of each row
on the outer column. Cells 5 to 7 take the places of 1 to 3 mirrored. A riser beside the main cascode takes
CM from its gate line up to TopMetal1, which runs onto the top plate. The bottom plates are on VSS through
the group's VSS connector, and the outer plate of a row joins the inner one on Metal5.

The ten switch pairs form one row above everything, in the order 1 to 4, L2, L1, L0, 5 to 7. Each OUTP
switch is split into two halves on either side of its OUTN switch, so both halves of a pair are centred on
the pair's axis. A channel of Metal4 tracks below the row takes each switch node from its cascode to its
pair, and SENSE and VDD from one side to the other. OUTP and OUTN run above the row as 2.4 um TopMetal1
buses, 6 um apart, reached from the drain straps by Metal3 stubs and via stacks.

The switches and the cascodes are drawn from copies of the kit's PCell in which the source strips keep
their contacts and Metal1 on the lower 45% of each finger and the drain strips on the upper 45%. The
strips of the two nodes then no longer run side by side over the finger, which was most of the coupling
between them. The units keep their drain contacts between the VSS tracks and their source contacts at both
ends of the finger, and the dummies keep every contact. Current that leaves a finger away from its
contacts flows along the silicided diffusion, which adds a small source and drain resistance that the
capacitance-only extraction does not see. The trim and sign switches onto the summing node keep their drain
contacts on the upper 30% of each finger only, and their source strips whole. Where a span ends close to a
contact, the copy keeps the Metal1 end cap over it.

Ports are labelled on metal in the top cell: the switch gates on their Metal2 rails under the row, the trim
and cascode gates on Metal1 in each group, VBC on the binary cascodes' gate line, SENSEREF on the reference
cascode's drain strap, VBN and VSS on the left trunks, SENSE and VDD on Metal4, and OUTP and OUTN on
TopMetal1.

Sizes
-----

The unit array is fixed. Every other device is sized by one named parameter at the top of the script, each a
tuple of total width, length and finger count in um, except the stacks of ``TRIM_SOURCE`` and
``SIGN_TENTH``, whose tuples give the width of one finger, its length and the number of fingers in series.
The groups, rails, cascode straps and the switch row follow these sizes, so a new size is one edit there and
the same edit of ``circuits/odec_core.spice``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Devices
     - Now
   * - ``SWITCH_PAIR``
     - xsp and xsn of each pair, by kind (m, l2, l1, l0)
     - 28, 14, 7 and 3.5 um at 0.13 um, 16, 8, 4 and 2 fingers
   * - ``MAIN_CASCODE``, ``CAL_CASCODE``
     - xcm and xcc of each MSB cell
     - 64 um at 0.25 um, 8 fingers
   * - ``REF_CASCODE``, ``BINARY_CASCODE``
     - xrc, and xl2c, xl1c, xl0c
     - 64, 32, 16 and 8 um at 0.25 um
   * - ``SIGN_SWITCH``
     - xs3n and xs3v
     - 16 um at 0.13 um, 8 fingers
   * - ``TRIM_SWITCH``
     - xs2n/xs2v, xs1n/xs1v, xs0n/xs0v
     - 8, 4 and 2.5 um at 0.13 um, 4, 2 and 1 fingers
   * - ``TRIM_SOURCE``
     - xt2, xt1a-b, xt0a-d
     - one finger of 5.6 um, two and four fingers of 5.5 um in series, at 0.3 um
   * - ``SIGN_TENTH``
     - xu8a-d
     - four fingers of 5.2 um in series, at 0.3 um
   * - ``CM_DECAP``
     - xdcm of each MSB cell
     - 25.8 by 25.8 um

A switch pair must have an even finger count, because its OUTP switch is drawn in two halves, and fingers
longer than about 3 um make the switch row taller than it needs to be. A trim or sign switch finger longer
than 2.5 um makes every group taller, which moves the connectors in the channels and the CM capacitors, so
wide switches are given more fingers. The finger counts of the trim and sign switches are written into
``circuits/odec_core.spice`` as well, because LVS compares them. A source stack of more than one finger
must have an even count, because it is drawn in two halves, and only one source can be a single finger. The
script stops when the jumpers over the sources leave the group, when the CM risers of a row do not both
reach its capacitors, or when the reference line above the array meets a connector of group 5.

Centroid check
--------------

``layout/centroid.py`` (``make centroid``) reads the GDS and finds every device by the schematic name that
the script stores in GDS property 1 of its instance. It fails when a cell has other than its number of
units (8 for each MSB cell and R, 4, 2 and 1 for L2, L1 and L0), when there are not seven trim groups and
ten switch pairs, when the units of any cell are not centred on the array, when a group lacks a piece of a
source (one of xt2, two each of xt1, xt0 and the sign tenth xu8), when the pieces of a source are not
centred on the common centre of the group's pieces, or when the halves of a switch pair are not centred on
the pair's axis. The tolerance is one 5 nm grid step. A file that cannot be read fails with exit code 2.
Its tests are in ``tests/test_centroid.py``. LVS cannot see two units of different cells exchanged together
with their wiring, because parallel units are merged, so only this check catches it. The fault
``units_exchanged`` plants such an exchange between cells 1 and 2, and the fault ``unit_rewired`` moves one
unit of cell 1 onto the summing node of cell 2, which LVS catches.

Results
-------

All figures below come from the extracted layout (capacitance only) of the commit that adds this text. The
DRC, LVS and capacitance figures are from ``signoff run signoff/odec_core.toml``, and core_fullscale is the
same run's core bench at each corner, with odec_bias as in ``circuits/odec_bias.spice``.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Area
     - 164.38 by 99.55 um, 16,364 um2 (``odec_core.area_um2``)
   * - DRC
     - no violation of the kit's KLayout deck (one thread, density and antennas not checked)
   * - LVS
     - match, 249 devices and 98 ports
   * - Centroid check
     - every matched group centred
   * - core_fullscale
     - 10.036 mA at typical, 10.124 mA at slow, 10.092 mA at fast (limit 9.8 to 10.2 mA)
   * - Faults
     - both caught
   * - Wiring capacitance, OUTP and OUTN
     - 36.8 and 43.0 fF
   * - Wiring capacitance, reference and binary summing nodes
     - 30.9 fF (R), 20.8, 15.5 and 7.4 fF (L2, L1, L0)
   * - Wiring capacitance, switch nodes
     - 10.0 to 27.9 fF for MSB cells, 6.3 to 7.6 fF for binary cells

.. list-table:: Wiring capacitance of the MSB summing nodes (fF)
   :header-rows: 1

   * - Cell
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - This layout
     - 38.75
     - 38.14
     - 37.45
     - 38.34
     - 37.71
     - 37.23
     - 36.66
   * - Layout before the trim network of the current schematic
     - 38.96
     - 38.38
     - 37.65
     - 38.65
     - 37.92
     - 37.47
     - 36.91

The wiring capacitances are the sums of the capacitors that the extraction writes on each net of
``build/signoff/odec_core/netlists/odec_core.spice``, to ground and to every other net, and leave out the
device junctions. The switch nodes of cells 3, 4 and 7 are the highest, because their tracks in the channel
below the switch row run beside each other and beside SENSE. The output buses and the switch row are the same
as in the layout before, and so are the OUTP and OUTN wiring figures.

The whole output node of the layout before, with drains, odec_term and wiring, was measured in a scratch AC
deck (not committed) at 1 GHz in the operating point of the core bench at typical, with 50 ohm on each side
and no bench capacitance, as the imaginary part of the node's admittance. It gave 242.1 fF on OUTP (switches
on) and 184.9 fF on OUTN, against the budget of 250 fF. That deck was not run again for this layout, whose
output wiring and switch pairs are unchanged.

Design attempts
---------------

The trim network of the current schematic was drawn in the steps below. Each step was built and extracted
with ``signoff run signoff/odec_core.toml --only drc,lvs,pex``. The figures are the wiring capacitances of
the MSB summing nodes, read as above.

.. list-table::
   :header-rows: 1

   * - Step
     - MSB summing nodes (fF)
   * - Sources and sign tenth in the switch row, switch fingers of 4 um
     - about 39.6 to 41.3, DRC and LVS failed
   * - Sources beside the cascodes, switch fingers of 2 to 2.5 um
     - 40.44 to 42.50
   * - Rails reordered, supply strips of the sources joined over the devices, summing-node drains contacted
       on the upper 45%
     - 38.06 to 40.13
   * - Sources raised to the top of the group, two jumpers on Metal4
     - 37.87 to 39.94
   * - Summing-node switches at the inner end, summing node down from the cal cascode
     - 37.11 to 39.20
   * - Summing-node drains contacted on the upper 30%
     - 36.66 to 38.75

In the first step the sources, 5.2 to 5.6 um tall, set the height of the switch row, and every group grew
3.7 um. The lower groups then reached below the array, the CM risers no longer met their capacitors (LVS
found CM on bottom plates), substrate ties were out of reach of some devices (LU.b) and two group
connectors came within 0.21 um of each other on Metal4 (M4.b). Moving the sources beside the cascodes kept
the group at its old height. The 16 um sign switch and the 8 um trim2 switch have more drain strips on the
summing node than the old 10 and 5 um ones, and the later steps took back what they added, mostly against
the sign node, VSS and VBN. Contacting the drains on the upper 30% at first left Metal1 short of its end cap
over some contacts (M1.c1), because a span ended next to a contact, so the PCell copy now keeps the Metal1
around every contact that it keeps.

The layout before had been brought to the earlier sizes and then changed step by step. Each step was built,
passed DRC and LVS, and was extracted in the same way, and the whole output node comes from the scratch AC
deck above.

.. list-table::
   :header-rows: 1

   * - Step
     - OUTP and OUTN wiring (fF)
     - MSB summing nodes (fF)
     - Whole OUTP and OUTN (fF)
   * - Earlier sizes and CM capacitors, layout as before
     - 69.0 and 73.8
     - 53.5 to 61.8
     - 254.7 and 215.8
   * - Output buses on TopMetal1, 3 um apart
     - 65.2 and 69.2
     - unchanged
     - 250.7 and 211.1
   * - Sources and drains contacted on separate parts of each finger
     - 40.8 and 44.8
     - 39.7 to 48.1
     - 246.2 and 186.7
   * - Drain tracks spread, trunks 1.4 um apart
     - unchanged
     - 37.6 to 44.4
     -
   * - Supply-side track alternating, first trunk 0.8 um further out
     - unchanged
     - 38.8 to 40.9
     -
   * - Summing-node rail 0.6 um further from VDD
     - unchanged
     - 36.9 to 39.0
     -
   * - Output buses 6 um apart and 2.4 um wide
     - 36.8 and 43.0
     - unchanged
     - 242.1 and 184.9

Three DRC failures were met on the way to the layout before. The narrower binary cascodes put the Metal3 risers of L1 and L0
within 0.13 um of their own centre lines, a notch, so a riser close to its line is now joined to it at the
band. Contacts cut back to part of a finger left Metal1 pieces under the 0.09 um2 minimum area where a
supply track lay beyond the kept part, so the unit's upper source span starts at 4.45 um and the dummies keep
every contact. A taller group moved a VSS connector of group 5 within 0.2 um of the reference line that
crosses the right channel, so that line now takes the widest gap between group 5's connectors and the
script checks the clearance.

The main configuration
----------------------

``signoff/odec.toml`` gives odec_core this layout, so every row of the converter simulates the extracted
core (capacitance only) and the other blocks from their schematics. ``make check`` and ``make`` build the
GDS first.

The settle bench was run on the extracted core of this layout with
``signoff sim signoff/odec.toml settle --corner typical --out build/sim_settle_typ -j 1``.

.. list-table:: settle at 4 GS/s, typical, extracted core
   :header-rows: 1

   * - settle_ps
     - step_error_rise_lsb
     - step_error_fall_lsb
     - outp_cap_ff
   * - 170.6
     - 0.116
     - 0.104
     - 270.1

The row settling (at most 200 ps) reads 170.6 ps there. The same run also simulates the bench at 5 GS/s for
the row settling_5gs, which it misses with 519.4 ps against at most 160 ps. That row is not a property of
the core layout and was not looked into here. ``outp_cap_ff`` is the settle bench's own figure, taken in the
top-level operating point with the code held, so it is not the same quantity as the whole output node above.

Not run
-------

``make check`` was not run, nor a whole ``signoff run signoff/odec.toml``. Of the main configuration only the
settle bench was simulated, at typical, and the settle bench on the schematic core and at slow were not run
again for this layout. Mismatch was not simulated, and the layout has no process gradient, so the
common-centroid placement is judged by the centroid check only. Wire resistance was not extracted.
