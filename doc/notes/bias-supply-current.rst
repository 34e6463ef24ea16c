Bias current above its budget
=============================

odec_bias draws 572 uA from VDD at slow, 632 uA at typical and 688 uA at fast, not counting the 100 uA
reference, against a budget of 0.6 mA (startup bench, ``bias_supply_ua``, operating point at each corner,
schematic). The cascode-gate branch runs two legs of 200 uA so that VBC recovers from kickback within a few
nanoseconds (doc/notes/bias-startup-kick.rst), and the tail branch runs two legs of about 95 uA. The
currents rise with the corner because each branch mirrors VBN into a PMOS diode.

Not fixed yet. The start-up itself holds at every corner, and the branch currents were set by the
settling of VBC after kickback, which only the full-chip benches show. Halving the cascode-gate legs would
meet the budget, and must then be checked with the settle and inl benches.
