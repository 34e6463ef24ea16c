Code errors that follow the size of the previous step
=====================================================

The first circuit read code errors of up to 1.45 LSB in the convert bench at typical, each close to 5% of
the step from the previous code. A full-scale step was 2.0 LSB from its final value at the convert sampling
point (the end of the period, a fifth of a period ahead of the next flip-flop clock edge, 200 ps after the
edge that launched it) and 0.13 LSB one period later. The output also moved 0.8 LSB in the period before a
full-scale step, ahead of the step itself.

Cause
-----

Every error current comes through the on switch, which charges the switch common source and the summing
node below the cascode whenever they move. Three things moved them late in the period:

* The slave latch drove the switch gates directly. Its output approached its level with a time constant of
  about 60 ps, because the gate load sat behind a 0.5 V swing at 1.5 mA, and the common source followed the
  on gate down to its last millivolts.
* The master ran at half the current that it needed after the first cut was rebalanced, so it was still
  moving when the slave opened, and the slave crept towards its level through the whole period. This was the
  largest single term once the gate drive had been split off (below).
* The slave's outputs were kicked at every clock edge (58 mV of ripple at the output with the code held) and,
  while the slave held, the master's transition coupled into them through the input pair. That second path is
  the move ahead of the step.
* The main cascode gate reached VBC only through a 2 um PMOS, about 1 kohm at 1 GHz, so the cascode gate
  followed the summing node through its gate-source capacitance and the node refilled over 150 ps.

Fix
---

The retimer now has three stages: the master (159 uA a unit, 0.46 V), the slave latch (140 uA a unit,
0.45 V), and an unclocked switch driver (175 uA a unit, 0.41 V) whose pair is the only load of the slave. The
driver settles the switch gates with its own RC and keeps the slave's clock kick and the master's feedthrough
off the switch sources. The switches are 3.5 um a unit (28 um for an MSB cell), the main, cal, reference and
binary cascodes are half as wide as before (64 um for eight units), and each main-cascode gate line carries
1 pF of MIM capacitance with a 20 um pull-up to VBC in odec_caldrv. The VBC diode and the reference-leg
cascode of odec_bias were narrowed with the cascodes, so that the unit drains and the reference leg sit at
the same current density, and the reference leg was set to 6.7 um for full scale. The flip-flop clock pins
carry less gate, so the clock leaf drivers were scaled to 0.62 and the trunk to 0.7 of their widths.

In DC operating points of the whole core the driver swings 0.41 V at typical, 0.36 V at slow and 0.43 V at
fast, and the off switches carry 0.16% of the cell current at typical and 0.24% at the fast corner, at most
0.15 LSB of full scale. The switch common source sits at 0.28 V at the slow corner with 28 um switches against
0.33 V with 42 um, which leaves the MSB cascode 0.107 V there.

At the fast corner the step is 0.07 LSB off and convert reads 0 wrong codes. The slow corner is not met. With
the flip-flop clock replaced by ideal edges, a full-scale step at ss, 1.08 V and -20 C is still 0.72 LSB
(rising) and 0.70 LSB (falling) off at the end of its period and settles in 214 ps, because the slave tail is
in triode there (0.17 V on its drain) and the slave output still rises by 24 mV over the last 75 ps, which
the driver passes on (scratch deck of the settle bench with an ideal clock, read with meas/settle.py).

Results
-------

Figures from the schematic at typical, 1.2 V and 27 C, in ``signoff sim`` runs of the named benches on the
design as committed:

.. list-table::
   :header-rows: 1

   * - Figure
     - First circuit
     - Now
   * - full-scale step at the end of its first period (rise, fall)
     - 2.03, 2.05 LSB
     - 0.27, 0.29 LSB
   * - the same, one period later
     - 0.13, 0.12 LSB
     - 0.00, 0.00 LSB
   * - move in the period before the step
     - -0.79 LSB
     - -0.12 LSB
   * - settle_ps
     - 296 ps
     - 176 ps
   * - ripple with the code held
     - 58 mV
     - 17 mV
   * - convert, wrong codes and worst error
     - 46, 1.45 LSB
     - 0, 0.18 LSB
   * - power
     - 72.3 mW
     - 78.9 mW

Attempts
--------

Each was one settle run at typical on a scratch copy (not committed), on the schematic. The first four were made on the first
circuit: cascodes back at 64 um and 0.13 um (39 wrong codes in convert), the slave at twice the current with
half the load (37), both together (31, full scale 2.4% low), and units twice as long at the same W/L (43).

The settle bench then printed the error at the end of the first period, which separated the levers (rise
and fall, in LSB, and the move ahead of the step):

.. list-table::
   :header-rows: 1

   * - Change
     - Error
     - Ahead
   * - first circuit
     - 2.06, 2.07
     - -0.79
   * - main cascode gates tied to VBC
     - 2.09, 2.09 (second period 0.02)
     - -0.77
   * - and no cal cascode
     - 1.94, 1.94
     - -0.75
   * - and the slave load resistors at two thirds (about 0.33 V)
     - 0.68, 0.68
     - -0.89
   * - and the slave at twice the current with half the load (ripple 79 mV)
     - 0.35, 0.37
     - -0.79
   * - the same with the clock leaf drivers skewed for a high crossing (ripple 26 mV)
     - 1.60, 1.64
     - -0.66
   * - a switch driver after the slave (master 80, slave 210, driver 262 uA a unit, 0.41 V), 28 um
       switches, 64 um cascodes, no cal cascode (full scale 5% low until the bias followed the cascodes)
     - 0.40, 0.50
     - -0.04
   * - the same with its driver input at 3 um a unit
     - 0.95, 1.02
     - 0.01
   * - the same with the cal cascode back and 1 pF on the main cascode gates
     - 0.54, 0.62
     - -0.04
   * - and a 0.46 V driver swing
     - 1.24, 1.29
     - 0.04
   * - the driver at 0.41 V, with the master swing at 0.6 V
     - 0.71, 0.72
     - -0.05
   * - the driver at 0.41 V, with the master at full current (159 uA a unit)
     - 0.23, 0.24
     - -0.12
   * - and slave and driver at 140 and 175 uA a unit
     - 0.22, 0.22
     - -0.11
   * - and the clock leaves and trunk scaled to the lighter clock pins (the design)
     - 0.27, 0.29
     - -0.12
   * - the design with a 0.46 V driver swing
     - 0.43, 0.42
     - -0.06

The errors at the sampling point are a snapshot of a waveform that is still moving by about 1 LSB 150 ps
after the edge, so a change that makes the step arrive later can cancel part of its overshoot, and single
levers do not add. The last variant read 0 wrong codes in convert with a worst error of 0.22 LSB. The
wider driver input and the larger master swing loaded the stage before them more than they gained.
