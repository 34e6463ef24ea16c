Calibration benches
===================

Three block benches cover the parts of the calibration path that the inl bench only sees together: the
trim network of an MSB cell, the comparator and the start-up of the bias. Every figure below is from the
schematic, simulated with ``signoff sim signoff/odec.toml BENCH --corner CORNER -j 1`` on the committed
circuits. No layout is drawn yet.

Trim
----

``benches/trim.sp`` holds odec_bias (IREF 100 uA), odec_core, odec_term, odec_caldrv and odec_comparator as
in odec_top, with the switch gates at the driver's levels (0.4 V swing), cell 1 on OUTP and every other
cell on OUTN. A control loop steps the 16 trim words of cell 1 through operating points, first with CALSEL0
set (the cell into SENSE through its cal cascode) and then in operation, where the cell's current is its
step at OUTP from OUTN to OUTP. Each current is compared with the reference cell's current into SENSEREF,
and one LSB is an eighth of the reference cell. A short transient then moves the word from -1 to 0 and
back in calibration, which changes every trim line. ``meas/trim.py`` prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``cal_code_m8_lsb`` to ``cal_code_p7_lsb``
     - each code less the reference cell at SENSE
   * - ``op_code_*_lsb``
     - the same for the cell's step at the output
   * - ``step_b0_lsb`` to ``step_b2_lsb``, ``step_sign_lsb``
     - mean weight of each bit at SENSE
   * - ``step_error_pct``
     - largest error of a step between neighbouring codes against 1/8 LSB, at SENSE
   * - ``step_error_op_pct``, ``mode_error_lsb``
     - the same at the output, and the largest difference between the two views
   * - ``range_low_lsb``, ``range_high_lsb``, ``code0_lsb``
     - codes -8, +7 and 0 against the reference cell
   * - ``switch_drop_mv``
     - largest drop across a switch that routes a source onto the summing node
   * - ``settle_ns``
     - time until SENSE - SENSEREF is within a quarter of a trim step after the whole-word change
   * - ``trim_pass``
     - 1 when every figure meets its budget (10%, -0.85 and +0.85 LSB, 20 mV, half a 250 MHz CALCLK period, the inl bench's)

.. list-table:: Cell 1 against the reference cell at SENSE, in LSB
   :header-rows: 1

   * - Code
     - Typical
     - Slow
     - Fast
   * - -8
     - -0.931
     - -0.928
     - -0.927
   * - -7
     - -0.801
     - -0.796
     - -0.799
   * - -6
     - -0.671
     - -0.666
     - -0.670
   * - -5
     - -0.542
     - -0.535
     - -0.543
   * - -4
     - -0.410
     - -0.410
     - -0.410
   * - -3
     - -0.282
     - -0.279
     - -0.283
   * - -2
     - -0.153
     - -0.150
     - -0.156
   * - -1
     - -0.025
     - -0.020
     - -0.029
   * - 0
     - +0.105
     - +0.104
     - +0.102
   * - +1
     - +0.233
     - +0.233
     - +0.227
   * - +2
     - +0.360
     - +0.360
     - +0.353
   * - +3
     - +0.487
     - +0.490
     - +0.479
   * - +4
     - +0.615
     - +0.610
     - +0.607
   * - +5
     - +0.741
     - +0.738
     - +0.732
   * - +6
     - +0.867
     - +0.863
     - +0.856
   * - +7
     - +0.993
     - +0.991
     - +0.980

.. list-table:: Trim figures
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - bit weights b0, b1, b2, sign (LSB)
     - 0.128, 0.256, 0.513, -1.027
     - 0.130, 0.258, 0.510, -1.022
     - 0.126, 0.253, 0.509, -1.019
   * - steps, smallest and largest (LSB)
     - 0.126, 0.132
     - 0.120, 0.132
     - 0.124, 0.133
   * - step error at SENSE
     - 5.5%
     - 5.6%
     - 6.5%
   * - step error at the output
     - 5.0%
     - 16.9%
     - 5.8%
   * - largest difference between the views
     - 0.23 LSB
     - 0.41 LSB
     - 0.26 LSB
   * - largest switch drop
     - 11.7 mV
     - 17.3 mV
     - 9.9 mV
   * - settling after a whole-word change
     - 0.92 ns
     - 0.82 ns
     - 0.85 ns

The steps at the output are short at slow because the main cascode has little headroom there. Both views,
the sizes and the attempts are discussed in doc/notes/trim-steps.rst.

Comparator
----------

``benches/comparator.sp`` drives SENSE and SENSEREF of odec_comparator with the cell and reference currents
(1.27 mA each) and 300 fF and 50 fF of sense line capacitance, and takes the tail bias from VBT of
odec_bias. The input ``vin`` is SENSE - SENSEREF at the nominal 200 ohm, set as a current difference, so
the sense resistors' mismatch counts as offset. CALCLK is a parameter, ``calclk``, whose default of 250 MHz
is the calibration clock of ``benches/inl.sp``.

* The offset is found by a binary search over +-20 mV in 12 steps. Each step is a transient of two
  evaluations, and the decision of the second one sets the next input. The search runs with SWAP low
  (``offset_mv``) and high (``offset_swapped_mv``), where the decision is inverted, and
  ``offset_residual_mv`` is their mean, the part that the swapped search of the logic cannot cancel.
* The noise is an estimate from ``.noise`` of the preamplifier with the StrongARM in reset: the noise at
  its differential output, integrated from 10 kHz to 100 GHz, over its gain from SENSE - SENSEREF at
  10 kHz. ngspice has no periodic noise analysis, so the StrongARM's own noise and the sampling are left
  out. The bench sets ``.option sparse`` because KLU gives wrong ``.noise`` results.
* The decision time runs from the falling CALCLK edge to CMPOUT crossing half the supply, with the input
  1.5 mV either side of the trip point found by the search, in both directions.

The StrongARM input pair was widened from 4 um to 48 um for the offset at fast
(doc/notes/comparator-offset-fast.rst). With it, over five fixed-seed samples at each corner at a 250 MHz
CALCLK (``signoff sim signoff/odec.toml comparator --corner C --samples 5``, schematic):

.. list-table:: Comparator, five fixed-seed samples at each corner
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - offset at 3 sigma about the mean
     - 5.4 mV
     - 5.1 mV
     - 8.1 mV
   * - noise estimate, nominal
     - 0.25 mV
     - 0.25 mV
     - 0.34 mV
   * - decision time, nominal
     - 0.49 ns
     - 0.90 ns
     - 0.33 ns

The table of the first circuit (4 um StrongARM pair, 100 MHz CALCLK) gave 3.3, 3.4 and 13.8 mV at 3 sigma,
with a nominal preamplifier gain of 4.8, 5.5 and 2.8 at typical, slow and fast.

Bias start-up
-------------

The figures of this section are from the earlier bench, which simulated odec_bias alone. The bench now ramps
the supply on the whole converter, with every load on the bias lines, and its figures and method are in
doc/notes/bias-startup-loads.rst (168, 189 and 153 ns at typical, slow and fast in the CI run of commit
d3f1aba).

odec_bias closes a loop through VBN, the cascode-gate branch, VBC and the reference leg's cascode, which
needs VBC before IREF can flow through the reference leg. The earlier ``benches/startup.sp`` ramped VDD and the 100 uA
reference from 0 V in 100 ns with every node at 0 V (``uic``), and ``meas/startup.py`` prints the time from
the start of the ramp until VBN and VBC stay within 1% of their final values. Each final value must match
the operating point of the closed loop within 1%, so a start-up into another state fails.

The loop gain is the product of two transfers, each with the loop broken at a line that drives only gates.
One instance has VBC forced by a source at its operating point, which gives VBC to VBN through the
reference leg; another has VBN forced, which gives VBN to VBC through the cascode-gate branch. The bench
prints ``loop_gain`` as minus their product at 1 Hz (positive for negative feedback) and its largest
magnitude up to 10 GHz.

.. list-table:: Bias start-up
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - VBN within 1%
     - 95 ns
     - 112 ns
     - 98 ns
   * - VBC within 1%
     - 93 ns
     - 124 ns
     - 110 ns
   * - VBN, VBC final
     - 0.498 V, 0.768 V
     - 0.568 V, 0.805 V
     - 0.427 V, 0.714 V
   * - loop gain at 1 Hz (largest)
     - 0.23 (0.23)
     - 0.18 (0.18)
     - 0.25 (0.25)
   * - supply current without IREF
     - 632 uA
     - 572 uA
     - 688 uA

The loop is negative feedback with a gain well under one at every frequency, so it settles with the
ramp. The supply current exceeds the block's budget of 0.6 mA at typical and fast
(doc/notes/bias-supply-current.rst).
