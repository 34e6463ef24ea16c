Runt on L0 after neighbouring codes at slow
============================================

Failure
-------

With a ramp through all 64 codes, up and then down, added to the convert sequence, ``signoff sim
signoff/odec.toml convert --corner slow --at fclk=4e9`` on commit 05f052d (extracted core, the other blocks
from their schematics, tlaunch 133 ps) read 16 wrong codes: every code 8k+5 on the way up and every code 8k+2
on the way down, each about one LSB low or high (worst 1.15 LSB). Typical and fast read every word right. The
shuffled order steps 37 codes at a time, so it never applies a change of D0 followed one period later by a
change of D1 alone, and the convert runs before it read no wrong code at slow.

Cause
-----

Traced in a scratch transient of the decoder, the clock tree and the ten flip-flops, loaded as in the decoder
bench, with the words 1 to 8, 0, 0, 4, 5, 6 at slow (schematic, 2 ps steps). From code 4 to 5 only D0 rises,
and D1 falls one word later. With D1 high, x10c is the complement of d0c, so it rises only as d0c falls.

* The complement inverter of D0 (0.42/0.76 um at a fanout of 9) took about 230 ps to pull d0c down.
* x10c rose late through its PMOS stack and was pulled down again as D1 fell, so it peaked at 0.94 V.
* The pass stage r10t then fell from 1.05 V to only 0.29 V, L0 peaked at 0.27 V against 0.01 V on L0B, and
  the L0 flip-flop kept code 4.

The failure sits at the decoder output, so no launch or clock phase recovers it. The D1 and D0 paths had been
sized back from the one-unit and two-unit flip-flops, which left the smallest gates of the decoder on the
only outputs that must pass a pulse of one period in a ramp. In the same scratch deck with the ramp 0..63..0,
L0 crossed zero 363 to 504 ps after the launch and L1 376 to 471 ps, against 378 to 430 ps for the
thermometer outputs.

Fix
---

The splitters of D1 and D0, the D1/D0 gates, the D1 pass stages and both level-2 pass stages (r1 and r10) are
twice their former widths. The output gates of L1 and L0 and every other gate are unchanged.

Attempts
--------

Scratch transients as above with the ramp 0..63..0 after eight words of code 0, tlaunch 133 ps, at slow
(schematic). L0 latency is from the launch to the zero crossing of L0 - L0B.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Result
   * - None
     - 16 flip-flop bits wrong, L0 363 to 504 ps, spread of all outputs 141 ps
   * - Complement inverters of D1 and D0 at three times
     - 32 bits wrong; L0 crosses 142 times for 126 changes, because the complement rail now leads the true
       rail
   * - The same with the PMOS of the D1/D0 gates and of the pass stages at 1.6 times
     - 32 bits wrong, L0 358 to 665 ps
   * - The same with the true-rail inverters of D1 and D0 at 1.5 times
     - 16 bits wrong, L0 crosses 142 times
   * - Level-2 pass stages alone at twice
     - 33 bits wrong
   * - D1/D0 gates, D1 pass stages and level-2 pass stages at twice, splitters unchanged
     - 32 bits wrong
   * - Splitters, level 1 and level 2 of the D1 and D0 paths at 1.5 times
     - 0 bits wrong, L0 373 to 450 ps, spread 77 ps
   * - The same at twice (the circuit)
     - 0 bits wrong, L0 376 to 429 ps, L1 376 to 419 ps, spread 54 ps; 0 wrong and spreads of 35, 22, 55 and
       54 ps at typical, fast, slow_hot and slow_fast_passives
   * - The same at three times
     - 0 bits wrong, L0 370 to 420 ps, spread 59 ps, and 18% more decoder power than at twice

Scaling the front as a whole works, because it lowers the effort of the path from the D0 and D1 pins, which
the 100 ohm data sources drive, to the fixed load of the output gates. Scaling one stage alone moves the
skew between the rails or loads the stage before it. Twice was taken because it puts L0 in the middle of the
thermometer outputs' latencies at slow for less power than three times.

Results
-------

``signoff sim`` on commit 3acb47d (extracted core, the other blocks from their schematics, 4 GHz,
tlaunch 133 ps):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - convert: wrong codes, worst error (LSB), full scale (mA)
     - 0, 0.18, 9.97
     - 0, 0.33, 9.84
     - 0, 0.18, 10.10
   * - decoder: spread (ps)
     - 37.9
     - 74.7
     - 26.8
   * - decoder: latency (ps)
     - 236 to 274
     - 340 to 415
     - 176 to 203
   * - decoder: flip-flop bits wrong
     - 0
     - 0
     - 0

The decoder bench now takes the ramp as well, so its spread covers every step between neighbouring codes.
Its earlier figures (64.7, 134.2 and 39.4 ps) came from the words without the ramp and are not a like
comparison; in the scratch deck with the ramp the spread went from 61, 141 and 42 ps to 35, 54 and 22 ps at
typical, slow and fast. The spread at slow is still over the 60 ps of the architecture's budget. At slow_fast_passives the first
word of the ramp, code 0 after code 38, reads 0.501 LSB off the line (convert_crossed, which already fails
there on full scale).
