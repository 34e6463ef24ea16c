Slow drift of the bias lines at the start of every bench
========================================================

The first convert runs showed code errors of up to 0.85 LSB that followed the time in the record, not the
code. The operating point left the retimers metastable, with both switches of every pair half on. When the
clock started, every switch source node moved by about 0.15 V and kicked VBC by 30 mV through the cascodes'
overlap capacitance. VBC (about 6 kohm behind 1.7 pF) and VBN (behind a 2 kohm filter resistor) then took
tens of nanoseconds to recover, which is longer than the whole record.

The benches now start every flip-flop in the state of code 0 (benches/start.inc), so the operating point is
the running state. odec_bias also runs its cascode-gate branch at 200 uA with a smaller resistor and puts
about 5 pF on VBN and VBC, so the remaining kickback settles within a few nanoseconds.
