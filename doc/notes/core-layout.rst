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
the right. Each group holds the main and cal cascodes, the trim sources, and the trim and sign switches. The
three trim sources of a group are split into mirrored halves in the order 2, 1, 0, 0, 1, 2, so they share
one centroid. The summing-node rail of a group is kept 1.2 um from its VDD rail. The reference and binary
cascodes sit above the centre of the array, with their gates on one VBC line.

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
capacitance-only extraction does not see.

Ports are labelled on metal in the top cell: the switch gates on their Metal2 rails under the row, the trim
and cascode gates on Metal1 in each group, VBC on the binary cascodes' gate line, SENSEREF on the reference
cascode's drain strap, VBN and VSS on the left trunks, SENSE and VDD on Metal4, and OUTP and OUTN on
TopMetal1.

Sizes
-----

The unit array is fixed. Every other device is sized by one named parameter at the top of the script, each a
tuple of total width, length and finger count in um. The groups, rails, cascode straps and the switch row
follow these sizes, so a new size is one edit there and the same edit of ``circuits/odec_core.spice``.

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
     - 10 um at 0.13 um, 4 fingers
   * - ``TRIM_SWITCH``
     - xs2n/xs2v, xs1n/xs1v, xs0n/xs0v
     - 5 um (2 fingers), 2.5 um and 1.25 um at 0.13 um
   * - ``TRIM_SOURCE``
     - xt2, xt1, xt0, each drawn as two halves
     - 5, 2.5 and 1.25 um at 0.3 um
   * - ``CM_DECAP``
     - xdcm of each MSB cell
     - 25.8 by 25.8 um

A switch pair must have an even finger count, because its OUTP switch is drawn in two halves. A device
taller than the trim sources makes its group taller, and fingers longer than about 3 um make the switch
row taller than it needs to be, so wide switches are better given more fingers. The script stops when the
CM risers of a row do not both reach its capacitors, or when the reference line above the array meets a
connector of group 5.

Centroid check
--------------

``layout/centroid.py`` (``make centroid``) reads the GDS and finds every device by the schematic name that
the script stores in GDS property 1 of its instance. It fails when a cell has other than its number of
units (8 for each MSB cell and R, 4, 2 and 1 for L2, L1 and L0), when there are not seven trim groups and
ten switch pairs, when the units of any cell are not centred on the array, when the two halves of a trim
source are not centred on their group's trim centre, or when the halves of a switch pair are not centred on
the pair's axis. The tolerance is one 5 nm grid step. A file that cannot be read fails with exit code 2.
Its tests are in ``tests/test_centroid.py``. LVS cannot see two units of different cells exchanged together
with their wiring, because parallel units are merged, so only this check catches it. The fault
``units_exchanged`` plants such an exchange between cells 1 and 2, and the fault ``unit_rewired`` moves one
unit of cell 1 onto the summing node of cell 2, which LVS catches.

Results
-------

All figures below come from the extracted layout (capacitance only) of the commit that adds this text. The
DRC, LVS and capacitance figures are from ``signoff run signoff/odec_core.toml``, and core_fullscale is the
same run's core bench at each corner.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Area
     - 163.08 by 99.55 um, 16,235 um2 (``odec_core.area_um2``)
   * - DRC
     - no violation of the kit's KLayout deck (one thread, density and antennas not checked)
   * - LVS
     - match
   * - Centroid check
     - every matched group centred
   * - core_fullscale
     - 10.230 mA at typical, 10.063 mA at slow, 10.262 mA at fast (limit 9.8 to 10.2 mA)
   * - Faults
     - both caught
   * - Wiring capacitance, OUTP and OUTN
     - 36.8 and 43.0 fF
   * - Wiring capacitance, MSB summing nodes
     - 36.9 to 39.0 fF
   * - Wiring capacitance, reference and binary summing nodes
     - 31.0 fF (R), 20.8, 15.5 and 7.4 fF (L2, L1, L0)
   * - Wiring capacitance, switch nodes
     - 10.1 to 27.7 fF for MSB cells, 6.3 to 7.6 fF for binary cells
   * - Whole output node, OUTP (switches on) and OUTN (off), with odec_term
     - 242.1 and 184.9 fF (schematic core: 194.9 and 126.8 fF)

The wiring capacitances are the sums of the capacitors that the extraction writes on each net of
``build/signoff/odec_core/netlists/odec_core.spice``, to ground and to every other net, and leave out the
device junctions. The switch nodes of cells 3, 4 and 7 are the highest, because their tracks in the channel
below the switch row run beside each other and beside SENSE.

The whole output node was measured in a scratch AC deck (not committed) at 1 GHz in the operating point of
the core bench at typical, with odec_term and 50 ohm on each side and no bench capacitance, as the imaginary
part of the node's admittance. The budget of 250 fF for drains, termination and wiring on chip is met on
OUTP, whose switches are on, by 8 fF. Without odec_term, with 25 ohm on each side, the figures are 237.5 and
180.3 fF.

core_fullscale is above its limit at typical and fast, and it is the same on the schematic core, so the
layout does not cause it (``doc/notes/core-fullscale-high.rst``). The row stays in ``signoff/pending``.

Design attempts
---------------

The layout was brought to the current sizes and then changed step by step. Each step was built, passed
DRC and LVS, and was extracted with ``signoff run signoff/odec_core.toml --only drc,lvs,pex``. The whole
output node comes from the scratch AC deck above.

.. list-table::
   :header-rows: 1

   * - Step
     - OUTP and OUTN wiring (fF)
     - MSB summing nodes (fF)
     - Whole OUTP and OUTN (fF)
   * - Current sizes and CM capacitors, layout as before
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

Three DRC failures were met on the way. The narrower binary cascodes put the Metal3 risers of L1 and L0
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

The settle bench was run on the extracted core with ``signoff sim signoff/odec.toml settle --corner CORNER -j 1``
and on this branch's schematic core, which has no wire estimates, with ``--schematic`` added.

.. list-table:: settle at 4 GS/s
   :header-rows: 1

   * - Core
     - Corner
     - settle_ps
     - step_error_rise_lsb
     - step_error_fall_lsb
     - outp_cap_ff
   * - Extracted layout
     - typical
     - 181.3
     - 0.318
     - 0.330
     - 273.0
   * - Schematic, no wire estimates
     - typical
     - 164.2
     - 0.189
     - 0.192
     - 211.5
   * - Extracted layout
     - slow
     - not measured
     - not measured
     - not measured
     - not measured

At slow the post step stops because the flip-flop clock has fewer than four rising edges, the failure of
``doc/notes/clock-slow-corner.rst``, which does not depend on the core. The settling row is judged at slow
only, so it stays unmeasured. At typical the extracted core settles 17 ps later than the bare schematic and
5 ps later than the 176 ps that the schematic with its wire estimates gave before the layout, and its
full-scale step ends its period 0.32 and 0.33 LSB from its final value against 0.27 and 0.29 LSB then.
``outp_cap_ff`` is the settle bench's own figure, taken in the top-level operating point with the code held,
so it is not the same quantity as the whole output node of the table above.

Not run
-------

``make check`` was not run, nor a whole ``signoff run signoff/odec.toml``. Of the main configuration only the
settle bench was simulated, at typical and slow. Mismatch was not simulated, and the layout has no process
gradient, so the common-centroid placement is judged by the centroid check only. Wire resistance was not
extracted.
