Cal switch in place of the cal cascode
======================================

To take the second full-size cascode off the summing node, the main cascode gate was tied to VBC and the
cal cascode replaced by a 16 um switch whose gate went to VDD in calibration, with an equal device ahead of
the reference cell. The switch was meant to lift the summing node far enough to cut the main cascode off.

It did not. In DC operating points of bias and core with the sense resistors (scratch deck, schematic), the
summing node rose only to 0.39 V at typical and 0.27 V at slow, where VBC is 0.80 V, so the main cascode
still conducted into the switch pair. The cell under calibration delivered 1.33 mA to SENSE against 1.43 mA
from the reference cell at typical and 1.03 against 1.45 mA at slow (7% and 29% lost), and 1.37 against
1.38 mA at fast. A wider switch would gain about 0.05 V, not the 0.2 V that the slow corner needs.

The cal cascode was kept, at the width of the main cascode, so that the summing node sits at the same
voltage in both modes, and the main cascode gate line got its decoupling and a wider pull-up instead
(doc/notes/output-tail-after-steps.rst).
