Full scale 11% high from the reference finger width
===================================================

The reference device of odec_bias was first drawn at 6.3 um, exactly 100/158.7 of a 10 um unit, in two
fingers of 3.15 um against the units' 5 um fingers. A DC operating point of bias, core and termination with
every switch on the OUTP side (a scratch deck, not committed) gave 11.1 mA of full scale at all three corners,
because the narrower fingers carry more current per micron.

The reference width is set to 6.8 um. With the cascodes at 0.25 um the same operating point gives 10.03 mA at
typical, 9.96 mA at the slow corner and 10.04 mA at the fast one. The convert bench prints the full scale of
every run it makes (``fullscale_ma``).
