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

None of these reached 60 ps at slow within the decoder's power at the time. The first was taken into
``circuits/odec_decoder.spice`` later, once the retimers gave power back (see Thermometer multiplexers).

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

Second timing point
-------------------

Two second timing points were built and simulated beside the circuit; neither was taken into
circuits/odec_decoder.spice, which is unchanged. In the first, a row of six flip-flops (``odec_decoder_ff``) takes the place of the input splitters, so that the decoder is
split into two halves of one period each. The first half is the data launch into the flip-flops, the second
the three AOI22 levels from the flip-flop outputs to the retimers. This adds one period of latency. Each
flip-flop is a differential master-slave pair of transmission gates with a weak cross-coupled keeper in each
latch, and each rail leaves the slave through three inverters of its own (a third of the next at each stage,
the last one the size of the former true-rail inverter), with cross-coupled pairs of a third and a sixth of
the last two stages. The clock of the flip-flops (``CKD``, ``CKBD``, new ports of ``odec_decoder`` and
``odec_clock``) comes from two comparators of their own, each followed by a low-trip inverter with a
cross-coupled pair and two inverters. The replica line has a sixth stage, so that the retimer edge falls half
a period later against the decoder outputs; the trunk, the leaf drivers and the retimer pins are unchanged.

For these runs the decoder bench (``meas/decoder.py``) timed the spread and the latency of the second half
from the rising ``CKD``/``CKBD`` crossing that took each word, and printed the arrival of the Gray bits at the
flip-flops (``in_*``), the flip-flop clock latency and window offset (``lat_clk_latency_ps``,
``lat_window_offset_ps``), the clock-to-output range of the flip-flops (``lat_clkq_*``) and their bits read
wrong (``lat_errors``).

Attempts
~~~~~~~~

Every figure is from ``signoff sim signoff/odec.toml decoder --corner CORNER`` (schematic of decoder, clock
and retimers, tlaunch 173 ps).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Result
   * - Flip-flop clock from the first replica stage (``q1t``/``q1c``) through two inverters, transmission
       gates of 0.6/1.0 um, keepers of 0.3/0.4 um, output stages of a ninth, a third and one of the former
       true-rail inverter
     - With the rail that follows the falling CLKP the flip-flops sampled as the data moved (``lat_errors``
       270). With the other rail the slave nodes took 100 ps to swing against their keepers, so the outputs
       moved with the falling clock edge.
   * - Slave gates of 1.5/2.4 um, keepers of 0.2/0.3 um, first output stage fixed at 0.8 um, cross-coupled
       pairs on the output stages; trunk fed from the opposite rail
     - Typical: spread 84.6 ps from the flip-flop edge, no decoder output wrong, but the clock-to-output time
       ran from 160 ps (bit 0) to 239 ps (bits 4 and 5) because the fixed first stage drove the large bits at
       a fanout of 4.5. Slow: the flip-flop clock swung 0.5 to 1.0 V; the tap loaded the replica line,
       which stalled. Decoder power 13.1 mW at typical.
   * - Output stages tapered by three from the last (a ninth, a third, one); tap moved to the receiver
       inverters ``ra``/``rb``; replica line cut to three stages
     - Typical: the flip-flop clock swung 0 to 0.73 V only, so the flip-flops passed data on both clock
       edges (decoder errors 420). Slow: the three-stage line stalled (``q2t`` swung 0.4 to 1.0 V).
   * - Two comparators of their own for the flip-flop clock, six-stage replica line, trunk from ``rept``
       again (the design as committed)
     - Typical: flip-flop window offset -11.0 ps, no flip-flop bit wrong, clock-to-output 176 to 215 ps,
       spread 64.2 ps (54.2 ps within one word pair), latency of the second half 355 to 419 ps, no decoder
       output wrong or glitching. The retimer edge falls 86.2 ps before the centre of the second window and
       33 retimer bits are read wrong. Decoder 13.1 mW, clock 26.1 mW. Slow: the flip-flop clock swings
       only 0.45 to 0.95 V, so the flip-flops never switch (decoder 0.22 mW), and the leaf rise time reads
       322 ps.

Open
~~~~

