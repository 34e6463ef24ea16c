Design review
=============

The plan was read against the specification by reviewers who had no part in it and who worked concrete
cases through it without simulating. The faults below were shown with a failing case, and each fix is in
the architecture. A second reading of the plan added R8 to R10. The last column names the test or run that
covers each one; where that run has not been made yet, the entry says so. The figures of these runs are in
the README's table of results and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Full-scale step at the slow corner. The ten switch pairs put 0.22 to 0.28 pF of drain on each
       output, tau reached 14 to 15 ps and the settling chain 205 to 214 ps against 200 ps.
     - serious
     - Output node budgeted at 250 fF. Settling is timed from the flip-flops' clock edge that updates
       the switches.
     - settle bench at the slow corner, which prints ``outp_cap_ff`` beside ``settle_ps``.
   * - R2
     - Convert at slow against fast. The parity bit needs three XOR levels and the thermometer two, so
       the decoder spread exceeded the 250 ps period and mixed words were latched.
     - serious
     - Wave-pipelined decoder with every output through the same depth, and a flip-flop clock taken
       through a replica of the input buffer and decoder.
     - decoder bench (``make decoder``) with every output's latency and the replica's at each corner;
       convert at all three corners; ``make launch`` steps the data launch by 10 ps at every corner out
       to the first failing launch on each side.
   * - R3
     - Glitch at slow, 7 to 8. One retimer design for gate loads of 94 to 12 fF made the binary cells
       switch 12 to 22 ps before the MSB cell, about 1.1 pV.s against 1 pV.s.
     - serious
     - Retimer tail current and load resistor scale with the switch-gate load, so every cell has the
       same RC.
     - glitch bench, which prints each cell's delay from its flip-flop clock to its switch-gate
       crossing (``delay_*_ps``) and their spread; glitch at every corner.
   * - R4
     - Power at typical. Gate edges into the MSB switches and a CML clock line to twenty clock pairs
       brought the CML current to 40 to 50 mA and the total to 70 to 78 mW.
     - serious
     - Tails derived from their loads, and a CMOS clock from the replica tree in place of a CML clock
       buffer. Budget 50 mW against 80.
     - power bench at typical.
   * - R5
     - CI time. The inl bench at 4 GHz took 37,000 timepoints a run, and the whole run passed
       240 CPU-minutes.
     - serious for the 30-minute aim
     - The inl ramps run on a 500 MHz clock of their own, one edge a code.
     - the inl bench prints its timepoints (19,816 in one run at typical, which took 26 minutes while
       sharing the machine); the README records the wall time of the CI run.
   * - R6
     - Calibration at the fast corner with rppd at bcs. A 15 mV comparator offset is 0.52 LSB there,
       and one search needed +0.86 LSB against a +7/8 LSB range.
     - minor
     - Comparator offset under 10 mV at 3 sigma, which leaves 0.18 LSB of range.
     - logic bench cases around the model. Not run yet, because the logic bench is not built.
   * - R7
     - Stretch rows at 5 GS/s, slow. The old settling chain could not meet 160 ps.
     - minor
     - With R1 and R2 the chain is 135 ps against 160 ps. The rows stay stretch rows.
     - the stretch rows as the sign-off run prints them.
   * - R8
     - Every row passes with the wrong full scale or with OUTP and OUTN exchanged, because convert
       judges each code against the endpoint line of the same run, and the other rows are relative.
     - serious
     - convert also measures the signed full-scale current (from the differential step and the
       termination, read on a replica in the bench) and counts all 64 codes wrong unless it is
       positive and within 2% of 10 mA.
     - convert at every corner; tests of ``meas/convert.py`` at 8 mA and with the outputs exchanged.
   * - R9
     - Trim sources and switch pairs not planned in common centroid. LVS cannot see a unit of one MSB
       cell exchanged with a unit of another, and extraction has no process gradient.
     - serious
     - The trim sources and the two halves of each switch pair are to be drawn symmetric about common
       centres, and a layout check is to compare the centroids of every matched group.
     - not built yet: the core is not drawn, and the case stands in ``signoff/pending``.
   * - R10
     - The polarity of CMPOUT with SWAP set was undefined between comparator and logic. With both
       designers following the port table, search B ran the wrong way.
     - serious
     - CMPOUT inverts when SWAP is high (the swap acts at the comparator inputs only), and odec_cal
       takes each decision as CMPOUT xor SWAP. The port table says so.
     - the inl bench, whose calibration runs the comparator and the logic together in the transient.
       The real-number model is not built yet and must make the same inversion.

First circuit
-------------

