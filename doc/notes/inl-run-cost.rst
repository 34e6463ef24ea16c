Cost and timing of the inl run
==============================

The inl bench ramps all 64 codes, calibrates every MSB cell through d_cosim and ramps again. At a 500 MHz ramp
clock and a 100 MHz CALCLK one run took about 19,600 timepoints, most of the CI time.

Where the timepoints go
-----------------------

In the record of a typical run, 95 timepoints fall in each 2 ns ramp period, packed into the first 600 ps after
each clock edge, and 7 per ns during calibration. ngspice restarts with a small step at every corner of a source,
so the cost follows the number of edges, not the length of the run. Raising trtol to 15 left the first ramp at
6,991 timepoints. The first ramp alone (scratch copies of one typical run, schematic) took:

.. list-table::
   :header-rows: 1

   * - Ramp clock
     - Timepoints
     - Largest INL difference against 500 MHz
   * - 500 MHz
     - 6,991
     -
   * - 1 GHz
     - 6,076
     - 0.003 LSB
   * - 2 GHz
     - 4,658
     - 0.014 LSB
   * - 4 GHz
     - 3,060
     - 0.065 LSB

The bench now ramps at 2 GHz and calibrates at 250 MHz for 80 cycles, with CALCLK running through two reset
edges.

Failures
--------

* With the second ramp 15 ns after calibration ended, it read 0.5 LSB low at its start and 0.27 LSB high at
  its end at slow, against the first ramp with the same trim codes, and inl after calibration was 0.22 LSB
  against 0.08 before. The last cell's CM line recharges from VBC when it leaves calibration and VBC takes tens
  of nanoseconds to return. The bench waits 150 ns after the last CALCLK cycle, and the same run then read inl
  0.070 LSB after calibration (signoff sim, slow, no mismatch, extracted core, 12,991 timepoints).
* In the CI run of commit 4ce32a9, with all eight cores busy, six of the fifteen runs (slow sample 5 and the
  five at fast) had not finished after the bench's 30 minutes, so inl and dnl were not judged. The finished runs
  took 13,400 to 15,500 timepoints and up to 1,787 s. The bench's time-out is now 60 minutes; CI has not run
  with it yet.

The numbers of ramp periods in benches/inl.sp (calibration start, trim read-out, stop) follow INL_BURST and
INL_GAP in meas/codes.py by hand, so a change of either must change the deck too.
