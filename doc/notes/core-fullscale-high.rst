Core full scale above its limit
===============================

The core bench (``benches/core.sp``) steers every cell to OUTP, with the sign units in and the trim sources
to VDD, and reads the current into OUTP from odec_bias at IREF = 100 uA. The row core_fullscale allows 9.8 to
10.2 mA.

.. list-table:: ``signoff sim signoff/odec_core.toml core --corner CORNER``
   :header-rows: 1

   * - Core
     - typical
     - slow
     - fast
   * - Extracted layout
     - 10.230 mA
     - 10.063 mA
     - 10.262 mA
   * - Schematic (``--schematic``)
     - 10.230 mA
     - not run
     - not run
   * - Extracted layout of the earlier sizes, earlier odec_bias
     - 10.033 mA
     - 9.964 mA
     - 10.044 mA

The layout does not cause the rise, since the schematic core gives the same current at typical. It came
with the bias and core sizes now in ``circuits/odec_bias.spice`` and ``circuits/odec_core.spice``: the
reference device xref went from 6.8 to 6.7 um, which alone gives about 1.5% more unit current, and the
reference and cell cascodes were halved. The convert bench reads a full scale of 9.99 mA at typical from
the differential output levels, which is 2.4% below the current that the core bench reads, and the cause of
that difference was not found.

Not fixed. The unit current is set in odec_bias, which the row names, so the fix is a new reference width
there, checked against the convert bench's full scale. Scratch copies of the core bench's runs (extracted
core, not committed) give these currents for other widths of xref.

.. list-table::
   :header-rows: 1

   * - xref width
     - typical
     - slow
     - fast
   * - 6.7 um (now)
     - 10.230 mA
     - 10.063 mA
     - 10.262 mA
   * - 6.8 um
     - 10.074 mA
     - not run
     - not run
   * - 6.85 um
     - 9.998 mA
     - 9.842 mA
     - 10.040 mA
   * - 6.9 um
     - 9.923 mA
     - not run
     - not run

Fixed in odec_bias, with the trim network of ``circuits/odec_core.spice`` changed at the same time. On the
extracted layout of that core, ``signoff run signoff/odec_core.toml`` gives 10.036 mA at typical, 10.124 mA
at slow and 10.092 mA at fast, inside the limits, and the row is out of ``signoff/pending``.
