Bench searches in ngspice control loops
=======================================

Three ngspice behaviours broke the first comparator and trim benches without an error message.

* A source with both a ``dc`` value and a ``pwl`` waveform takes the ``dc`` value in an operating point and
  the waveform in a transient. The first offset search altered the ``dc`` value between transients, so
  every transient saw the same waveform and the search ran to its limit. The search input is now a
  ``dc``-only source, and the alternating input of the decision run is a second source whose waveform is
  zero unless ``alternate`` is set.
* ``let`` writes to the current plot, and a name that is not found there is read from the const plot. A
  loop variable updated after a transient was therefore read back at its old value in the next pass. The
  loops copy each result into a control variable, drop the transient's plot (``destroy all``) and return
  to the const plot before they update their state.
* In ``let x = a > b / 2`` the comparison does not give 0 or 1. The benches compare only inside ``if``.
