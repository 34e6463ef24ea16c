Flip-flop clock collapses at the slow corner
============================================

The flip-flop clock is a CML-to-CMOS receiver, a replica delay line of five inverter stages per rail, one
trunk inverter per rail and twenty leaf drivers, one for each flip-flop clock pin. Each replica stage has a
cross-coupled inverter pair of a sixth of its size across the two rails, the trunk is 32/64 um and each leaf
has 0.085 um of NMOS per fF of its pin, with the PMOS at 2.2 times the NMOS.

Failure
-------

With the real flip-flop loads (about 88 fF on CK and 104 fF on CKB of every MSB flip-flop), the first tree
swung only 0.53 V at the clock pins at ss, 1.08 V and -20 C, so no rising edge reached the flip-flops at 4 GHz
and every 4 GS/s row at the slow corner was open. Two causes were found in a scratch deck of the clock block
with capacitors for the pins (schematic, slow corner).

* The trunk and leaf edges were too slow for a 125 ps half period. The trunk output swung 0.04 to 1.00 V, and
  a leaf with that input left CKM1 between 0.55 and 1.08 V.
* The replica chain drifted off half duty at the slow corner only. The trunk input was high for 149 ps of the
  250 ps period, so the trunk output was high for 88 ps and never reached the supply. Sizing the chain's PMOS
  for equal rise and fall at one corner does not hold at the others.

The first tree had been sized for 12 fF leaves, the second one at a fanout of 3 with a 20 um trunk, and the
third was scaled down with the lighter pins of the switch driver, so none had margin at slow.

Attempts
--------

Figures are from scratch transients of the clock block (pins as capacitors) unless the decoder bench is named,
whose flip-flop loads are real ``odec_retimer`` instances. All are schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Leaves at 0.07 to 0.09 um per fF, trunk 20 to 30 um, no cross-coupled pairs
     - Works at typical (CKM1 edges 55 to 70 ps, 18 to 21 mW). At slow the trunk output is high for 72 to
       110 ps and CKM1 stays between 0.8 and 1.1 V; a larger trunk loads the replica end and is worse.
   * - Cross-coupled pair of a third of the stage at every replica stage and at the trunk
     - Every rail at 124 to 127 ps high at all corners, CKM1 0.03 to 1.03 V at slow with capacitors. With the
       real flip-flops at slow (decoder bench) the chain took ten periods to start and the replica end then
       drifted from 121 to 157 ps high, so the flip-flop clock stopped after ten edges. A larger trunk and
       leaves made it worse.
   * - Pairs at a sixth of the stage, replica chain 1.5, 3, 6, 12, 20 um
     - Starts within six periods and holds half duty with the real flip-flops at slow.
   * - Leaf PMOS at 1.9 times the NMOS
     - At slow the retimer pulls its CKB pin down as its tails switch, and that pin stalled below 90% of
       the supply in some periods (decoder bench). 2.2 times cures it.
   * - Decoder scaled to 0.45 and to 0.7 of its widths, to pay for the clock's power
     - 5.6 and 7.8 mW at typical against 10.0 mW, but the spread grew to 108 and 85 ps at typical and the
       slow corner read 80 and 20 wrong output changes (decoder bench). Both were dropped.

Result
------

Decoder bench, ``signoff sim signoff/odec.toml decoder --corner CORNER``, schematic, 4 GHz, tlaunch 173 ps
except where noted. Clock latency is from the rising CLKP/CLKN crossing to the CK/CKB crossing of each flip-flop.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Clock pins, lowest high and highest low (V)
     - 1.261, -0.038
     - 1.123, -0.003
     - 1.368, -0.032
   * - Worst 10-90% rise and fall at the pins (ps)
     - 49, 44
     - 71, 63
     - 37, 35
   * - Skew between the ten sampling edges (ps)
     - 2.4
     - 2.6
     - 1.6
   * - Clock latency (ps)
     - 316
     - 434
     - 244
   * - Decoder latency, earliest to latest (ps)
     - 227 to 305
     - 268 to 487
     - 171 to 223
   * - Clock latency less the middle of the decoder latency (ps)
     - 50
     - 56
     - 47
   * - Sampling edge against the window centre (ps)
     - -0.1 (+4.0 at tlaunch 169 ps)
     - +10.0 at tlaunch 169 ps, so about +6 at 173 ps
     - -3.0
   * - Flip-flop bits read wrong
     - 0
     - 2
     - 0
   * - Clock and decoder power (mW)
     - 21.8 and 10.0
     - 15.3 and 7.3
     - 27.9 and 13.1

At typical the receiver takes 24 ps, the replica chain 222 ps and the trunk and leaves 69 ps. Between typical
and slow the clock latency grows by 118 ps and the middle of the decoder latency by 112 ps, and between
typical and fast they shrink by 72 and 70 ps, so the sampling edge moves only 6 and 3 ps against the window.
As a ratio the clock latency is 1.19, 1.15 and 1.24 times the middle of the decoder latency
(``clk_dec_ratio``), outside the 10% of the budget; shortening the chain by 50 ps would bring the ratio to 1
but would move the edge by about 14 ps at slow, because the stages taken out would take about 50, 70 and
38 ps at typical, slow and fast. tlaunch was moved from 169 to 173 ps in every bench to centre the edge at
typical. The skew figure is the largest spread of the ten CK/CKB crossings in any one period.

With the flip-flops switching at slow, ``signoff sim signoff/odec.toml convert --corner slow`` (schematic,
4 GHz, tlaunch 173 ps) reads 64 wrong codes and a worst error of 8.1 LSB. Full scale is 9.76 mA, 2.4% low,
which marks every code wrong. Against the line through codes 0 and 63, codes 56 and 57 are 8.0 and 8.1 LSB
low (an MSB cell left off), code 11, the first after the four warm-up periods, is 1.7 LSB low, codes 32 to 38
are 0.5 to 0.6 LSB off and the rest lie within 0.5 LSB. The clock needs about six periods to settle at slow,
against four of warm-up. The same run at 5 GHz and slow finds fewer than four rising edges at the flip-flops,
so the tree does not reach 5 GHz at slow.

Open
----

* Power. The clock takes 21.8 mW and the decoder 10.0 mW at typical in the decoder bench, 31.8 mW against
  25.2 mW for the previous tree (15.2 and 10.0 mW in the same bench). The clock's 7 mW budget cannot be met by a
  CMOS tree that drives the flip-flops rail to rail, because their twenty pins (about 1.6 pF) take 9.3 mW at
  1.2 V and 4 GHz by themselves.
* Decoder spread, 77, 219 and 52 ps at typical, slow and fast against 60 ps (see
  ``doc/design_review.rst``, F2). At slow the two wrong flip-flop bits come from it.
* The retimer's tails kick its clock pins up to 60 mV past either rail at typical.
* The tree does not start at once: at slow it takes about six periods to reach half duty.
