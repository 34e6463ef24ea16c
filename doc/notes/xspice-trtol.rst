Calibration bench twice as slow with the d_cosim bridges
========================================================

With the calibration logic in the inl bench, ngspice printed "Reducing trtol to 1 for xspice 'A' devices" and
took 509 timepoints for three periods of the ramp where the same deck with the logic replaced by fixed
sources took 300. The reduced truncation tolerance applies to every analog device, not only to the bridges.

The inl bench sets ``.option xtrtol=7``, which keeps the default tolerance of the analog part (298 timepoints
for the same periods). The bridges drive transistor inverters with 50 ps edges, so the analog step control
still sees every logic transition.
