Flip-flop clock collapses at the slow corner
============================================

With the real flip-flop loads (88 fF on CK and 104 fF on CKB of every MSB flip-flop), the clock tree's trunk
swings only 0.07 to 0.84 V at the slow corner, and the flip-flops' clock pins only 0.53 V, so no rising edge
reaches them at 4 GHz. The first tree had been sized for 12 fF leaves, and the second one, with leaves sized
at a fanout of 3 and a 20 um trunk, still has edges too slow for a 125 ps half period at ss, 1.08 V and -20 C.
At typical the edges are 53 ps from 10 to 90% and the clock takes 20.9 mW, against 7 mW in the plan.

The replica is a chain of inverters, because stages built from the decoder's AOI gate did not pass a 4 GHz
clock. It tracks the decoder within 13% at typical and 18% at the fast corner. Every 4 GS/s row at the slow corner is
therefore open (the inl bench, clocked at 500 MHz, works there), and the clock tree, the flip-flops' clock load and the replica are the next work on the clock.

The switch driver made the flip-flop clock pins lighter, and the leaf drivers and trunk were scaled down with
them to hold the power row, so the tree is no faster at the slow corner than before. The settle and convert
benches at ss, 1.08 V and -20 C still see fewer than four rising edges at the flip-flops (signoff sim and the CI
run of commit b76495d, schematic).
