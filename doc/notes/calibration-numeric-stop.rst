Calibration transient stopped at a comparator decision
======================================================

Two of the fifteen inl runs of a CI run (commit 3377a5e, the sign unit's tenth of four 5.5 um fingers)
stopped in calibration with "Timestep too small": typical sample 1 at 68 ns and slow sample 1 at 165 ns. A
review run of the same bench at typical without mismatch, with a 10 mV source in series with SENSE at the
comparator input, stopped the same way at 200.309 ns.

Reproduction
------------

The bench of that commit (whole converter, pulse CALCLK at 250 MHz, method=gear, reltol 1e-3) was run again
with the 5.5 um tenth, ``signoff sim signoff/odec.toml inl --corner typical,slow`` stopped at 170 ns.
Typical sample 1 stopped at 68.2416 ns with a timestep of 6.25e-22 s and "cause unrecorded", as in CI. The
review's case did not reproduce: with 10 mV either way in series with SENSE inside the comparator, the run
passed 200 ns and reached 215 ns, where it was stopped.

A scratch copy of the failing run.sp, saving the comparator's nodes, stopped at the same instant. The last
accepted timepoint lies 0.24 ns after CALCLK fell, while the StrongARM resolves a decision that is not
marginal: setb had fallen from 0.85 to 0.47 V and rstb stood at 0.94 V in a step of 45 ps, the buffer output
set had started to rise (0.133 V) and the SR latch was about to flip. The bench of the present circuit (the
calibration blocks alone, a raised-cosine CALCLK, transient step 1 ns) run with abstol 1e-10 and vntol 1e-5
stopped likewise at 323.398 ns at typical without mismatch: the last step was 53 ps long, setb fell from
0.85 to 0.51 V within it, and set rose from -0.013 to 0.132 V.

.. list-table:: The stopping runs again from the same netlist, scratch copies
   :header-rows: 1

   * - Change
     - Whole converter, typical sample 1 (stops at 68.24 ns)
     - Calibration blocks, abstol 1e-10 and vntol 1e-5 (stops at 323.40 ns)
   * - none
     - stops
     - stops
   * - 100 Newton iterations a timepoint (itl4)
     - stops at the same instant
     - not run
   * - method=trap
     - finishes
     - finishes
   * - reltol 1e-4
     - finishes, 2.2 times the timepoints
     - not run
   * - abstol 1e-10, or vntol 1e-5
     - each finishes
     - (the stopping case itself)
   * - gmin 1e-11
     - not run
     - finishes
   * - 0.2 fF on the SR latch's inner nodes, or 0.5 fF on set and rst
     - each finishes
     - not run

Cause
-----

Newton fails at every step size down to 1e-21 s from the last accepted point, and more iterations do not
help, so the iteration does not merely converge slowly. ngspice names no node, which it does when the
failing test is a device's own convergence check rather than a node voltage. Every change that moves the
sequence of timesteps lets the run pass the instant, including a fraction of a femtofarad on a node that
does not take part, so the stop is a rare coincidence of a long step over a fast regeneration, not a
property of the decision or of the input near the trip point. With the default reltol of 1e-3 a node near
1.2 V counts as converged within 1.2 mV, and the StrongARM's outputs fall at several volts a nanosecond
while the step controller still lets a step grow to 50 ps. Offsets around the trip points, -10, -3, -1, 0,
1, 3 and 10 mV at typical without mismatch, all finished with the default reltol (the calibration-block
bench with a pulse CALCLK and the 5.2 um tenth); the trims moved from -4 at -10 mV through -2, -1 and 0 to +1
at +10 mV.

Method=trap is not the remedy: of the first six inl runs of the present bench with it that ended (typical and
slow, with mismatch), three stopped with a timestep too small, at 147, 279 and 447 ns.

Fix
---

The inl bench runs with reltol 1e-4, which the kit notes name for SG13G2's MOS transients. It takes 2.3 times
the timepoints of reltol 1e-3 (13,547 against 5,862 at typical without mismatch), almost all of them in the
calibration (10,210 against about 4,000).

With reltol 1e-4 all fifteen inl runs finished, at 12,535 to 13,762 timepoints (``signoff sim
signoff/odec.toml inl --corner typical,slow,fast`` on a copy of commit b6367fd, the comparator of commit
d5e80bd). With the comparator's isolation stage of doc/notes/comparator-kickback.rst, a CI run of commit
c795e07 at the same reltol stopped at fast sample 3, 410.703 ns, in calibration, again with "cause
unrecorded". Reltol 1e-4 therefore does not remove the cause, and the runs so far are too few to show by
how much it makes the stop rarer. The isolation stage was taken back out. The inl runs of the present circuit are the netlists of the fifteen
runs above. A bench that finishes whatever a mismatch sample does to a decision is still open.

The comparator's designer ran the bench of commit d5e80bd at reltol 1e-3 at typical without mismatch with
sense_offset at -1, 0, 1, 1.5, 2, 2.5, 3 and 10 mV. With the isolation stage the run at 0 mV stopped at
250.96 ns and the others finished; with the comparator of commit d5e80bd the run at 0 mV stopped at
392.79 ns. Most stops fell as a CALCLK falling edge started, and d_cosim warned "XSPICE time is behind
vtime" there, which points at the event-driven bridge's timing against a rejected analog step as a part
of the cause that was not traced further. The same runs showed a second effect of reltol 1e-3: the trims
scattered between runs (inl 0.129 to 0.418 LSB) because ngspice crossed a whole latch decision in about
100 ps and sometimes landed in the wrong state. With a step limit of 20 ps in a scratch copy every
decision was right and every cell trimmed to -1 (doc/notes/comparator-kickback.rst). With reltol 1e-4 and
the isolation stage, five samples at typical finished in a scratch copy (about 12,700 timepoints a run),
where at reltol 1e-3 three of the five had stopped.

