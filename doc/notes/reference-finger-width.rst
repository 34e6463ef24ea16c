Full scale 11% high from the reference finger width
===================================================

The reference device of odec_bias was first drawn at 6.3 um, exactly 100/158.7 of a 10 um unit, in two
fingers of 3.15 um against the units' 5 um fingers. A DC run of bias, core and termination gave 11.1 mA of
full scale at all three corners, because the narrower fingers carry more current per micron.

The reference width is set in simulation to 6.8 um, which gives 9.98 mA at typical, 9.90 mA at the slow
corner and 10.01 mA at the fast one with the switches on.
