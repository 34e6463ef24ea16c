Code errors that follow the size of the previous step
=====================================================

The convert bench at typical (4 GS/s) reads code errors of up to 1.4 LSB at the end of the period, and each
error is close to 5% of the step from the previous code with the opposite sign: code 26 after 53 reads
1.4 LSB low, code 37 after 0 reads 1.3 LSB high. The output does not settle within one period. It overshoots
by about 10% at 140 ps after the flip-flop clock edge and then creeps to its final value with a time constant
of roughly 100 ps.

When a cell switches, its switch source node rises by about 50 mV, because the new on switch follows its gate,
which the retimer's slave latch kicks above VDD as the clock rises, and then settles with the latch's load RC.
The summing node below the cascode follows the same slow recovery. Three changes were tried, each in one
convert run at typical (scratch decks, not committed): the cascodes back at 64 um and 0.13 um (39 wrong codes),
the slave latch at twice the current with half the load resistor (37), both together (31, with full scale 2.4%
low), and units twice as long at the same W/L (43), against 46 with the design as it stands. None of them
removes the tail, so the cause is not yet pinned down, and the row stays open.
