Switch source node at the slow corner
=====================================

The plan gave the switch pairs 0.12 V of overdrive with their common source near 0.44 V at the slow corner.
At ss, 1.08 V and -20 C, with the source lifted above the substrate, the sg13_lv switch has a threshold near
0.52 V. With 330 um of switch drain on each output (5.25 um a unit) the on switch needs 0.73 V of gate drive
at 1.27 mA, so its source sits at 0.35 V, and reaching 0.44 V would take about 100 um a switch, 2.4 times
the output capacitance.

The switches keep the planned output capacitance. The cascode gate is set so that the unit drains sit at
about 0.23 V at typical and 0.20 V at the slow corner, which leaves the cell cascode about 0.13 V there. The
reference leg of odec_bias is cascoded in the same way, so the mirror ratio holds. With cascodes of 0.13 um
the full scale at the slow corner was 1.8% low in a DC operating point of bias, core and termination (a
scratch deck, not committed); with 0.25 um cascodes of twice the width it is 0.4% low in the same deck.

The switches are now 3.5 um a unit (28 um for an MSB cell), because their source capacitance and the charge
moved there at each change set the settling at the end of the period (doc/notes/output-tail-after-steps.rst).
In a DC operating point of bias and core at ss, 1.08 V and -20 C (scratch deck, schematic), the common source sits at 0.28 V against
0.33 V at 5.25 um a unit, so the MSB cascode keeps 0.107 V, and the unit drains sit 37 mV below the
reference cell's (24 mV before). Full scale is 9.88 mA there in the same operating point.