The first complete circuit was read block by block and simulated on the schematic at the corners named in
each case. Each finding below carries its fix or its state.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Convert at typical. A full-scale step was 2.0 LSB off at the convert sampling point, 200 ps after
       the flip-flop clock edge, so 46 codes failed. The switch common source and the summing node moved
       with the switch gates and drew their charge through the on switch.
     - serious
     - A switch driver after the slave latch, switches at 3.5 um a unit, cascodes halved, the master at
       full current (doc/notes/output-tail-after-steps.rst), then a lower VBC with a replica switch in the
       reference leg and the slave at 175 uA a unit for the slow corner
       (doc/notes/slow-corner-settling.rst). The step is 0.12 and 0.10 LSB off at typical on the extracted
       core (signoff sim).
     - the settle bench prints the step's error at the sampling point in each direction
       (``step_error_*``) and the move ahead of the step (``step_precursor_lsb``); convert at every
       corner; settling at slow.
   * - F2
     - Every 4 GS/s row at slow. The flip-flop clock swings 0.53 V at ss, 1.08 V, -20 C, and the decoder
       spread is 70, 139 and 52 ps at typical, slow and fast against 60 ps.
     - serious
     - Clock fixed, decoder spread not. A replica chain with cross-coupled pairs of a sixth of each stage
       holds half duty at every corner, and larger trunk and leaves swing the pins -0.003 to 1.12 V at
       slow with 71 and 63 ps edges and 2.6 ps of skew (doc/notes/clock-slow-corner.rst). With real
       flip-flops as its load the decoder spread reads 77, 219 and 52 ps, and its power and the clock's
       are 10.0 and 21.8 mW at typical against 10.0 and 15.2 mW before. The decoder spread is open. Its
       causes (splitter rails 22 to 40 ps apart at slow, XOR pulses when two Gray bits of one XOR change
       together, and/or terms built differently on the two rails) and the attempts on it are in
       doc/notes/decoder-spread.rst. Symmetric multiplexers in the thermometer brought the spread at slow
       to 142 ps at 13.5 mW against 10.0 mW, and were not taken. Two second timing points inside the
       decoder (flip-flops in place of the input splitters, and flip-flops behind level 2 on the trunk
       edge) were simulated and failed at slow, so no change of architecture was made. Once the retimers
       gave power back (F4) the multiplexers were taken: spread 64.7, 134.2 and 39.4 ps, convert with no
       wrong code at every corner at tlaunch 158 ps (signoff sim, extracted core), power 75.7 mW. The
       spread at slow stays over the 60 ps budget.
     - decoder bench at every corner (``make decoder``, signoff sim, schematic), which prints the spread,
       the spread within one word pair, the latencies, the window offset and the flip-flop bits read wrong;
       convert at every corner (no wrong code in the CI run of commit 7eea273, extracted core, where
       before the multiplexers it read 64 wrong codes at slow from mixed words); make launch.
   * - F3
     - Clock kick. With a code held, the output carried 57 mV of ripple at the clock rate.
     - moderate
     - The switch driver keeps the slave's kick off the switch gates. 14 mV at typical (signoff sim,
       schematic core without wire estimates).
     - settle prints ``ripple_mv``.
   * - F4
     - Power at typical, 72.3 mW against 80 mW before the fixes of F1 and F2 add current.
     - moderate
     - The power bench gives each kind of block its own supply and prints its share. With the clock tree
       of F2 and the slow-corner repair of C1 the converter took 90.7 mW at typical (retimers 42.9, clock
       22.2). The master and slave latches are now 0.6 of their widths and currents with their loads in
       proportion, the switch driver's input pair 0.6 of its width, and the leaf drivers follow the lighter
       clock pins (doc/notes/retimer-power.rst). The converter takes 73.0 mW at typical: retimers 29.7,
       clock 17.5, decoder 9.5, output 12.1, comparator with the reference cell 1.8, trim sources 1.6,
       bias 0.8 (``signoff sim signoff/odec.toml power --corner typical``, extracted core). Settling at slow
       reads 177 ps with the clock tree, and convert reads no wrong code at typical and fast (signoff sim,
       extracted core). With the thermometer multiplexers of F2 in the decoder (12.2 mW) the CI run of
       commit 7eea273 read 75.7 mW, and every transistor row met at every corner except trim_step_error
       at slow.
     - power bench at typical (``total_mw`` and one figure for each block).
   * - F5
     - CI time, 3,941 s against the 30-minute aim, mostly fifteen inl runs of about 20,000 timepoints.
     - serious for landing
     - The inl bench ramps on a 2 GHz clock of its own (4,658 timepoints for the first ramp against 6,991
       at 500 MHz, levels within 0.014 LSB of the 500 MHz run at typical) and calibrates at 250 MHz
       instead of 100 MHz. Timepoints are spent after each source corner, so the ramp rate and not the
       length of the calibration sets the cost. The CI run of commit 4ce32a9 took 5,765 s with the extracted
       core, against 45 minutes; with all eight cores busy an inl run at slow took over 30 minutes, so six
       of its fifteen runs timed out there and the bench's time-out is now 60 minutes. The benches now
       simulate the extracted core with its parallel fingers merged (886 transistors to 189, the same
       transient within 1.2 nV at typical; doc/notes/inl-run-cost.rst). The CI run of commit 7eea273 took
       3,824 s, inl 72% of the bench time. The inl bench now holds only the blocks that set the static
       transfer and take part in calibration, with the switch drivers fed at slave levels, one code every
       2 ns and a raised-cosine CALCLK, which took a run from 13,400 to 16,500 timepoints on about 1,160 devices
       to 5,900 on about 510 at reltol 1e-3, and 12,500 to 13,800 at the reltol 1e-4 that G6 needed.
       The CI run of commit d3f1aba took 2,630 s and 13,957 CPU-seconds in all, the inl runs 8,671 s of
       summed wall time against 19,233 s.
     - the CI wall time and CPU time in the README.
   * - F6
     - Settling, second period. Each MSB main-cascode gate reached VBC through a 2 um PMOS, about 1 kohm at
       1 GHz, so the gate followed the summing node.
     - moderate
     - 1 pF of MIM on each CM line in odec_core and a 20 um pull-up in odec_caldrv. The step is 0.00 LSB
       off one period after it at typical and slow (signoff sim, extracted core).
     - settle (``step_error_*_next_lsb``) at typical and slow.
   * - F7
     - Trim range at slow. The 2 um sign switch drops 90 mV, steps come out at 0.084 to 0.39 LSB against
       0.125 to 0.5, and code 0 sits 0.06 to 0.14 LSB below the reference cell.
     - moderate
     - Switches of 16, 8, 4 and 2.5 um, the 2/8 and 1/8 sources as stacks of unit-width fingers, and the
       trim sources at 1.1 units to make up for the part of every switched current that the summing node
       takes. The sign unit is a plain array unit with a tenth of a unit beside it (four 5.2 um fingers in
       series), and the 4/8 source is 5.6 um, so that every step holds within 10% at every corner after the
       VBC change of C1. Code 0 sits 0.09 to 0.10 LSB above the reference cell (doc/notes/trim-steps.rst).
     - the trim bench (``trim_step_error``, ``trim_range_low``, ``trim_range_high``,
       ``trim_switch_drop``) at every corner, schematic; figures in doc/calibration_benches.rst.
   * - F8
     - Bench clock level. clock.inc drives 0.3 Vpp differential at the pins against 0.6 Vpp in the ports
       table, and tlaunch was centred at that level.
     - moderate
     - clock.inc and the inl bench's clock drive 0.6 Vpp differential at the pins, and tlaunch was 173 ps in
       every bench, which put the sampling edge 0.1 ps before the window centre at typical, about 6 ps
       after it at slow and 3 ps before it at fast. With the thermometer multiplexers of the decoder the
       edge fell 9.9, 21.7 and 7.8 ps before the centre at typical, slow and fast, so tlaunch is now
       158 ps, where convert at slow reads no wrong code (0.32 LSB at worst; 0.30 LSB at 150 ps). That
       launch was 20 ps short of the first failing one at slow, so tlaunch is now 133 ps, the centre of
       the 98 to 168 ps that every corner passed before L1.
     - decoder bench (``window_offset_ps``) at every corner; make launch at every corner, whose windows
       and convert at 133 ps are in the README (extracted core).
   * - F9
     - The inl bench never applies the calibration reset with CALCLK running, so the logic starts idle only
       because Verilator zeroes its registers.
     - moderate
     - The inl bench starts CALCLK before reset falls and holds reset over its first two rising edges,
       and the ports table says that CALCLK must run during reset.
     - inl bench; the Icarus reset test is not built.

