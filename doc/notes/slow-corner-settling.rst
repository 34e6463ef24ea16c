Settling at the slow corner
===========================

At ss, 1.08 V and -20 C a full-scale step has to come within 0.5 LSB of its final value 200 ps after the
flip-flop clock edge. With the circuit of the switch driver and an ideal rail-to-rail flip-flop clock (30 ps
edges at every flip-flop pin, the rest of the converter as drawn in schematic) the step was 0.78 and 0.73 LSB
off at that point and settled in 217 ps.

Cause
-----

Two things were slow. At the switch crossing the switch source of an MSB cell dips by 55 mV, and the main
cascode, which kept only 0.105 V between its drain (the switch source, 0.28 V) and its source (the summing
node, 0.175 V), was in triode. The dip therefore reached the summing node, so the switch source and the
summing node recovered together, about 0.4 pF through the on switch, over some 100 ps. The slave latch was
the second: its tail sat at 0.05 to 0.18 V, in triode, and carried 0.87 mA against 1.18 mA, so its outputs and
the driver's took about 100 ps to swing.

Fix
---

The cascode gate line VBC is set lower, so the summing node sits at 0.153 / 0.189 / 0.214 V at slow / typical /
fast (0.175 / 0.22 / 0.25 V before, DC operating points of the core bench), and the cascode keeps 0.126 V at
slow against 0.105 V. A lower node would settle faster still (see the table), but the trim steps, which lose
part of every switched current to the units' drain conductance, then miss their 10% at slow and typical. A lower summing node alone moved
full scale with the corner, because the reference leg's cascode drain sat near 0.6 V while the cells'
cascodes sat on the switch source. A replica switch (2.2 um, its gate at VDD) now sits above the reference
cascode in odec_bias, so the reference cascode sees the drain that an MSB cell's cascode sees. The slave
tail runs at 175 uA a unit. Full scale of the core bench is 10.12 / 10.04 / 10.09 mA at slow / typical / fast
(DC, the same on the schematic and on the extracted core).

Attempts
--------

All runs are scratch transients of the settle bench with the flip-flop clock pins driven by ideal pulses at
the slow corner (schematic, no extraction), unless another run is named. Errors are at 200 ps after the
clock edge, rising and falling step.

.. list-table::
   :header-rows: 1

   * - Change
     - Error (LSB)
     - Note
   * - none (switch driver circuit)
     - 0.78 / 0.73
     - 217 ps
   * - driver input pair twice as wide
     - 1.20 / 1.13
     - larger swing moves more charge
   * - that and slave input and clock pairs wider
     - 1.48 / 1.37
     -
   * - VBC resistor 17 to 12 um (summing node 0.145 V)
     - 0.52 / 0.47
     - full scale 1.1% lower at slow than at typical without the replica switch
   * - VBC resistor 8 um (0.116 V)
     - 0.33 / 0.30
     - full scale 2.7% apart between slow and fast in DC
   * - switches 42 um for an MSB cell (5.25 um a unit)
     - 1.08 / 1.00
     - more switch charge, more output capacitance
   * - switches 36 um and VBC resistor 12 um
     - 0.63 / 0.57
     -
   * - replica switch, VBC resistor 10 um
     - 0.42 / 0.38
     - full scale 10.02 / 10.02 / 10.13 mA in DC at slow / typical / fast
   * - that and slave tail 175 uA a unit
     - 0.24 / 0.21
     - 2.8 mW more at typical
   * - that with the slave load shortened to keep its swing
     - 0.31 / 0.27
     -
   * - slave 175 uA, master 127 uA a unit
     - 0.33 / 0.27
     -
   * - slave 175 uA, master 140 uA a unit
     - 0.28 / 0.24
     -
   * - slave 175 uA, driver 140 uA a unit with its load lengthened
     - 0.38 / 0.34
     -
   * - replica switch, VBC resistor 13 um, slave 175 uA (the circuit)
     - 0.35 / 0.31
     - trim steps within 10% at every corner; at 10 um the trim steps were 12 and 18% off at typical and slow
   * - that, slave 158 uA and master 143 uA (power as before)
     - 0.48 / 0.42
     -
   * - that with the clock switches of master and slave at half width
     - 0.77 / 0.68
     - 4 mW less in the clock tree
   * - at two thirds width
     - 0.56 / 0.48
     -
   * - master clock switches alone at half width
     - 0.52 / 0.43
     -
   * - master at 95 uA a unit with its load lengthened
     - 0.79 / 0.70
     -
   * - every retimer tail twice as wide on a VBT line at half the density, slave at 140 uA
     - 0.58 / 0.54
     - tail headroom alone does not do it

With the real clock tree, which switches the flip-flop pins rail to rail at slow with 71 ps edges, and the
drawn core extracted, the same circuit reads 0.88 / 0.80 LSB and 217 ps, with 0.25 LSB of move in the period
before the step (``signoff sim signoff/odec.toml settle --corner slow``). That move is the decoder spread of
219 ps at slow, which latches mixed words, so settling at slow waits on the decoder.

The circuit takes 90.7 mW at typical in the power bench (retimers 42.9, clock 22.2, decoder 9.7, output 12.0,
comparator and reference cell 1.8, core trim sources 1.2, bias 0.8), against 80 mW. Every lever that gives
back power at typical (master, slave or driver current, clock switch width) costs 0.1 to 0.4 LSB at slow in the
table above, because the tails are biased at a fixed current at every corner.