* The flip-flop clock does not reach the rails at the slow corner. One comparator, a low-trip inverter and
  two inverters at a fanout of about 6 are too few; it needs a short tapered line with cross-coupled pairs
  like the replica line, or a tap at the end of the replica line with tlaunch moved to suit.
* The retimer edge is 86 ps early at typical. Taking out part of the sixth stage's delay (about 45 ps of it
  came from the stage, the rest from the larger clock-to-output time) must be traded against the start-up
  of the line at slow, which stalled with three stages and with a tap on ``q1``.
* The clock-to-output time still differs by 39 ps between bits at typical. Bits 1 and 0 have their first
  output stage at the 0.15 um minimum and leave early.
* The spread of the second half is 64.2 ps at typical against 60 ps, with the rails of each Gray bit 15 ps
  apart at the flip-flop outputs. The slow and fast corners are not measured yet.
* Power: the decoder takes 13.1 mW at typical against 9.7 mW before, because both rails of every Gray bit
  now have the three-stage driver, and the clock 26.1 mW against 21.8 mW (two more comparators at 635 uA each,
  the sixth stage and the flip-flop clock drivers). No gate has been sized down yet.
* convert, settle, power and the decoder-slip fault were not run on this design, because the flip-flop clock
  fails at slow. The fault patch still applies to the new decoder (``git apply --check``), since level 1 is
  unchanged.

Timing point after level 2
--------------------------

A second attempt moves the decoder flip-flops behind level 2. Level 2 keeps one rail of each of its ten
signals (``b2``, ``r1``, ``r10``, ``y1``, ``s2`` to ``s6``, ``w7``), and each goes to a flip-flop
(``odec_decoder_ff``) that gives both rails to level 3, which is unchanged. The four level-1 gates that fed only
the dropped rails (``p1t``, ``x10t``, ``q5t``, ``a54t``) are removed, and the splitters, level 1 and level 2 are
sized to their new loads at the former fanouts (level 2 at 0.6/1.02 um). The flip-flop is a differential
master-slave pair of transmission gates with keepers of 0.15 um and one output inverter a rail, scaled to the
level-3 load of its signal (three times for ``s4``). It is clocked by ``CKD``/``CKBD``, two new leaf drivers
of 5/11 um on ``trt``/``trc`` in ``odec_clock``, so that the flip-flops and the retimers share one trunk edge.
The decoder has 632 devices against 484, the clock four more. tlaunch stays at 173 ps.

For this design the decoder bench read the arrival of the level-2 signals (``in_*``, from the launch) and their window
offset against the ``CKD``/``CKBD`` edge (``lat_window_offset_ps``), and timed the outputs from that edge.

Figures are from ``signoff sim signoff/odec.toml decoder --corner CORNER`` (schematic of decoder, clock and
retimers) and from a scratch transient of one flip-flop loaded by three level-3 gates with 45 fF each.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - Level-2 arrival after the launch (ps)
     - 172 to 310
     - 194 to 423
   * - Flip-flop window offset (ps)
     - +35.5
     - not read
   * - Flip-flop bits read wrong
     - 135
     - not read
   * - Decoder outputs wrong, spread from the flip-flop edge (ps)
     - 394, 249
     - not read
   * - Decoder and clock power (mW)
     - 2.6 and 23.1
     - 0.6 and 15.3
   * - Flip-flop clock-to-output plus the level-3 gate (scratch, ps)
     - 220 to 280
     - more than a period

At slow the post step stopped with "a sample time lies outside the simulated interval", and the decoder drew
0.6 mW over the settled periods, so its outputs hardly switched. The design fails at both
corners, and fast, convert, settle, power and the decoder-slip fault were not run on it.

Causes
~~~~~~

* The spread is in levels 1 and 2. Level 2 alone spreads its arrivals over 229 ps at slow and 139 ps at
  typical once its gates are sized down, which leaves the flip-flops a window of 21 ps at slow, less than
  their own setup time at slow (data 67 ps ahead of the edge was missed and 127 ps ahead was taken in the
  scratch transient). Slower edges widen the XOR pulses, as
  in the fanout attempts above.
