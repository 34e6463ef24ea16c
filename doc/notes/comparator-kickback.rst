Latch kickback on the sense lines
=================================

The isolation stage described here was in the circuit for one CI run and was taken back out. In that run
(commit c795e07, stopped before its end) one of the fifteen inl runs, fast sample 3, stopped with a timestep
too small at 410.7 ns during calibration, so inl and dnl could not be judged, and a review then showed a large
input leaking into the next decision (K1 in doc/design_review.rst). The comparator keeps the circuit of commit
d5e80bd, and its kick on the sense lines is open.

odec_comparator compares SENSE, which carries the cal cascode drains of seven MSB cells, against SENSEREF,
which carries the reference cell's. Both lines sit on 200 ohm to VDD, and one trim step is 19.8 uA, about
3.97 mV across 200 ohm, so anything that moves SENSE against SENSEREF while the latch decides moves the trip
point by a fraction of a trim step.

Cause
-----

When CALCLK falls, the StrongARM tail pulls the sources of its input pair to ground, the pair forms its
channel and then its drains fall. Both draw charge from the gates. With the 48 um pair on the preamplifier
outputs, that charge pulled prem and prep down by 265 mV at typical, 186 mV at slow and 308 mV at fast
through their 4.7 kohm loads. The preamplifier pair's drains sat only 0.21 V (typical) and 0.12 V (fast)
above its tail, so the drop took the pair into triode, and its gates followed. inp and inm, behind the swap
switches, fell by 82 mV at typical and 149 mV at fast. The common-mode current that this pulls through the
200 ohm resistors moves the two lines by different amounts, because SENSE carries 300 fF and SENSEREF 50 fF in
the comparator bench (seven cal cascode drains against one in the core). The figures come from a scratch
transient of the comparator bench's decision run with the inputs alternating 1.5 mV either side of zero, 5 ps
steps, schematic.

The comparator bench now prints ``kick_mv``, the largest move of SENSE - SENSEREF in evaluations 4 and 5 of
its decision run from its value at the CALCLK falling edge, up to the next rising edge. Before the change it
read 3.39 mV at typical, 1.06 mV at slow and 8.36 mV at fast, which at fast is more than five times the 1.5 mV
overdrive of that run. The move peaks 120 to 170 ps after the edge, while the latch regenerates.

Fix
---

An isolation stage is placed between the preamplifier and the latch: a second differential pair (4/0.8 um, one
unit of tail current from VBT, 4.7 kohm loads) whose outputs, latchm and latchp, drive the latch. The latch's
charge now lands on those nodes, where a 5.8 um square MIM capacitor on each side holds the drop to 114 to 222
mV. The stage's pair keeps 0.504 V across it at rest at fast against a Vdsat of 0.351 V, but during the
decisions of the comparator bench its Vds falls to 0.296 V, 61 mV into triode. Its narrow, long pair couples
little of that drop back onto prem and prep. The preamplifier loads go from 4.7 to 3 kohm, which keeps its
pair at a Vds of 0.254 V or more at fast, 88 mV above its Vdsat, and the latch's input pair from 48 to 16 um,
because its offset is now divided by the gain of both stages. The comparator bench takes gain and noise at
latchm and latchp, over both stages.

.. list-table:: Kick at the preamplifier and the sense lines, decision run, nominal devices, schematic
   :header-rows: 1

   * - Figure
     - Before, typical / slow / fast
     - After, typical / slow / fast
   * - drop of prem and prep
     - 265 / 186 / 308 mV
     - 10 / 5 / 19 mV
   * - drop of inp and inm
     - 82 / 45 / 149 mV
     - 2.3 / 1.5 / 4.1 mV
   * - drop of SENSE, SENSEREF
     - 7.1, 8.5 / 2.1, 2.6 / 17.0, 20.4 mV
     - 0.18, 0.26 / 0.07, 0.09 / 0.41, 0.61 mV
   * - ``kick_mv``
     - 3.39 / 1.06 / 8.36 mV
     - 0.115 / 0.040 / 0.273 mV

The rows with five fixed-seed samples, ``signoff sim signoff/odec.toml comparator --corner C`` (after) and the
same bench on the comparator of commit d5e80bd (before), schematic:

