Trim steps and range of the MSB cells
=====================================

The first trim network of each MSB cell gave steps of 0.083, 0.182 and 0.376 LSB for bits 0 to 2 at the slow
corner against 0.125, 0.25 and 0.5, and reached only +0.49 LSB above the reference cell at code +7. Code 0
sat 0.14 LSB below the reference cell. All figures in this note are read at SENSE against the reference cell
(one LSB is an eighth of its current), from ``signoff sim signoff/odec.toml trim --corner slow`` on the
schematic unless a row says otherwise.

Cause
-----

Three effects added up.

* The switches were 2 um (sign) and 1 um (trim). At ss, 1.08 V and -20 C the sign switch dropped 99 mV
  and the 4/8 switch 104 mV, so their sources sat near 0.11 V and lost current.
* The 2/8 and 1/8 sources were single devices of 2.5 um and 1.25 um. Against a 10 um unit they carry 0.212
  and 0.093 of a unit at slow (0.219 and 0.100 at typical, 0.226 and 0.107 at fast), 15% and 26% short at
  slow. The 5 um source carries exactly half a unit.
* The summing node moves with the current that is switched onto it (11.5 mV when the sign unit leaves it
  at slow), and the drain conductance of the units takes part of every switched current. A source of
  half a unit moves SENSE by 0.454 LSB with wide switches, so a switched current arrives at 0.91 of its
  value at every corner. With sources in exact unit ratios the range above the reference is therefore at
  most 7/8 x 0.91 = 0.80 LSB, short of 0.85 LSB, whatever the switches.

The device ratios come from a DC operating point of single devices at the corner's VBN with 0.2 V on
their drains (scratch deck, schematic).

Fix
---

* Every switched source is built from fingers of one width at the units' length, and the 2/8 and 1/8
  sources are two and four such fingers in series. The stacks carry 1.2% and 1.9% more than their ratio at
  slow and 0.7% and 1.4% more at typical and fast.
* The sign unit and the trim sources are 1.1 units (5.5 um fingers; later a plain unit with a tenth
  beside it, see below), so that each delivers its share of an LSB at SENSE after the 9% loss. The sign unit must scale with the trim sources, because the step
  from code -1 to code 0 is the sign unit less the three trim sources. Code 0 then sits 0.10 LSB above the
  reference cell, and the range is -0.93 to +0.99 LSB.
* The switches were widened until the largest drop at slow is under 20 mV: 16 um for the sign unit, 8, 4
  and 2.5 um for the 4/8, 2/8 and 1/8 sources, all at 0.13 um. Both switches of a pair have the same
  size. The 1/8 switch is 2.5 um and not 2 um, because narrow switches are weaker per micron too.
* odec_caldrv drives the wider gates with its 1 um / 0.5 um inverters unchanged. After a change from
  code -1 to code 0 (every bit moves) SENSE - SENSEREF is within a quarter of a trim step 0.84 ns later
  at slow, against the 5 ns between the CALCLK edge that moves the trim bits and the next evaluation.

The larger sign unit raised the full scale with the trim at zero. In a DC operating point of bias, core
and termination with every cell on OUTP (scratch deck, schematic) the full scale went from 10.13 mA to
10.34 mA at typical and from 10.15 mA to 10.34 mA at fast, where the convert bench already read 10.16 mA
against a limit of 10.2 mA. About half of the rise comes from the wider sign switch alone, because the old
full scale was trimmed with the lossy 2 um switch. The reference leg of odec_bias was widened from 6.7 um
to 6.84 um to bring the units back, and the cascode-gate and tail branches (xbs, xts) were widened in the
same ratio, so that their currents and VBC and VBT do not move. The same operating point then gives
10.13 mA at typical, 9.98 mA at slow and 10.13 mA at fast.

Operation
---------

In operation the cell's current runs through the main cascode, whose drain is the switch source at
0.28 V at slow, so the summing node sits 37 mV lower than in calibration (doc/notes/switch-headroom-slow.rst)
and takes a larger share of a switched current. The trim steps at the output are then 18% short at slow and
about 6% short at typical and fast. The unit mismatch that the trim corrects sits at the same node and is
scaled in the same way, so this does not move the trimmed cell against the others. The trim bench prints
the steps at the output (``op_code_*_lsb``, ``step_error_op_pct``) and the largest difference between the
two modes (``mode_error_lsb``), and judges only the calibration view.

Attempts
--------

Each row is a trim bench run at slow on the schematic, calibration view. The error is the largest error of
a step between neighbouring codes against 1/8 LSB.