Switch driver
-------------

The switch driver added to odec_retimer, with the narrower switches, halved cascodes, CM decoupling and
rescaled clock leaves that came with it, was read by a reviewer who had no part in it, with DC operating
points and scratch transients on the schematic. The driver's stack, its full switching at every corner, the
off-switch leakage (at most 0.15 LSB of full scale), the output low level at slow (0.822 V against 0.818 V)
and the calibration pull-down of the 1 pF CM lines were found right.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Settling at slow with an ideal flip-flop clock. A full-scale step is 0.72 and 0.70 LSB off at the
       end of its period and settles in 214 ps, because the slave tail is in triode (0.17 V) and the slave
       output still rises by 24 mV over the last 75 ps, which the driver passes on.
     - serious
     - The cell cascodes kept 0.105 V at slow and passed the switch source's dip to the summing node. VBC
       is lower and a replica switch in odec_bias's reference leg keeps full scale, and the slave runs at
       175 uA a unit: 0.35 and 0.31 LSB with an ideal clock (scratch, schematic); 0.88 and 0.80 LSB with
       the clock tree and the extracted core, where the decoder spread latches mixed words
       (doc/notes/slow-corner-settling.rst).
     - settle at slow.
   * - C2
     - The flip-flop clock at slow. CKM1 stays near 0 V through the settle bench, so every retimer tail is
       starved. Scaling the leaves to the lighter pins keeps their fanout and cannot mend it.
     - serious
     - The clock tree of F2 swings the pins rail to rail at slow.
     - decoder bench at slow; convert at slow; settle, glitch and sfdr at slow not run yet.
   * - C3
     - Calibration after a cell leaves it. Recharging its 1 pF CM line pulls VBC down 75 mV at slow (34 mV
       before), and SENSE minus SENSEREF is off by 1.47 mV at the first decision, about 0.35 of a trim
       step, 0.90 mV 10 ns later.
     - minor
     - Not fixed in the circuit. At a 250 MHz CALCLK the recharge of the last cell's CM line left the
       second ramp of the inl bench 0.5 LSB low at its start and 0.27 LSB high at its end at slow, so the
       bench now waits 150 ns after calibration before it (inl 0.070 LSB after calibration at slow, no
       mismatch, signoff sim). Calibration itself read every cell alike, so the decisions were not
       visibly disturbed; the datasheet must ask for the same wait after done.
     - inl at every corner.
   * - C4
     - Comments gave the driver swing as 0.35 V and the off-switch leakage as 0.7% and 1.3%, where DC
       operating points give 0.41 V and 0.16% and 0.24%.
     - minor
     - Comments and notes corrected.
     - none needed.

