Clock ripple on the output
==========================

With the code held, the differential output carries a ripple of about 40 mV peak to peak at the clock rate
(settle bench at typical with an ideal clock in place of odec_clock, scratch run). Every rising clock edge
kicks the slave latches' outputs, and so the switch gates, above VDD, and the switch source nodes follow. The
ripple is the same for every code, so it falls on the clock frequency and its harmonics, outside the first
Nyquist zone, but it would hide any settling or glitch measurement against a fixed final level.

The benches therefore read the level of a period a fifth of a period before the flip-flop clock edge, and the
settle and glitch measurements compare the output with its own settled waveform a whole number of periods
later at the same clock phase. The settle bench prints the ripple (``ripple_mv``) beside the settling time,
and the glitch bench prints the impulse against a plain ideal step as well (``impulse_raw_pvs``).

The switch driver that now sits between each slave latch and its switch pair keeps most of this kick off the
switch gates, and the ripple with the code held fell to 17 mV at typical (settle bench, schematic). The
benches still read each level a fifth of a period ahead of the flip-flop clock edge.
