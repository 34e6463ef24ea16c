Wrong words at 5 GS/s, typical
==============================

On the circuit with the switch driver, the 5 GS/s stretch rows fail at typical while the fast corner passes.
In the CI run of commit b76495d (schematic) convert at 5 GS/s read all 64 codes wrong at typical, with full
scale 3.85 mA and the output moving to a different wrong level every period, against 0 wrong codes and a
worst error of 0.41 LSB at fast. sfdr at 5 GS/s reported the outputs as exchanged and glitch found no
crossing of cell 1's switch gates after the edge, both at typical. The flip-flop clock has every edge there,
so the flip-flops most likely latch mixed words, the decoder spread (70 ps at typical on the first circuit)
and the launch time of the benches (169 ps, set for 4 GS/s at the old clock level) leaving no window in a
200 ps period. This was not confirmed with the decoder bench, which was not run on this circuit. The rows
are stretch rows and gate nothing.

With the clock tree rebuilt for the slow corner, the bench clock at 0.6 Vpp and tlaunch at 173 ps,
``signoff sim signoff/odec.toml convert --corner typical --at fclk=5e9`` (schematic) reads 15 wrong codes, a
worst error of 0.76 LSB and 10.10 mA full scale. From the latencies of the decoder bench at 4 GHz, the sampling edge sits about 25 ps before the window
centre at 5 GHz, because tlaunch is centred for the 250 ps period. The codes were not traced further. At the slow
corner the same bench finds fewer than four rising edges at the flip-flops at 5 GHz.