Corners landing
---------------

The circuit of commit 35ec7bf, with the core drawn and extracted, was read again where it had changed and run
at corners inside the specified range that the locked three do not reach, at the data launches either side
of the benches' own, and in the inl bench with an offset at the comparator input. The drawn core, the
centroid pattern, the finger merger, the search of the calibration logic and the sfdr, inl and power
measurements were found right.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Slow transistors at 85 C and 1.08 V. The off switches carry 1.8% of full scale in DC against 0.5% at
       -20 C, full scale in operation is 9.11 mA, and a full-scale step is 0.87 LSB short 200 ps after the
       edge (settle 213.9 ps). The core bench drove the off gates at VDD - 0.5 V and read 10.04 mA.
     - serious
     - Open. A driver tail line (VBD) whose current follows a poly replica and rises with temperature
       brought slow_hot to 9.794 mA and 184.0 ps, but left full scale 2.06% low and narrowed the margin at
       the locked slow corner, so it is not in the circuit (doc/notes/switch-drive.rst). The core bench now
       drives the switch gates from real drivers and prints the off side: 0.23, 0.44 and 0.37% at typical,
       slow and fast.
     - convert and settle at slow_hot, rows of signoff/odec_crossed.toml in CI, listed in signoff/pending;
       core bench (``offside_pct``).
   * - G2
     - Slow transistors with bcs passives, 1.08 V, -20 C. The driver swing falls to 0.277 V, the off
       switches carry 2.2% in DC, and a full-scale step is 0.58 / 0.52 LSB short 200 ps after the edge
       (settle 203.4 ps).
     - serious
     - Open, with G1. With the VBD line the flip-flop clock at this corner runs at half rate for its first
       2.95 ns, which the measurements refuse.
     - convert and settle at slow_fast_passives, rows of signoff/odec_crossed.toml in CI, listed in
       signoff/pending.
   * - G3
     - Convert's alignment at 85 C. The script counted latency from the first flip-flop clock edge and
       printed 64 wrong codes and a negative full scale.
     - moderate
     - Every post step pairs each flip-flop clock edge with the pin period that made it, prints the clock's
       insertion delay and latency, and fails a record that fits no pairing. The flip-flop clock drops its
       first two pin edges at slow_hot while it starts, and the insertion delay is 427 ps there against
       423 ps at slow (doc/notes/measurement-alignment.rst).
     - tests of meas/ with the flip-flop clock starting one and two periods late; convert at slow_hot reads
       9.117 mA, no code more than 0.315 LSB off its line (signoff sim, commit 1a0609d).
   * - G4
     - Start-up of odec_bias was simulated without the loads on its lines.
     - moderate
     - The startup bench ramps the supply on the whole converter, every node from 0 V
       (doc/notes/bias-startup-loads.rst).
     - startup bench at every corner.
   * - G5
     - Data window at slow: the benches' 158 ps launch sat within 20 ps of the late edge.
     - moderate
     - ``make launch`` steps the launch by 10 ps at every corner until it fails on each side. The windows
       are in the README, and every bench launches at 133 ps, 35 ps or more inside the window of every
       corner.
     - make launch, once, results in the README.
   * - G6
     - The calibration transient stopped with a timestep too small at a comparator decision, and the
       latch's kickback moved SENSE - SENSEREF by 3.7 mV during a decision.
     - serious for CI
     - Partly fixed. The stop reproduced on the failing CI sample and, with looser tolerances, on the
       present inl bench. Newton fails at every step size from the last accepted point, which closes a long
       step over a fast regeneration, and any change of the timestep sequence passes it. The inl bench runs
       at reltol 1e-4, where its fifteen runs finished at every corner; with the isolation stage below one
       CI run still stopped at fast, so the cause is not removed (doc/notes/calibration-numeric-stop.rst).
       An isolation stage between preamplifier and latch held the kick under 0.3 mV but was taken back out
       (doc/notes/comparator-kickback.rst), so the kick is open.
     - inl at every corner with mismatch; the inl bench with ``sense_offset`` at values around a trip point;
       comparator bench.

