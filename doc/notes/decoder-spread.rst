Decoder spread at the slow corner
=================================

The decoder is static CMOS with every output through an input splitter and three AOI22 levels. Each splitter
gives the complement rail through one inverter at a fanout of 9 and the true rail through two at a fanout of 3.
XOR levels are AOI22 pairs, single-input levels are AOI22 gates with the spare inputs tied so that every edge
passes two series devices, and the and/or terms of the thermometer are a NOR on one rail and a NAND on the
other. The specification's budget is 60 ps of spread for every pair of successive words at every corner.

Failure
-------

Decoder bench, ``signoff sim signoff/odec.toml decoder --corner CORNER``, schematic, 4 GHz, tlaunch 173 ps, on
the tree merged with the drawn core. The spread is the latest minus the earliest crossing over every output and
word, the pair spread the worst of the same within one word.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Spread, pair spread (ps)
     - 77.3, 53.8
     - 218.9, 150.2
     - 52, 39 (doc/notes/clock-slow-corner.rst)
   * - Decoder latency (ps)
     - 227 to 305
     - 268 to 487
     - 171 to 223
   * - Skew between the rails of one output (ps)
     - 43.4
     - 75.6
     -
   * - Sampling edge against the window centre (ps)
     - +0.1
     - +7.9
     -
   * - Flip-flop bits read wrong
     - 0
     - 2
     -
   * - Decoder and clock power (mW)
     - 10.0 and 21.9
     - 7.3 and 15.3
     -

The fast column was run again on the merged tree (``build/dec_base_fast``) and is given in the last section.

Causes
------

The causes were found in a scratch transient of the decoder alone, with the stimulus of the decoder bench and
ten ``odec_retimer`` instances as its load, their clocks held so that every master tracks (schematic). It
reads 75.9 and 224.7 ps of spread at typical and slow, against 77.3 and 218.9 ps in the bench.

* The true rail of each splitter arrives after the complement rail, by 10 to 18 ps at typical and by 22 to
  40 ps at slow (crossings of d5, d3 and d2 at half the supply). One inverter at a fanout of 9 and two at a
  fanout of 3 do not track over the corners.
* When two Gray bits that meet in one XOR change together, that XOR must hand over from one of its two
  series stacks to the other, and with the rails apart both stacks are off for a while. The pulse runs on
  through the parity tree. At slow, L1 crosses at 344 ps for the word pair 5 to 51 (the x32 pulse reaches
  L1 before the real change) and at 472 ps for 0 to 11, and M6 crosses three times for 17 to 54.
* The and/or terms are a NOR on one rail and a NAND on the other, so the rise and fall of one output take
  different gates. M6 rises up to 170 ps after it falls at slow.
* The AOI22 stages are slow. In a chain of tied-input stages at a fanout of 1.5 each stage takes 95 and
  89 ps (rise, fall) at typical and 150 and 135 ps at slow, so any data-dependent share of a stage's delay
  is large in picoseconds, and slow edges widen the pulses above.

Attempts
--------

Every figure is from the scratch transient above (schematic). Power is the decoder supply over the settled
periods of the same record.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Result
   * - Thermometer as AOI22 multiplexers, so that both rails of every output take the same gate with
       complemented data. A = g4 + g3 and C = g4 and not g3 are multiplexers on g3 at level 2, B is g4, and
       M1, M2, M3 = A, B, C ? 1 : g5 and M7, M6, M5 = A, B, C ? 0 : g5 at level 3, M4 = g5. Binary
       outputs unchanged. Every gate sized to its load at a fanout of 1.5.
     - Spread 63.0 ps (pair 49.1) at typical, 141.7 ps (pair 94.2) at slow, at 13.45 mW against 9.80 mW
       at typical. The thermometer outputs lie within 75 ps of each other at slow; L1 and L0 span 331 to
       473 ps, from the XOR pulses. Dropped for its power.
   * - The same at a fanout of 1.8 and of 2.2
     - 193.3 ps at slow (7.9 mW at slow against 7.1 mW) and 247.5 ps at slow with 62 wrong output changes.
       The slower edges widen the XOR pulses.
   * - The same with the AOI22 PMOS at 2.2 times the NMOS in place of 1.7
     - 143.4 ps at slow, 11.4 mW at slow, and the rail skew grew from 90 to 151 ps. In the chain deck the
       rise stays 9 to 17% slower than the fall for every ratio from 1.3 to 2.2.
   * - Cross-coupled inverter pair between the splitter rails, a fifth and 0.08 of the true-rail inverter
     - 202.6 and 169.2 ps at slow. With wp/wn at 2.2 as well, 59.3 ps at typical but 191.0 ps at slow and
       16.7 mW at typical.
   * - Complement inverter at a fanout of 14 in place of 9, to meet the true rail at slow
     - 80.8 ps at typical against 63.0 ps. The skew depends on the corner, so a size that suits slow
       harms typical.

None of these reached 60 ps at slow within the decoder's power, and none was taken into
``circuits/odec_decoder.spice``. The circuit is unchanged.

Open
----

* A splitter whose two rails cross together at every corner is needed before the XOR levels can take
  several Gray changes at once. Rails of equal stage count (for example through a matched pass stage) were
  not tried.
* The thermometer multiplexers cut the spread of M1 to M7 at slow to about 75 ps and are worth keeping once
  the power is found elsewhere, for example at a higher fanout behind a splitter that keeps the rails
  together.
* If the rebalanced decoder cannot reach 60 ps at slow, a second timing point inside the decoder (latches
  after level 1 clocked from a tap of the replica chain) would leave each half its own window. It was not
  built.

Fast corner and convert at slow on the merged tree
--------------------------------------------------

``signoff sim signoff/odec.toml decoder --corner fast`` on the merged tree (schematic) reads 52.2 ps of
spread, 39.2 ps within one word pair, latency 171 to 223 ps, clock latency 244 ps, the sampling edge 2.8 ps
before the window centre, no flip-flop bit wrong, and 13.1 and 28.0 mW for the decoder and the clock.

``signoff sim signoff/odec.toml convert --corner slow`` on the merged tree, which runs the extracted core
(capacitance only) with the other blocks from their schematics, reads 64 wrong codes, a worst error of
1287 LSB and a full scale of -0.28 mA. The output does move from code to code, so the full-scale figure
comes from the endpoint codes as read, not from a dead output. Before the merge the same bench on the
schematic core read 64 wrong codes, 8.1 LSB and 9.76 mA. The difference was not traced. The 5 GS/s run of
the same command still finds fewer than four rising edges at the flip-flops.