.. list-table::
   :header-rows: 1

   * - Design
     - b0, b1, b2, sign (LSB)
     - Code 0
     - Range (LSB)
     - Step error
     - Largest drop
   * - first circuit, 2 um and 1 um switches
     - 0.083, 0.182, 0.376, -0.773
     - -0.144
     - -0.93 to +0.49
     - 42%
     - 99 mV
   * - switches 10, 5, 2.5 and 1.25 um
     - 0.083, 0.191, 0.449, -0.899
     - -0.019
     - -0.93 to +0.70
     - 42%
     - 23 mV
   * - and the 2/8 and 1/8 sources as stacks of 5 um fingers
     - 0.114, 0.227, 0.449, -0.899
     - -0.019
     - -0.93 to +0.76
     - 16%
     - 29 mV
   * - sign unit and sources at 1.1 units, switches 16, 8, 4 and 2.5 um
     - 0.130, 0.257, 0.508, -1.018
     - +0.103
     - -0.93 to +0.99
     - 5.6%
     - 18 mV

The last row was simulated before the reference leg was widened. The figures of the design at every
corner are in doc/calibration_benches.rst.

Lower summing node
------------------

For settling at the slow corner VBC was lowered, so the summing node sits at 0.153 V at slow and 0.189 V at
typical (doc/notes/slow-corner-settling.rst). The units' drain conductance then takes a larger and more
corner-dependent share of a switched current, and an 11 um sign unit does not fit the common-centroid array
of 10 um units. The sign unit is now a plain array unit, and the tenth of a unit that it needs is a stack of
series fingers beside the trim sources. The rows below are trim bench runs at slow / typical / fast with the
lower VBC (schematic).

.. list-table::
   :header-rows: 1

   * - Design
     - Step error
     - Range at slow (LSB)
   * - VBC resistor 10 um, 11 um sign unit
     - 17.8% / 12.4% / not run
     - -0.88 to +0.90
   * - VBC resistor 13 um, 11 um sign unit
     - 10.5% / 4.7% / not run
     - -0.91 to +0.96
   * - plain sign unit and five 5.5 um fingers in series beside it
     - 14.0% / 8.6% / 5.8%
     - -0.91 to +0.95
   * - four 5.5 um fingers
     - 10.5% / 11.4% / 13.9%
     - -0.91 to +0.98
   * - four 5.2 um fingers, 4/8 source 5.6 um
     - 9.9% / 8.6% / 9.1%
     - -0.91 to +0.98

The sign step is the sign unit less the three trim sources, so the stack's tenth moves it by one part in
eight of a step for each 1% of a unit. With four 5.5 um fingers the step from code -1 to code 0 was 0.132 /
0.139 / 0.142 LSB, and the 4/8 source, a single 5.5 um finger, gave a step from code 3 to code 4 of only
0.112 LSB at slow. The last row is the circuit.

On the extracted core, with the switch finger counts of the drawing (sign switches eight fingers, 4/8 four,
2/8 two), the CI run of commit 4ce32a9 read 8.0 / 12.1 / 8.9% at typical / slow / fast. The short step at slow
is the one from code -1 to code 0 (0.110 LSB), the sign unit less the three trim sources, so the series stack
of the sign unit's tenth gives less at slow there than on the schematic. A longer stack cannot mend it alone,
because the same step is already 0.136 LSB at fast. Not fixed; the row stands in signoff/pending.

The step from code -1 to code 0 is the sign unit less the three trim sources, 1.1 less 0.96 units, so a
change of 1% in the ratio of the two sums moves that step by 8% of its size. In the CI run of commit 7eea273
(extracted core) it was 0.110, 0.119 and 0.123 LSB at slow, typical and fast, so only slow missed, and the
largest error at typical and fast (8.0% and 8.9%) came from the step from code -5 to code -4, the 4/8 source
less the 2/8 and 1/8 sources, which the sign unit's tenth does not enter.

The tenth was widened in a copy of the project, in the schematic and in the layout script together, and
the core was drawn and extracted again (``signoff sim signoff/odec.toml trim`` at every corner):

.. list-table::
   :header-rows: 1

   * - Tenth
     - Step from -1 to 0 (LSB), slow / typical / fast
     - Step error, slow / typical / fast
     - Range high at slow (LSB)
   * - four 5.2 um fingers (circuit, CI of 7eea273)
     - 0.110 / 0.119 / 0.123
     - 12.1 / 8.0 / 8.9%
     - +0.970
   * - four 5.4 um fingers
     - 0.116 / 0.124 / 0.129
     - 7.6 / 8.0 / 8.8%
     - +0.976
   * - four 5.5 um fingers
     - 0.118 / 0.127 / 0.131
     - 5.4 / 8.0 / 8.8%
     - +0.978

Four 5.5 um fingers meet the row at every corner on the extracted core, and ``signoff run
signoff/odec_core.toml`` passed on the redrawn core (full scale 10.04, 10.13 and 10.10 mA). In a whole CI run
with them (commit 3377a5e) the trim bench read 8.0, 5.4 and 8.8% and every other transistor row was met, but
two of the fifteen inl runs stopped in the calibration with "Timestep too small" (typical sample 1 at
68 ns, slow sample 1 at 165 ns), so inl and dnl were not judged and the run failed. The cause was not traced,
and the 5.2 um fingers were put back until it is.