Comparator isolation stage
--------------------------

The isolation stage between the comparator's preamplifier and latch (G6), since taken back out of the
circuit, was read by a reviewer who had no part in it, with the comparator bench at every corner and scratch decks of the comparator and odec_bias,
schematic, nominal devices unless a row says otherwise. The offset, noise, decision time and kick of the
design note were reproduced, the offset that the stage adds was found small (0.59 mV at slow and 0.99 mV
at fast at one sigma, 20 seeds, against 1.51 and 1.79 mV of the preamplifier), CMPOUT keeps its polarity,
the stage's outputs recover within 3.4 mV by the falling edge, and the stage adds exactly its tail current
(0.27 mW at fast). Not checked: the inl bench with the new stage, the cases below with mismatch, and the
crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - A large input leaks into the next decision, as in odec_cal's searches, where SWAP toggles and the
       trial steps shrink. At slow, after 17.4 mV with SW high, a 1.59 mV decision with SW low comes out
       wrong (the latch inputs read +7.3 mV against -16.9 mV settled); the comparator before the change
       got it right there and wrong after 19.5 mV. At typical, after -49.9 mV, a 1.48 mV decision is wrong with the stage
       and right without it. The swap switches (2 um PMOS) and the stage's outputs with their MIM
       capacitors form two slow poles; the bandwidth to the latch inputs is 0.20 GHz at slow. The
       comparator bench steps its input by 3 mV only, so it cannot see this.
     - moderate
     - Open. The stage was taken back out, but the comparator of commit d5e80bd, which the circuit
       keeps, still decides wrong after 19.5 mV at slow. Swap switches of 8 um gave no wrong decision after inputs up to 54.5 mV at slow and 49.9 mV
       at typical, with decision times of 0.638, 0.384 and 0.273 ns and kick of 0.067, 0.157 and 0.313 mV
       at slow, typical and fast (reviewer's scratch decks), but their offset with mismatch and the inl
       bench on them were not run. The comparator bench should add a decision after a large, opposite,
       swapped input.
     - not covered yet; inl at every corner shows the trims that calibration reaches.
   * - K2
     - The design note says the stage's pair stays in saturation. During the ±1.5 mV decisions at fast its
       Vds falls to 0.296 V, 61 mV into triode, and the preamplifier pair keeps 88 mV above its Vdsat, not
       0.26 V (that is its Vds).
     - minor
     - The note is corrected, and the stage was taken back out.
     - none needed.
   * - K3
     - The stage's tail sits 17 mV from triode at slow and carries 147 uA against 166 uA in the
       preamplifier's identical tail.
     - minor
     - The stage was taken back out.
     - none needed.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Ramp at slow: a D0 change, then D1, leaves L0 a runt, so codes 8k+5 and 8k+2 read one LSB off.
     - serious
     - D1 and D0 paths to level 2 at twice their widths.
     - convert, with a ramp 0..63..0.
   * - L2
     - The ports table did not say where the clock's 0.6 Vpp is taken; 0.3 Vpp at the pins stops the clock at slow.
     - minor
     - Ports table gives the level at the pins.
     - scratch transient at slow.
