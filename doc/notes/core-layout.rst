Layout of odec_core
===================

The core is drawn by ``layout/odec_core.py``, a klayout.db script that places the kit's nmos and ptap1
PCells one at a time and draws all wiring as plain shapes. ``make layout`` writes
``build/layout/odec_core.gds``, and ``doc/layout_image.py`` renders ``doc/odec_core.png`` from it.

.. figure:: ../odec_core.png
   :width: 100%

   The drawn layout of commit 17d0f93, rendered by ``doc/layout_image.py`` from ``build/layout/odec_core.gds``
   with the active, poly and Metal1 to Metal4 layers shown. The switch row is at the top.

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

Over each row run eight Metal2 tracks. The outer two carry VSS from the source strips, and the other six
carry the drains of the row's cells to the side of the array where those cells' cascodes are. The long
summing-node tracks are separated by the short sign and centre tracks. The drains of the centre column go
straight up on Metal3 to the binary cascodes. VSS is a mesh of the row tracks, Metal3 straps over the columns
and Metal4 straps over the rows, fed from both sides, so that the unit sources share one low-resistance
ground. VBN runs on Metal2 under each row.

Beside the array, a channel on each side holds a substrate tie under the VSS trunk, the VBN trunk, and one
Metal3 trunk for each summing node and sign node of that side's cells. The groups of MSB cells 1 to 4 stand
on the left and those of cells 5 to 7, mirrored, on the right. Each group holds the main and cal cascodes,
the trim sources, and the trim and sign switches. The three trim sources of a group are split into mirrored
halves in the order 2, 1, 0, 0, 1, 2, so they share one centroid. The reference and binary cascodes sit above
the centre of the array, with their gates on one VBC line.

The ten switch pairs form one row above everything, in the order 1 to 4, L2, L1, L0, 5 to 7. Each OUTP
switch is split into two halves on either side of its OUTN switch, so both halves of a pair are centred on
the pair's axis. A channel of Metal4 tracks below the row takes each switch node from its cascode to its
pair, and SENSE and VDD from one side to the other. OUTP and OUTN run above the row as 4 um Metal4 buses,
2.5 um apart.

Ports are labelled on metal in the top cell: the switch gates on their Metal2 rails under the row, the trim
and cascode gates on Metal1 stubs in each group, VBC on the binary cascodes' gate line, SENSEREF on the
reference cascode's drain strap, VBN and VSS on the left trunks, and SENSE, VDD, OUTP and OUTN on Metal4.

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
     - 42, 21, 10.5 and 5.25 um at 0.13 um
   * - ``MAIN_CASCODE``, ``CAL_CASCODE``
     - xcm and xcc of each MSB cell
     - 128 um at 0.25 um, 16 fingers
   * - ``REF_CASCODE``, ``BINARY_CASCODE``
     - xrc, and xl2c, xl1c, xl0c
     - 128, 64, 32 and 16 um at 0.25 um
   * - ``SIGN_SWITCH``
     - xs3n and xs3v
     - 2 um at 0.13 um
   * - ``TRIM_SWITCH``
     - xs2n/xs2v, xs1n/xs1v, xs0n/xs0v
     - 1 um at 0.13 um each
   * - ``TRIM_SOURCE``
     - xt2, xt1, xt0, each drawn as two halves
     - 5, 2.5 and 1.25 um at 0.3 um

A switch pair must have an even finger count, because its OUTP switch is drawn in two halves. A device
taller than the trim sources makes its group taller, and fingers longer than about 3 um make the switch
row taller than it needs to be, so wide switches are better given more fingers. A size set with a sign pair
of 10 um, trim pairs of 5 and 2.5 um, a cal cascode of 64 um and MSB switches of 48 um was built in a scratch
copy with the schematic changed to match, and it passed DRC, LVS and the centroid check.

