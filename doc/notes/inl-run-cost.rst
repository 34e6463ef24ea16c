Cost and timing of the inl run
==============================

The inl bench measures the static transfer of the converter before and after power-up calibration, with the
calibration logic running in the transient through d_cosim. It holds the blocks that set the static transfer
and take part in calibration: odec_bias, the extracted odec_core, odec_term with the bench load, the ten switch
drivers (odec_swdrv), odec_caldrv, odec_comparator and the logic's bridges and output gates. Each switch
driver takes its code from a pair of bench sources at the slave latch's levels (VDD and VDD - 0.55 V, through
700 ohm, about the slave's own load resistance), one code every 2 ns with 100 ps edges, and the output is read
1.8 ns into each code. The codes run in binary order from the stimulus generator (meas/codes.py,
meas/stimulus.py), so every reading is anchored to the time at which its code was applied.

The decoder, clock tree and retiming latches are left out. They decide when a code reaches the switches, not
the levels it settles to, and convert, sfdr and glitch cover them at speed on the whole converter. The driver
input pair is fully switched by the slave's swing at every corner, so the switch-gate levels are the driver's
own.

Earlier bench
-------------

Until this change the bench ran the whole converter: a ramp of all 64 codes on a 2 GHz clock of its own, the
calibration at 250 MHz with that clock stopped, and a second ramp. In the CI run of commit 7eea273 its fifteen
runs took 13,400 to 16,500 timepoints each and 19,233 s of the run's wall time with all eight cores busy,
72% of all bench time. A scratch profile of 20 ns at slow put 83% of a run in loading the devices, so the cost
followed the number of devices times the number of timepoints, and each code of a ramp cost about 70
timepoints, most of them after the edges of the clock tree and retiming latches.

Where the timepoints go now
---------------------------

From the records of ``signoff sim signoff/odec.toml inl --corner typical`` (schematic of the other blocks,
extracted core):

.. list-table::
   :header-rows: 1

   * - Variant
     - Timepoints
     - Note
   * - transient step 200 ps, pulse CALCLK, 80 cycles
     - 9,110 to 9,266 (five samples)
     - 5 a ns even while nothing moves, because ngspice limits the step to the print step
   * - transient step 1 ns, pulse CALCLK, 76 cycles
     - 7,093 to 7,172 (no mismatch, seven values of sense_offset)
     - 65 a calibration cycle and 15 a ramp code
   * - the same with the logic bridges' edges at 200 ps instead of 50 ps
     - 7,148
     - the bridges are not what costs
   * - transient step 1 ns, raised-cosine CALCLK through two inverters
     - 5,862
     - at reltol 1e-3
   * - the same at reltol 1e-4, the bench as it is now
     - 12,535 to 13,762 (fifteen runs with mismatch, CI run of commit d3f1aba)
     - 10,210 of 13,547 in calibration at typical without mismatch

A calibration cycle cost 30 timepoints after each CALCLK rising edge and 25 after each falling edge. A pulse
source puts a breakpoint at every corner, and ngspice restarts its step at a tenth of the shorter neighbouring
interval after each breakpoint, then grows it by at most a factor of two a step. The CMOS inverters that now
square up a raised cosine give edges of the same speed at the comparator without breakpoints, which took 18%
off the run. The reltol of 1e-4 that the calibration's numeric stops needed (doc/notes/calibration-numeric-stop.rst)
then more than doubled it again. The calibration clock runs 76 cycles, three more than odec_cal needs for reset, start and seven
cells of ten cycles.

Failures
--------

* The first version of the bench put the offset source between the core's SENSE and the comparator. The
  comparator holds the 200 ohm sense resistor itself, so the source only moved the core's drain, and runs at
  -10 mV and +10 mV gave the same trims as one without. The bench now raises SENSE with a current from VDD of
  sense_offset / 200 ohm.
* With the second ramp 15 ns after calibration ended, it read 0.5 LSB low at its start and 0.27 LSB high at
  its end at slow. The last cell's CM line recharges from VBC when it leaves calibration and VBC takes tens of
  nanoseconds to return, so the second ramp starts 176 ns after the last CALCLK cycle.