.. list-table:: Comparator rows
   :header-rows: 1

   * - Figure
     - Before, typical / slow / fast
     - After, typical / slow / fast
   * - offset at 3 sigma, five samples
     - 5.38 / 5.14 / 8.10 mV
     - 5.31 / 5.45 / 5.05 mV
   * - noise estimate
     - 0.254 / 0.245 / 0.337 mV
     - 0.221 / 0.222 / 0.242 mV
   * - decision time
     - 0.487 / 0.903 / 0.328 ns
     - 0.385 / 0.651 / 0.273 ns
   * - gain to the latch inputs, nominal
     - 4.85 / 5.64 / 2.35
     - 8.12 / 10.35 / 5.91
   * - ``kick_mv`` over the five samples
     - 8.26 to 8.72 mV at fast
     - 0.27 to 0.30 mV at fast

Twenty samples of the new comparator (``--samples 20``) give a standard deviation of 1.68 mV at fast and 1.44
mV at slow, 5.0 and 4.3 mV at 3 sigma about the mean. The isolation stage costs one more unit of tail current
from VBT and two small MIM capacitors. In the operating point of the startup bench (whole converter, CALCLK
low, extracted core) the supply current rose from 38.16 to 38.34 mA at typical, from 30.64 to 30.80 mA at slow
and from 44.64 to 45.08 mA at fast. The power bench at typical read 75.89 mW in all, 2.00 mW of it in the
comparator's supply (``signoff sim signoff/odec.toml power --corner typical --at fclk=4e9``, extracted core).
The noise estimate takes the preamplifier's .noise with the latch in
reset, so it does not include the sampling of the latch's own input.

Attempts
--------

Each row is one variant of the comparator on the comparator bench, nominal devices, schematic, ``signoff sim
signoff/odec.toml comparator --corner typical,fast --samples 0``. The offsets are from five samples at fast
and slow. Adding devices draws every sample anew, so two variants' five-sample offsets are not a paired
comparison.

.. list-table::
   :header-rows: 1

   * - Variant
     - ``kick_mv``, typical / fast
     - Decision, typical / fast
     - Result
   * - transmission gates between preamplifier and latch, open while it evaluates
     - 0.33 / 0.58 mV
     - 1.91 / 0.59 ns
     - the floating latch gates fall to 0.3 V as the channel forms and starve the latch
   * - dummy NMOS capacitors of the latch pair's size on prem and prep, driven by the latch clock
     - 1.63 / 2.93 mV
     - 0.81 / 0.58 ns
     - the dummies load the clock and release their charge before the latch draws its own
   * - second stage 8/0.2 um, 4.7 kohm, 48 um latch pair
     - 0.43 / 0.96 mV
     - 0.46 / 0.32 ns
     - the stage's outputs fall 0.46 V at fast and its pair goes into triode
   * - and 16 um latch pair
     - 0.38 / 0.87 mV
     - 0.39 / 0.28 ns
     -
   * - and 3 kohm preamplifier loads
     - 0.35 / 0.71 mV
     - 0.40 / 0.28 ns
     -
   * - and dummy capacitors on the stage's outputs
     - 0.39 / 0.65 mV
     - 0.50 / 0.36 ns
     - no better, and slower
   * - and 50 fF MIM on the stage's outputs
     - 0.17 / 0.33 mV
     - 0.37 / 0.27 ns
     -
   * - stage 4/0.2 um, with the MIM
     - 0.11 / 0.22 mV
     - 0.38 / 0.27 ns
     - 8.6 mV at fast, 7.2 mV at slow at 3 sigma
   * - stage 8/0.4 um, with the MIM
     - 0.17 / 0.39 mV
     - 0.38 / 0.27 ns
     - 9.8 mV at fast, 8.2 mV at slow at 3 sigma
   * - stage 4/0.8 um, with the MIM (taken)
     - 0.11 / 0.27 mV
     - 0.39 / 0.27 ns
     - 5.0 mV at fast, 5.4 mV at slow at 3 sigma

On the inl bench
----------------

