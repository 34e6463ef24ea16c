Design review
=============

The plan was read against the specification by reviewers who had no part in it and who worked concrete
cases through it without simulating. The faults below were shown with a failing case, and each fix is in
the architecture. A second reading of the plan added R8 to R10. The last column names the test or run that
covers each one; where that run has not been made yet, the entry says so. The figures of these runs are in
the README's table of results and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Full-scale step at the slow corner. The ten switch pairs put 0.22 to 0.28 pF of drain on each
       output, tau reached 14 to 15 ps and the settling chain 205 to 214 ps against 200 ps.
     - serious
     - Output node budgeted at 250 fF. Settling is timed from the flip-flops' clock edge that updates
       the switches.
     - settle bench at the slow corner, which prints ``outp_cap_ff`` beside ``settle_ps``.
   * - R2
     - Convert at slow against fast. The parity bit needs three XOR levels and the thermometer two, so
       the decoder spread exceeded the 250 ps period and mixed words were latched.
     - serious
     - Wave-pipelined decoder with every output through the same depth, and a flip-flop clock taken
       through a replica of the input buffer and decoder.
     - decoder bench (``make decoder``) with every output's latency and the replica's at each corner;
       convert at all three corners; ``make launch`` repeats convert with the data launch moved 30 ps
       either way (not run yet, and pointless until the clock works at the slow corner).
   * - R3
     - Glitch at slow, 7 to 8. One retimer design for gate loads of 94 to 12 fF made the binary cells
       switch 12 to 22 ps before the MSB cell, about 1.1 pV.s against 1 pV.s.
     - serious
     - Retimer tail current and load resistor scale with the switch-gate load, so every cell has the
       same RC.
     - glitch bench, which prints each cell's delay from its flip-flop clock to its switch-gate
       crossing (``delay_*_ps``) and their spread; glitch at every corner.
   * - R4
     - Power at typical. Gate edges into the MSB switches and a CML clock line to twenty clock pairs
       brought the CML current to 40 to 50 mA and the total to 70 to 78 mW.
     - serious
     - Tails derived from their loads, and a CMOS clock from the replica tree in place of a CML clock
       buffer. Budget 50 mW against 80.
     - power bench at typical.
   * - R5
     - CI time. The inl bench at 4 GHz took 37,000 timepoints a run, and the whole run passed
       240 CPU-minutes.
     - serious for the 30-minute aim
     - The inl ramps run on a 500 MHz clock of their own, one edge a code.
     - the inl bench prints its timepoints (19,816 in one run at typical, which took 26 minutes while
       sharing the machine); the README records the wall time of the CI run.
   * - R6
     - Calibration at the fast corner with rppd at bcs. A 15 mV comparator offset is 0.52 LSB there,
       and one search needed +0.86 LSB against a +7/8 LSB range.
     - minor
     - Comparator offset under 10 mV at 3 sigma, which leaves 0.18 LSB of range.
     - logic bench cases around the model. Not run yet, because the logic bench is not built.
   * - R7
     - Stretch rows at 5 GS/s, slow. The old settling chain could not meet 160 ps.
     - minor
     - With R1 and R2 the chain is 135 ps against 160 ps. The rows stay stretch rows.
     - the stretch rows as the sign-off run prints them.
   * - R8
     - Every row passes with the wrong full scale or with OUTP and OUTN exchanged, because convert
       judges each code against the endpoint line of the same run, and the other rows are relative.
     - serious
     - convert also measures the signed full-scale current (from the differential step and the
       termination, read on a replica in the bench) and counts all 64 codes wrong unless it is
       positive and within 2% of 10 mA.
     - convert at every corner; tests of ``meas/convert.py`` at 8 mA and with the outputs exchanged.
   * - R9
     - Trim sources and switch pairs not planned in common centroid. LVS cannot see a unit of one MSB
       cell exchanged with a unit of another, and extraction has no process gradient.
     - serious
     - The trim sources and the two halves of each switch pair are to be drawn symmetric about common
       centres, and a layout check is to compare the centroids of every matched group.
     - not built yet: the core is not drawn, and the case stands in ``signoff/pending``.
   * - R10
     - The polarity of CMPOUT with SWAP set was undefined between comparator and logic. With both
       designers following the port table, search B ran the wrong way.
     - serious
     - CMPOUT inverts when SWAP is high (the swap acts at the comparator inputs only), and odec_cal
       takes each decision as CMPOUT xor SWAP. The port table says so.
     - the inl bench, whose calibration runs the comparator and the logic together in the transient.
       The real-number model is not built yet and must make the same inversion.
