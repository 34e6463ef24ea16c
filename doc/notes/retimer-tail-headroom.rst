Retimer tails in triode at the slow corner
==========================================

The retimer stack is tail, clock switch, input device and load. The input device's gate is at most VDD and
needs about 0.75 V of gate-source voltage at ss, 1.08 V and -20 C, so the tails' drains sit at 0.15 to
0.18 V against the 0.25 V that a saturated tail needs. Widening the devices only reached 0.22 V and slowed
the flip-flop from 64 ps to 70 to 90 ps.

The tails are left in triode at the slow corner, where they carry about 8% less current. The retimer
needs no current accuracy, and its output swing at ss (0.47 V) still turns the off switch fully off.

The switch driver added after the slave has no clock switch in its stack (tail, input pair and load), so
its tail keeps more headroom than the latches' at the slow corner. It has not been simulated at the slow
corner yet.