The inl bench holds the extracted core, so SENSE and SENSEREF carry their real loads. A scratch copy of
``benches/inl.sp`` also writes SENSE, SENSEREF, CALCLK, CMPOUT and SWAP (``signoff sim ... inl --corner
typical --samples 0 --at sense_offset=1.5e-3``, no mismatch). The move is the largest departure of SENSE -
SENSEREF from its value at the CALCLK falling edge within the next nanosecond, taken over every evaluation of
the calibration. The largest moves, 44 to 58 mV in both circuits, fall in the first evaluation of each cell,
while SENSE still settles from the change of CALSEL, so the median is given.

.. list-table:: SENSE - SENSEREF during an evaluation, inl bench, typical, no mismatch, extracted core
   :header-rows: 1

   * - Run
     - Before
     - After
   * - bench as it is, median move over 75 evaluations
     - 2.90 mV
     - 0.097 mV
   * - with a 20 ps largest step, median move over 75 evaluations
     - 3.50 mV, 128 ps after the edge
     - 0.114 mV
   * - with a 20 ps largest step, trims of cells 1 to 7 at sense_offset 0, 1.5 mV and 3 mV
     - all -1; all -1; -1 0 0 0 0 0 0
     - all -1; all -1; -1 0 0 0 0 0 0
   * - with a 20 ps largest step, inl_lsb at sense_offset 0, 1.5 mV and 3 mV
     - 0.0078, 0.0078, 0.168
     - 0.0078, 0.0078, 0.168

With the 20 ps step, both circuits made the same 76 decisions at 1.5 mV, and every decision agreed with the
sign of SENSE - SENSEREF at the falling edge (the smallest margin was 1.2 mV). In these runs the old kick did
not reach a decision, but it moved the input by most of a trim step, and the 8.4 mV at fast in the comparator
bench is larger than that margin.

Decisions in the inl bench
--------------------------

``benches/inl.sp`` runs ``tran 1n`` with no largest step, so ngspice takes steps of several hundred
picoseconds between the StrongARM's edges. In the runs above without a step limit, 7 of 76 decisions
(before) and 8 of 76 (after) disagreed with the sign of SENSE - SENSEREF at the falling edge, the new
circuit's at 2 to 18 mV. In one of them (after, 175 ns) the latch inputs stood 129 mV the other way, the
latch went to the wrong side and turned over 1.7 ns later. The same runs with a 20 ps largest step show none
of these, which points at the step control, not the circuits. The trims that the bench reports without a
step limit follow from these decisions, so they scatter from run to run.

A 20 ps step costs about 39,600 timepoints a run against 5,500 (13 to 15 minutes of one core at typical).

The inl bench at typical, no mismatch, new comparator, ``signoff sim signoff/odec.toml inl --corner typical
--samples 0 --at sense_offset=X``, as the bench is:

.. list-table::
   :header-rows: 1

   * - sense_offset
     - Finished
     - Trims, cells 1 to 7
     - inl_lsb
   * - -1 mV
     - yes
     - -2 -1 0 -2 -1 -2 -1
     - 0.129
   * - 0
     - no, timestep too small at 250.96 ns, after d_cosim reported that XSPICE time was behind its own
     -
     -
   * - 1 mV
     - yes
     - -4 -1 -1 -1 -1 -3 -1
     - 0.305
   * - 1.5 mV
     - yes
     - 0 -1 -1 -3 2 0 0
     - 0.416
   * - 2 mV
     - yes
     - -2 -1 -1 -1 0 -1 0
     - 0.192
   * - 2.5 mV
     - yes
     - 0 0 0 -2 -1 0 -1
     - 0.221
   * - 3 mV
     - yes
     - 0 -1 1 0 -1 0 1
     - 0.183
   * - 10 mV
     - yes
     - 2 -1 2 2 3 1 2
     - 0.418

Every run read inl_before_lsb 0.088. The comparator of commit d5e80bd on the same bench at sense_offset 0
stopped with a timestep too small at 392.79 ns.

Open
----

A review found that a large input leaks into the next decision at slow and typical, which the stage made
worse: after 17.4 mV with SW high, a 1.59 mV decision with SW low comes out wrong at slow, where the
comparator before the change decided right and went wrong only after 19.5 mV. Swap switches of 8 um removed it in the
reviewer's scratch decks. The case and its state are K1 in doc/design_review.rst.

