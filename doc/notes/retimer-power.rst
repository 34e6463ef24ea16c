Retimer and clock power
=======================

The master and slave latches of odec_retimer are scaled down together with their clock steering, and the
leaf drivers of odec_clock follow the lighter clock pins. Every device of both latches is 0.6 of its former
width and both load resistors are 0.6 of their former width, so the swings and the RC of every latch node
stay where they were while the master runs at 95 uA and the slave at 105 uA a unit of size (159 and 175 uA
before). The switch driver keeps its 175 uA tail and its load, because its load is the switch gate, which does
not scale. Only its input pair is narrowed to 0.6 of its width, so the slave sees the same share of
driver gate in its load as before.

The leaf drivers keep 0.085 um of NMOS per fF of pin and a PMOS of 2.2 times the NMOS. The pins are now
about 53 fF (CK) and 62 fF (CKB) for an MSB flip-flop. The trunk (xtrt, xtrc) is unchanged, so that the
load on the replica end and the clock latency stay close to what they were.

Load resistors narrower than 0.5 um, the kit's minimum width of rppd, are drawn at 0.5 um and lengthened
in proportion. Only the one-unit cell (size 1.4) has them.

Why it works
------------

The earlier attempts lowered one current at a time and kept the device widths (see
doc/notes/slow-corner-settling.rst). A lower current through the same clock switches starves the tails at
the slow corner, and a master or slave at lower current with a longer load resistor drives the fixed gate
load of the next stage with a larger RC. Scaled together, every node keeps its RC except for the wire
estimates, and the current density in every device, and so the tail headroom at slow, is unchanged.

The narrower driver input pair was the larger gain at slow. It lowers the slave's load, and the driver
tail, which now needs more gate-source voltage on its input pair, sits nearer triode at slow (0.10 to
0.12 V against 0.16 to 0.20 V). The driver then swings the switch gates by 0.32 to 0.34 V at slow against
0.37 to 0.40 V, and the switch source moves less charge at each change.

Attempts
--------

Ideal-clock runs are a scratch copy of the settle bench at the slow corner made from the ``run.sp`` and
``cells.spice`` that ``signoff sim signoff/odec.toml settle --corner slow`` leaves in its run folder
(extracted core), with the twenty flip-flop clock pins driven by rail-to-rail pulses with 30 ps edges in
place of odec_clock's outputs, post-processed by ``meas/settle.py``. The real tree crosses half supply at
about 189 ps into the period at slow; the pulses start at 174 ps (crossing at 189 ps) or at 180 ps (crossing at
195 ps). Errors are 200 ps after the flip-flop clock edge, rising and falling step. The "scale" columns are
widths and tail currents against the former circuit; the load conductance follows the widths unless noted.

.. list-table::
   :header-rows: 1

   * - Change
     - Pulse start
     - Error (LSB)
     - Settling (ps)
     - Ripple (mV)
   * - former circuit
     - 174 ps
     - 0.58 / 0.51
     - 205
     - 13.8
   * - former circuit
     - 180 ps
     - 0.54 / 0.49
     - 203
     - 13.6
   * - master and slave at 0.6, driver input pair kept
     - 174 ps
     - 0.90 / 0.85
     - 225
     - 10.3
   * - master, slave and driver input pair at 0.6 (the circuit)
     - 180 ps
     - 0.19 / 0.21
     - 165
     - 9.9
   * - the circuit
     - 174 ps
     - 0.15 / 0.18
     - 169
     - 9.7
   * - master tail 0.83, slave 0.82, driver 0.85, widths and loads kept (lower swings)
     - 180 ps
     - 0.30 / 0.29
     - 151
     - 14.7

The first scaled attempt shows the cost of the fixed load. The slave's outputs crossed 55 ps after the
clock edge against 47 ps, and the switch gates 72 ps against 63 ps, which at slow costs about 0.04 LSB a
picosecond. With the driver input pair scaled as well the slave crosses at 50 ps and the gates at 67 ps, and
the smaller gate swing more than makes up for the 3 ps.

The 0.4 unit of padding and the driver current were not changed. A retimer without the switch driver was
not tried.

Results
-------

Figures are ``signoff sim signoff/odec.toml BENCH --corner CORNER --at fclk=4e9`` with the extracted core
and the other blocks in schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before
     - After
   * - settle (settle_ps, step errors, ripple)
     - slow
     - 218 ps, 0.89 / 0.82 LSB, 13.8 mV
     - 177 ps, 0.09 / 0.13 LSB, 11.3 mV
   * - settle
     - typical
     - 171 ps, 0.08 / 0.08 LSB, 10.3 mV
     - not run
   * - decoder (pin swing, edges, skew, flip-flop bits wrong, clock power)
     - slow
     - -0.003 to 1.123 V, 71 / 63 ps, 2.6 ps, 2, 15.3 mW
     - -0.030 to 1.146 V, 59 / 56 ps, 2.2 ps, 0, 12.4 mW
   * - convert (wrong codes, worst error, full scale)
     - typical
     - 0, 0.13 LSB, 9.96 mA
     - 0, 0.19 LSB, 9.98 mA
   * - convert
     - fast
     - 0, 0.12 LSB, 10.08 mA
     - 0, 0.18 LSB, 10.09 mA
   * - power (total, retimers, clock)
     - typical
     - 90.7, 42.9, 22.2 mW
     - 73.0, 29.7, 17.5 mW

The "before" figures of settle are runs of this circuit's parent commit with the same command, those of
convert are from the README (CI of commit 4ce32a9), and those of the decoder bench are from
doc/notes/clock-slow-corner.rst. The worst convert error grew by about 0.06 LSB at typical and fast, and its
cause has not been looked into. At slow the decoder spread still reads
194 ps against 60 ps, and the clock latency is 429 ps against 434 ps before.

Open
----

* Settle at typical and fast has not been run on this circuit. Glitch and sfdr ran at every corner in the
  CI run of commit 7eea273 (0.171 to 0.219 pV.s, 43.3 to 45.3 dBc), with the thermometer multiplexers in
  the decoder, and the decoder bench at typical and fast swung the clock pins from -0.045 to 1.267 V and
  from -0.038 to 1.375 V (signoff sim, same circuit).
* No bench measures the flip-flop's setup plus hold time, so the 40 ps budget is not checked.
* The driver's gate swing at typical and fast and the off-switch leakage with the narrower input pair
  have not been read from an operating point.
