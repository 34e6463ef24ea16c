Bias start-up with the converter on its lines
=============================================

odec_bias closes a loop through VBN, the cascode-gate branch, VBC and the reference leg's cascode, which
needs VBC before IREF can flow. The bias_startup row asks that VBN and VBC come within 1% of their final
values within 1 us after VDD and IREF ramp from 0 V in 100 ns. Every line of the bias carries a large load
in the converter:

* VBN: the gates of about 80 unit sources and the trim sources of the core.
* VBC: the gates of the cell and reference cascodes, the cascode pull-ups of odec_caldrv and, behind the
  seven CM pull-ups, the 1 pF decoupling capacitor of every MSB cell's main cascode gate.
* VBT: the master, slave and switch-driver tails of the ten retimers, the two clock receiver tails and the
  tail of the comparator's preamplifier.

Bench
-----

``benches/startup.sp`` simulates the whole converter (``odec_top_split``, the extracted core and the other
blocks from their schematics) with the bias on its own supply, so that the bias current is still read on its
own. VDD, IREF and both clock pins ramp from 0 V in 100 ns, and every node starts at 0 V (``uic``). The
clock is stopped with CLKP high, because a transient with a running clock costs thousands of timepoints more
and the tails on VBT draw the same current either way. The data inputs, TRIM, CALSEL, SWAP and CALCLK sit
at 0 V.

The loop gain is taken in the same netlist. A source is tied to VBC inside the converter through a resistor
of 1e12 ohm, which is lowered to 1 mohm for one ac run. That forces VBC at its operating point and gives VBC
to VBN through the reference leg. A second source does the same on VBN and gives VBN to VBC through the
cascode-gate branch, with every gate and pull-up of the converter on VBC. ``loop_gain`` is minus their
product at 1 Hz. ``meas/startup.py`` also prints ``vbt_startup_ns``, which is not part of the row.

Results
-------

The first three rows are from the bench of commit d5e80bd (odec_bias alone, schematic), the others from the
bench above (extracted core, other blocks from their schematics), ``signoff sim signoff/odec.toml startup
--corner C``, with the comparator's isolation stage of doc/notes/comparator-kickback.rst, which was taken back
out of the circuit. With the comparator of commit d5e80bd, which the circuit keeps, the same bench gave the
same figures within 0.1 ns. Times are from the start of the ramp.

.. list-table:: Start-up of the bias lines
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - VBN within 1%, bias alone
     - 97.4 ns
     - 114.5 ns
     - 97.3 ns
   * - VBC within 1%, bias alone
     - 105.1 ns
     - 125.8 ns
     - 107.6 ns
   * - VBC peak, bias alone
     - 0.743 V
     - 0.842 V
     - 0.672 V
   * - VBN within 1%, whole converter
     - 138.7 ns
     - 160.6 ns
     - 128.0 ns
   * - VBC within 1%, whole converter (``startup_ns``)
     - 168.2 ns
     - 189.5 ns
     - 153.1 ns
   * - VBT within 1%, whole converter
     - 148.1 ns
     - 168.0 ns
     - 137.8 ns
   * - VBC peak, whole converter
     - 0.799 V
     - 0.835 V
     - 0.730 V
   * - VBN, VBC, VBT final
     - 0.501, 0.726, 0.502 V
     - 0.573, 0.775, 0.560 V
     - 0.430, 0.671, 0.444 V
   * - loop gain at 1 Hz, largest up to 10 GHz
     - 0.313, 0.313
     - 0.282, 0.282
     - 0.339, 0.339
   * - bias supply current without IREF
     - 665 uA
     - 616 uA
     - 723 uA
   * - wall time of the run, one core
     - 71 s
     - 75 s
     - 63 s

The loads add 46 to 64 ns, and the row keeps more than 800 ns of margin at every corner. The loop gain is
the same as with the bias alone to three digits, because every load is a gate or a pull-up that carries no
dc current. VBC is the last line to settle. From 120 ns on each CM line follows VBC within a few millivolts
through its 20 um pull-up, so the seven 1 pF capacitors more than double the roughly 5 pF that VBC carries
inside odec_bias. The overshoot of VBC at the end of the ramp (0.80 V against 0.726 V at typical) then
decays with the cascode-gate branch's impedance against that larger capacitance (a scratch copy of the
typical run that also saved CM1).

The clock-stopped bench takes 63 to 75 s of one core a corner, against about 2 s for odec_bias alone.