* A transmission-gate flip-flop and an AOI22 level into the retimer pins take about one period at typical,
  so the retimer edge one period after the flip-flop edge does not meet its setup time even there. Taking the
  data a period later instead does not help, because the flip-flop clock delay and the clock-to-output time
  both grow with the corner and their sum moves by well over the retimer's window between fast and slow.

Open
~~~~

* A flip-flop whose clock-to-output time is near one gate delay (a sense-amplifier or pulsed latch) would be
  needed for level 3 to stay behind it. The master-slave transmission-gate cell at these sizes is not fast
  enough at the slow corner.
* Levels 1 and 2 cannot be sized down for power while they carry the splitter skew and the XOR pulses. A
  timing point ahead of the XOR levels (the first attempt) removes the splitter skew but leaves the pulses.

Thermometer multiplexers
------------------------

The retimers and clock leaves were scaled down for power (doc/notes/retimer-power.rst), which left room
for the first attempt of the table above, the thermometer outputs as AOI22 multiplexers at a fanout of 1.5.
It is now the circuit. Both rails of every thermometer output come from the same gate with complemented
data, so M6 no longer rises through a NOR and falls through a NAND. Figures are from ``signoff sim
signoff/odec.toml decoder --corner CORNER`` and ``convert`` (extracted core, the other blocks from their
schematics, tlaunch 173 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Spread, pair spread (ps)
     - 64.7, 52.9
     - 134.2, 100.1
     - 39.4, 34.2
   * - Decoder latency (ps)
     - 235 to 300
     - 334 to 469
     - 176 to 215
   * - Sampling edge against the window centre (ps)
     - -9.9
     - -21.7
     - -7.8
   * - Flip-flop bits read wrong
     - 0
     - 0
     - 0
   * - Decoder and clock power, decoder bench (mW)
     - 13.5 and 17.2
     - 9.9 and 12.4
     - 17.7 and 22.2
   * - convert: wrong codes, worst error (LSB)
     - 0, 0.19
     - 1, 1.01
     - 0, 0.19

With tlaunch at 173 ps convert at slow read one wrong code, and before the change three: in a scratch copy
of that run (schematic of the other blocks, extracted core) L1 for the first code crossed 31 ps before the
retimer's edge, and the retimer never took it. Launching the data at 158 ps moves the edge later in the
window, and convert at slow then reads no wrong code. Before the change, with the scaled retimers, the decoder at slow spread over 279 to 473 ps, and M6 alone
over 279 to 472 ps. The remaining spread at slow comes from L1 and L0 (the XOR pulses). The power bench at
typical reads 75.7 mW in all, 12.2 mW of it in the decoder.

Launch window
-------------

The spread at slow leaves the flip-flops a narrow range of launches. The benches launched the data at
158 ps, and convert at slow reads one wrong code (1.40 LSB) with the data launched 20 ps later, so the launch
had less than 30 ps of margin on the late side. ``make launch`` now steps the launch by 10 ps outwards at every
corner until convert fails on each side. Convert passes from 68 to 238 ps at typical, 98 to 168 ps at slow and
48 to 248 ps at fast (extracted core, ``make launch`` on commit 00e9e4a, the late side at fast continued on
commit 95fbfef). Slow sets both ends of the window that the corners share, and every bench now launches at its
centre, 133 ps, which leaves 35 ps to either end at slow. Convert at 133 ps reads no wrong code at any corner
(0.18, 0.33 and 0.18 LSB at worst at typical, slow and fast, commit 95fbfef). The decoder is unchanged.

Outcome
-------

Eight attempts, six on the static decoder and two with a second timing point, leave the spread at slow at
134 ps against 60 ps. The XOR pulses and the skew between the rails of a splitter are properties of static
gates. Gates whose two rails switch together by construction (current-mode or differential cascode voltage
switch logic) were not tried.

The D1 and D0 paths were later doubled up to level 2, so that they pass a pulse of one period
(doc/notes/decoder-ramp-runt.rst). The decoder bench, which now also takes the ramp of convert, reads 74.7 ps
of spread at slow on that circuit (``signoff sim signoff/odec.toml decoder --corner slow`` on commit 3acb47d,
schematic).