``CM_DECAP`` gives the MIM size of a decoupling capacitor on each CM line, drawn over its group and
reaching over the channel, with the top plate on CM and the bottom plate on VSS. It is ``None`` now, because
the schematic has no such capacitor. With ``(41.0, 16.2)``, about 1.0 pF, and a matching ``cap_cmim`` from CM
to VSS in ``odec_msb_cell``, a scratch copy passed DRC and LVS. The capacitors of the two sides must stay
apart at the array's centre line, which bounds the width to about 41 um at this group size.

Centroid check
--------------

``layout/centroid.py`` (``make centroid``) reads the GDS and finds every device by the schematic name that
the script stores in GDS property 1 of its instance. It fails when the units of any cell are not centred on
the array, when the two halves of a trim source are not centred on their group's trim centre, or when the
halves of a switch pair are not centred on the pair's axis. The tolerance is one 5 nm grid step. Its tests
are in ``tests/test_centroid.py``. LVS cannot see two units of different cells exchanged together with their
wiring, because parallel units are merged, so only this check catches it. The fault ``units_exchanged``
plants such an exchange, and the fault ``unit_rewired`` moves one unit of cell 1 onto the summing node of
cell 2, which LVS catches.

Results
-------

All figures below come from the extracted layout of commit 17d0f93. The sign-off run is ``signoff run
signoff/odec_core.toml`` on that commit, which ended ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Area
     - 163.08 by 98.25 um, 16,023 um2 (``odec_core.area_um2``)
   * - DRC
     - no violation of the kit's KLayout deck (one thread, density and antennas not checked)
   * - LVS
     - match
   * - core_fullscale
     - 10.033 mA at typical, 9.964 mA at slow, 10.044 mA at fast
   * - Faults
     - both caught
   * - Wiring capacitance, OUTP and OUTN
     - 81.6 and 86.3 fF
   * - Wiring capacitance, MSB summing nodes
     - 61.7 to 69.9 fF
   * - Wiring capacitance, reference and binary summing nodes
     - 51.9 fF (R), 29.0, 21.9 and 11.1 fF (L2, L1, L0)
   * - Wiring capacitance, switch nodes
     - 32 to 46 fF for MSB cells, 8.8 to 16.4 fF for binary cells

The wiring capacitances are the sums of the capacitors that ``signoff extract`` writes on each net, to
ground and to every other net, and leave out the device junctions. The core_fullscale row is met on the
extracted core at all three corners but stays open in ``signoff/pending``, because its bench also runs
odec_bias and odec_term, which have no layout yet.

The whole output node was measured in a scratch AC deck (not committed) at 1 GHz in the operating point of
the core bench, with 25 ohm to VDD on each side in place of the termination and bench load. The extracted
core puts 357 fF on OUTP, whose switches are on, and 292 fF on OUTN, whose switches are off. The schematic
core without its wire estimates gives 286 and 183 fF in the same deck.

Both budgets of the architecture are exceeded. The summing-node wiring alone is above the 40 fF budget.
For cell 1 about 24 fF of it is to VSS, about 13 fF to the summing node of cell 2, whose tracks and trunk
run beside its own, and about 11 fF each to the switch node and to SENSE. Those two nets meet the summing
node only in the cascodes, where the source and drain strips of Metal1 run side by side over every finger. The output node of the core alone is above the 250 fF that the budget allows for
drains, termination and wiring together. Its wiring is 82 to 86 fF against the 60 fF estimate that the
schematic carried, and the rest is the switch drains.

Not run
-------

``make check`` was not run to its end, since it runs every configuration and the sign-off run of
``signoff/odec.toml`` takes over an hour. Its tests and the sign-off run of ``signoff/odec_core.toml`` were run
on their own. Mismatch was not simulated, and the layout has no process gradient, so the common-centroid
placement is judged by the centroid check only. The top-level benches still run the schematic core, which
has no wiring capacitance since its wire estimates were dropped with this layout.
