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

The calibration start, the trim read-out and the end of the run are written into benches/stim_inl.inc by
meas/stimulus.py from INL_BURST and INL_GAP in meas/codes.py, so the deck follows a change of either.

Cost of a timepoint
-------------------

A scratch copy of the inl run at slow, stopped after 20 ns of the first ramp, took 356 s of transient for
2,297 accepted and 500 rejected timepoints, 3.8 Newton iterations each. Of that, 295 s went to loading the
devices, 38 s to factoring the matrix and 12 s to solving it. The same copy with the core's schematic in
place of its extraction took 253 s for the same timepoints. Magic writes every finger of the drawn core as a
transistor of its own, 886 of the 1,855 in the converter, where the schematic has 277 device lines. The
benches now simulate Magic's netlist with the fingers of one size on the same four nets merged into one
device with m, and the 78 dummies whose four terminals are VSS dropped, which leaves 189 devices
(layout/merge_fingers.py). Merged as ng fingers instead, one switch of 16 fingers gave the same current but
13.7 fF at its drain against 19.1 fF for the separate fingers, so m is used. The kit's model scales the
mismatch of a device by the square root of m times its area, so a merged group varies as the sum of its
fingers. The settle bench at typical gave the same output on both netlists, within 1.2 nV at each of its
1,268 timepoints, in 2 min 50 s a run against 3 min 29 s with Magic's netlist.

A sine clock of the same swing in place of the 25 ps edges took 1,822 accepted and 656 rejected timepoints
for the same 20 ns and no less time, so the edges are kept.
