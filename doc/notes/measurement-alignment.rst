Measurement alignment to the stimulus
=====================================

The convert, settle, glitch and sfdr benches drive ``odec_top`` with a CML clock whose rising edge n crosses
at the pins at n periods plus 12.5 ps (the middle of the sources' 25 ps ramp), and launch word n at n periods
plus tlaunch. Their post steps share ``align()`` in ``meas/common.py``, which pairs the rising edges of the
flip-flop clock (``v(xdut.ckm1)``) with the pin periods that made them and with the words that they sample.

Pairing
-------

The output is read a fifth of a period ahead of every flip-flop edge, so each reading holds the word sampled
by the edge before it. For every pairing that the record can hold, the readings of the bench's words are
fitted with a straight line against their codes, and the pairing with the smallest rms error is taken. Every
pairing is tried, from the one that puts the first flip-flop edge at the first pin edge to the last one that
still keeps the bench's words inside the record, so no latency range has to be set for a corner.

The record holds only the flip-flop clock, and that clock can drop its first edges while it starts. A clock
that starts one period late and a clock path one period longer therefore give the same record. The clock
path replicates the input buffer and the decoder but not the launch delay, so the first flip-flop edge that
can sample a word is the one made by the pin edge after its launch. The pairing is read that way, and a
longer latency is taken only when the output shows that a later edge samples the word. The clock's own
nodes confirm this reading at slow and slow_hot (see below).

These checks make a record an error rather than a figure:

* The flip-flop clock has fewer than four rising edges, or misses or adds an edge after it starts.
* The best pairing is more than 2 LSB rms or more than 16 LSB at its worst word off its line. A working
  converter reads within a fraction of an LSB, and a wrong pairing tens of LSB off.
* The record is too short for the bench's words at every pairing.
* The output falls as the code rises, except in convert, which then counts all 64 codes wrong.

Every aligned bench prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``latency_periods``
     - periods from a word's launch to the pin edge whose flip-flop edge samples it
   * - ``insertion_ps``
     - flip-flop edge less the pin edge that made it, median over the record
   * - ``clock_start_periods``
     - pin edges that passed before the first flip-flop edge
   * - ``fit_rms_lsb``
     - rms error of the readings against their line at the chosen pairing

Convert also prints ``off_line_codes``, the codes more than 0.5 LSB off the endpoint line whatever the full
scale. ``wrong_codes`` still counts all 64 codes when full scale is more than 2% off 10 mA.

Misreading at slow_hot
----------------------

``signoff sim signoff/odec_crossed.toml convert --corner slow_hot`` (commit d5e80bd, extracted core) printed
64 wrong codes, a worst error of 2688.8 LSB, a full scale of -0.149 mA and a latency of 3 periods. The post
step counted periods from the first flip-flop edge in the record and tried latencies of 0 to 4 periods. The
first flip-flop edge came at 953.7 ps at slow_hot against 715.0 ps at slow, and the words were sampled by
the edge one before the one that count gave them, outside the range that was tried.

The first edge is late because the clock drops start-up edges, not because its path is longer. A scratch
copy of the slow_hot convert deck, cut to 14 periods and saving the receiver output (``rxt``), two replica
stages (``q2t``, ``q4t``), the replica end (``rept``) and ``ckm1`` (extracted core), followed every pin edge
through the path. The pins cross at 13.2 ps plus whole periods, 0.7 ps after the middle of the sources' ramp.

.. list-table::
   :header-rows: 1

   * - Clock path
     - slow_hot
     - slow
   * - Pin to ``rxt``, ``q2t``, ``q4t``, ``rept``, ``ckm1`` from pin edge 10 on (ps)
     - 34.5, 192.2, 295.5, 343.0, 425.0
     - 34.9, 188.7, 291.7, 338.7, 420.8
   * - Pin edge 0
     - reaches ``q2t``, lost before ``q4t``
     - reaches ``q2t``, lost before ``q4t``
   * - Pin edge 1
     - reaches ``rept``, leaves -12.6 to +9.4 mV at ``ckm1``
     - first ``ckm1`` edge, 715.0 ps
   * - Pin edge 2
     - first ``ckm1`` edge, 953.7 ps
     -

The decoder bench agrees. It follows the path hop by hop and gives a clock latency of 429.6 ps at slow
(``signoff sim signoff/odec.toml decoder --corner slow``) and 431.6 ps at slow_hot (``signoff sim
cross/odec_cross.toml decoder --corner slow_hot``), both schematic, with the sampling edge 6.5 and 4.2 ps
ahead of the window centre. The insertion delay does not grow at 85 C, and every word is sampled by the edge
of the pin edge after its launch at typical, slow and slow_hot alike.

The settle, glitch and sfdr benches counted the same way, with shifts of 0 to 6 periods. At typical, slow and
slow_hot the right shift lies inside that range, so their earlier figures hold.

Runs
----

Each run is one ``signoff sim`` on commit 1a0609d, extracted core with the other blocks from their
schematics. The old post step (``meas/`` of commit d5e80bd) was run again on the same record, so both columns
read one simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Run
     - Old post step
     - New post step
   * - ``signoff sim signoff/odec_crossed.toml convert --corner slow_hot``
     - 64 wrong, worst 2688.8 LSB, -0.149 mA, latency 3
     - 64 wrong, none off the line, worst 0.315 LSB, 9.117 mA, latency 1, insertion 426.9 ps, clock 2
       periods late
   * - ``signoff sim signoff/odec.toml convert --corner typical --at fclk=4e9``
     - 0 wrong, worst 0.194 LSB, 9.975 mA, latency 1
     - 0 wrong, worst 0.194 LSB, 9.975 mA, latency 1, insertion 301.0 ps, clock on time
   * - ``signoff sim signoff/odec.toml convert --corner slow --at fclk=4e9``
     - 0 wrong, worst 0.325 LSB, 9.848 mA, latency 0
     - 0 wrong, worst 0.325 LSB, 9.848 mA, latency 1, insertion 423.3 ps, clock 1 period late
   * - ``signoff sim signoff/odec_crossed.toml settle --corner slow_hot``
     - 214.0 ps, -0.870 and -0.874 LSB
     - the same, insertion 427.1 ps, clock 2 periods late
   * - ``signoff sim signoff/odec.toml glitch --corner slow --at fclk=4e9``
     - 0.218 pV.s
     - the same, insertion 422.6 ps, clock 1 period late
   * - ``signoff sim signoff/odec.toml sfdr --corner slow --at fclk=4e9``
     - 43.3 dBc
     - the same, insertion 423.6 ps, clock 1 period late

At slow_hot every code lies within 0.32 LSB of the endpoint line, but full scale is 9.12 mA, 8.8% low, so
``convert_crossed`` counts all 64 codes wrong. That miss belongs to the circuit.

The ``decoder_slip`` fault was not simulated again. It inverts the one-unit binary cell for every word,
which leaves the best pairing about 1 LSB rms off its line, inside the fit limits, so the fault reads as
wrong codes and not as an error (``tests/test_meas.py`` holds that case).

Open
----

* The power bench averages over 128 flip-flop periods from its eighth flip-flop edge. Its figure does not
  depend on which word a period holds, so it is not aligned.
* The 5 GS/s rows and fast were not run with the new pairing.
