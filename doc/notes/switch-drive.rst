Switch drive over the resistor corner and temperature
=====================================================

The driver and the VBD line described here were simulated on their own and are not in the converter yet.
The converter keeps the driver of commit d5e80bd, with its tail on VBT, because the new one still leaves full
scale in operation 2.06% low at slow_hot and gives no figure at slow_fast_passives, and it narrows the margin
of the locked slow corner (a full-scale step 0.43 LSB off at the end of its period against 0.12 and 0.16 LSB,
convert at 0.42 LSB at worst against 0.32). Its netlist, as simulated, is at the end of this note.

Each switch pair is driven by odec_swdrv, an unclocked CML pair with rppd loads between the slave latch
and the switch gates. Its gate swing is its tail current times its load, so the tail is biased from a
line of its own, VBD, whose current follows the poly load and rises with temperature. The off switches
need more swing when hot, because their subthreshold slope grows, and no more swing than that when cold,
because every millivolt of swing lowers the gate crossing and moves charge at the switch source.

Design
------

odec_bias makes VBD from a mirrored fraction of the tail line (xwp, about 12 uA from tgate) into a diode
(xwb, 4/0.5 um) and a wide device (xwa, 64/0.5 um) whose source sits on a poly replica (xwr, 1/16 um).
The current of xwa is the gate-source difference of the two devices over the replica, so it scales as
the inverse of the sheet resistance and grows with temperature. A PMOS mirror (xwq, xwm) takes it, twice,
into a replica of one driver at 0.284 of one unit of size: an input device with its gate at VDD (xdi)
over a diode-connected tail (xdt). The replica tail sees the drain voltage of a driver tail, which sits
at the edge of triode at the slow corners, so the drivers carry the replica's current density there too.
There is no amplifier and no self-biased reference, so VBD adds no loop and no start-up state.

The driver has an input pair of 1.8 um a unit of size (1.2 um before) and a tail of 5 um (11 um before).
The wider pair stays switched while the slave's low level rides up by about 0.2 V with the clock, which
had let the on gate droop and the off gate rise in operation. The narrow tail keeps the gate crossing
high. At rest its drain sits at the edge of saturation, and as both inputs pass the slave's crossing its
drain falls and its current drops, so both gates rise together and the switch source dips less.

.. list-table:: Ports that changed
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Change
   * - odec_bias
     - IREF VBN VBC VBT VBD VDD VSS
     - VBD, the driver tail line, after VBT
   * - odec_retimer
     - DP DN CK CKB QP QN VBN VBD VDD VSS
     - VBD feeds the driver, VBN (the VBT line) the latches
   * - odec_swdrv
     - SP SN QP QN VBD VDD VSS
     - tail gate renamed VBD

The decoder bench takes VBD from an odec_bias instance of its own and keeps its ideal VBT diode. The inl
bench and the core bench feed their drivers from VBD.

Results
-------

Settle figures are from ``signoff sim signoff/odec.toml settle --corner C --at fclk=4e9`` at the locked
corners and ``signoff sim signoff/odec_crossed.toml settle --corner C`` (run v9-settle-C) or
``signoff sim cross/odec_cross.toml settle --corner C`` at the crossed ones, extracted core, other blocks
in schematic. Convert at the crossed corners is ``signoff sim signoff/odec_crossed.toml convert --corner C``
(runs v7-convert-C and v9-convert-fast_low_supply). Full scale in operation is lsb_mv x 63 / 2 over the
bench's effective load (termination from the bench's replica in parallel with 50 ohm). Errors are 200 ps after the flip-flop
clock edge, rising and falling step.

.. list-table:: Settle and convert on the circuit (extracted core)
   :header-rows: 1

   * - Corner
     - Settling
     - Step error (LSB)
     - Full scale in operation
     - Other rows
   * - typical
     - 178.9 ps
     - +0.21 / +0.21
     - 9.959 mA
     - convert 0 wrong, worst 0.19 LSB, 9.996 mA; power 75.93 mW (retimers 29.82, bias 0.91); glitch
       0.184 pV.s, delay spread 7.7 ps; sfdr 45.0 dBc
   * - slow
     - 164.5 ps
     - +0.43 / +0.40
     - 9.881 mA
     - convert 0 wrong, worst 0.42 LSB, 9.960 mA; glitch 0.207 pV.s; sfdr 42.8 dBc
   * - fast
     - 165.4 ps
     - +0.16 / +0.17
     - 10.078 mA
     - convert 0 wrong, worst 0.18 LSB, 10.135 mA; glitch 0.152 pV.s, delay spread 7.0 ps; sfdr 45.7 dBc
   * - slow_hot
     - 184.0 ps
     - +0.02 / +0.00
     - 9.745 mA
     - convert 64 wrong (none off its line, worst 0.37 LSB), 9.794 mA, 2.06% low
   * - slow_fast_passives
     - no figure
     - no figure
     - no figure
     - convert and settle stop on the flip-flop clock (see below)
   * - fast_cold
     - 157.9 ps
     - +0.03 / +0.03
     - 10.026 mA
     - settle with xwr at 17 um; convert 0 wrong, worst 0.12 LSB, 10.064 mA
   * - fast_low_supply
     - 141.5 ps
     - +0.19 / +0.19
     - 9.912 mA
     - settle with xwr at 17 um; convert 0 wrong, worst 0.26 LSB, 10.019 mA

The rows marked "xwr at 17 um" are from the circuit with 6% less driver current, run before the last
change. Convert, glitch and sfdr are ``signoff sim signoff/odec.toml BENCH --corner C --at fclk=4e9``.

The core bench (``signoff sim signoff/odec_core.toml core --corner C``) now drives the switch gates from
ten odec_swdrv instances fed at the slave latch levels (VDD and VDD - 0.55 V) and prints the current of
the off side beside full scale.

.. list-table:: Core bench (extracted core, driver and bias in schematic)
   :header-rows: 1

   * - Corner
     - Full scale
     - Off side
     - Gate swing of an MSB cell
   * - typical
     - 10.025 mA
     - 0.21%
     - 0.396 V
   * - slow
     - 10.091 mA
     - 0.43%
     - 0.334 V
   * - fast
     - 10.093 mA
     - 0.10%
     - 0.465 V

Runs v9-core-typical, v9-core-slow and v9-core-fast. Glitch and sfdr at typical and fast are runs
v9-glitch-C and v9-sfdr-C.

Cause
-----

The driver tail was a mirror of IREF on the VBT line while its load is poly, so the swing followed the
sheet resistance. A scratch DC deck of odec_bias and one MSB driver with its inputs at VDD and
VDD - 0.55 V (schematic) gave 0.393, 0.333 and 0.420 V at typical, slow and fast, 0.332 V at slow_hot,
0.283 V at slow_fast_passives, 0.422 V at fast_cold and 0.348 V at fast_low_supply. A second scratch DC
deck of odec_bias, the extracted core and odec_term with every on gate at VDD and every off gate at
VDD less a given swing shows how much swing each corner needs.

.. list-table:: Off-side current, % of full scale (scratch DC deck, extracted core)
   :header-rows: 1

   * - Corner
     - 0.30 V
     - 0.35 V
     - 0.40 V
   * - typical
     - 2.5
     - 0.72
     - 0.18
   * - slow
     - 1.3
     - 0.25
     - 0.04
   * - fast
     - 3.9
     - 1.5
     - 0.48
   * - slow_hot
     - 3.4
     - 1.1
     - 0.33
   * - slow_fast_passives
     - 1.2
     - 0.24
     - 0.04
   * - fast_cold
     - 1.8
     - 0.43
     - 0.09
   * - fast_low_supply
     - 3.8
     - 1.4
     - 0.46

The cold corners need about 0.34 V and the hot ones about 0.40 V. In operation the loss was larger than
in DC, because the narrow input pair and a tail deep in triode (0.10 to 0.16 V on its drain at slow) did
not hold the pair switched against the slave's clock kick. At slow_hot the on gate drooped to 1.057 V and
the off gate rose by 30 mV in every period, which lowered the switch source, pushed the main cascode
further into triode and took current from the units as well as leaking it to the other side.

A larger swing alone overshoots at the cold corners. At the switch crossing both gates sit at
VDD - swing / 2, both switches are weak, and the switch source dips. The main cascode, which keeps only
about 0.13 V at slow, passes the dip to the summing node, and the charge that restores both nodes is
drawn from the output after the step, so the step overshoots and the overshoot decays slowly.

Attempts
--------

Scratch runs are copies of the run folders of ``signoff sim`` (the settle bench with the extracted core)
with odec_swdrv replaced and post-processed by meas/settle.py. Figures are settle_ps, the rising and
falling step errors and full scale in operation.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Figures
     - Run
   * - none
     - slow
     - 169.8 ps, +0.12 / +0.16 LSB, 9.757 mA
     - signoff sim, commit d5e80bd
   * - none
     - slow_hot
     - 214.0 ps, -0.87 / -0.87 LSB, 9.132 mA
     - signoff sim, commit d5e80bd
   * - none
     - slow_fast_passives
     - 203.5 ps, -0.58 / -0.52 LSB, 8.792 mA
     - signoff sim, commit d5e80bd
   * - none
     - typical, fast, fast_cold
     - 173.7, 157.8, 161.2 ps, +0.23, +0.16, +0.10 LSB, 9.927, 10.047, 10.077 mA
     - signoff sim, commit d5e80bd
   * - ideal tail current of 0.30 V / rsh, pair 1.2 um
     - slow, slow_hot
     - 216.0 ps, +0.61 LSB; 193.9 ps, -0.32 LSB, 9.115 mA
     - scratch
   * - ideal tail current of 0.35 V / rsh, pair 1.2 um
     - slow, slow_hot
     - 240.9 ps, +1.24 LSB; 179.8 ps, +0.13 LSB, 9.425 mA
     - scratch
   * - ideal tail current of 0.40 V / rsh, pair 2.4 um
     - slow, slow_hot
     - 261.7 ps, +2.10 LSB; 271.8 ps, +1.05 LSB, 9.809 mA
     - scratch
   * - tail 11 um from an ideal per-corner diode (0.36 V cold, 0.42 V hot), pair 2.4 um
     - slow, slow_hot
     - 237.0 ps, +0.60 LSB; 240.6 ps, +0.03 LSB, 9.749 mA
     - scratch
   * - the same with a 3 um tail
     - slow, slow_hot
     - 171.5 ps, +0.41 LSB; 200.7 ps, -0.54 LSB, 9.626 mA
     - scratch
   * - PMOS pull-ups on the gates from the other slave output, 1 um a unit
     - slow, slow_hot
     - 239.3 ps, +0.08 LSB; 213.1 ps, -1.26 LSB
     - scratch
   * - VBD, xwb 2 um, xwr 23 um, driver as before
     - slow, slow_hot
     - 218.2 ps, +0.58 LSB, 9.926 mA; 179.9 ps, +0.11 LSB, 9.642 mA
     - signoff sim
   * - VBD, xwb 4 um, xwr 17 um, driver as before
     - slow, slow_hot, typical
     - 169.5 ps, +0.24 LSB, 9.837 mA; 188.4 ps, -0.19 LSB, 9.586 mA; 175.5 ps, +0.24 LSB, 9.975 mA
     - signoff sim
   * - that with the pair at 1.8 um
     - slow, slow_hot
     - 225.3 ps, +0.64 LSB, 9.911 mA; 177.9 ps, +0.28 LSB, 9.769 mA
     - signoff sim
   * - that with the tail at 5 um
     - slow, slow_hot, typical
     - 167.6 ps, +0.28 LSB, 9.825 mA; 188.7 ps, -0.15 LSB, 9.711 mA; 175.6 ps, +0.17 LSB, 9.932 mA
     - signoff sim
   * - pair 2.4 um, tail 4 um
     - slow, slow_hot
     - 172.0 ps, +0.30 LSB, 9.791 mA; 190.3 ps, -0.14 LSB, 9.742 mA
     - signoff sim
   * - pair 1.8 um, tail 5 um, xwr 16 um (the circuit)
     - slow, slow_hot
     - 164.5 ps, +0.43 / +0.40 LSB, 9.881 mA; 184.0 ps, +0.02 LSB, 9.745 mA
     - signoff sim

With xwr at 17 um the core bench read 0.66% of full scale on the off side at slow, over the 0.5%
budget, so the replica was shortened to 16 um (0.43%).

A second set of variants aimed at the full scale of slow_hot and slow_fast_passives. Scratch figures are
from copies of the v6 settle runs with odec_swdrv and odec_bias replaced (build/scratch/d2). Their full
scale is read from the held codes on the regular flip-flop edges only, because the settle post stops on
the early clock at slow_fast_passives. Read that way, the circuit gives 9.818 mA at slow_hot, 9.966 mA at
slow, 9.983 mA at typical and 9.657 mA at slow_fast_passives, where convert reads 9.794, 9.960 and
9.996 mA at the first three.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Figures
     - Run
   * - pair 2.4 um, replica xdi 0.68 um
     - slow_fast_passives, slow_hot
     - 9.884 mA (clock regular from 1.45 ns); 239.7 ps, +0.16 / +0.15 LSB, 9.862 mA
     - scratch
   * - loads 4.75 um long and xwr 20 um (a quarter more load, a fifth less current)
     - slow_fast_passives, slow_hot, slow
     - 9.971 mA; 253.4 ps, +0.67 / +0.65 LSB, 9.923 mA; 234.0 ps, +0.93 / +0.88 LSB, 10.073 mA
     - scratch
   * - pair 2.4 um, tail 4 um, replica xdi 0.68 um and xdt 1.14 um
     - slow_fast_passives, slow_hot, slow
     - 9.780 mA (clock regular from 1.96 ns); 187.0 ps, +0.01 / -0.00 LSB, 9.835 mA; 165.9 ps, +0.49 / +0.46 LSB, 9.947 mA
     - scratch
   * - the same, on the signoff benches
     - every corner
     - see below
     - v8 runs
   * - the same with xwr 15.5 um
     - slow
     - 218.3 ps, +0.58 / +0.54 LSB, 9.973 mA; core bench off side 0.41%
     - scratch, c1-core-slow

.. list-table:: Pair 2.4 um and tail 4 um on the signoff benches (extracted core)
   :header-rows: 1

   * - Corner
     - Figures
   * - typical
     - convert 0 wrong, worst 0.21 LSB, 9.983 mA; core bench 10.021 mA, off side 0.25%
   * - slow
     - convert 0 wrong, worst 0.47 LSB, 9.950 mA; settle 165.9 ps, +0.49 / +0.46 LSB; core bench 10.083 mA,
       off side 0.52%, gate swing 0.328 V
   * - fast
     - convert 0 wrong, worst 0.16 LSB, 10.120 mA; core bench 10.093 mA, off side 0.12%
   * - slow_hot
     - convert 0 wrong, worst 0.40 LSB, 9.837 mA; settle 187.0 ps, +0.01 / -0.00 LSB
   * - slow_fast_passives
     - convert 64 wrong (none off its line), 9.718 mA, 2.8% low; settle stops on the flip-flop clock
   * - fast_cold
     - convert 0 wrong, worst 0.12 LSB, 10.058 mA
   * - fast_low_supply
     - convert 0 wrong, worst 0.26 LSB, 10.007 mA

The runs are v8-convert-C, v8-settle-C and v8-core-C, with the commands of the Results section. The wide
pair and the narrow tail meet full scale at slow_hot, but they leave 0.52% of full scale on the off side
at slow, over the 0.5% budget, and the step at slow overshoots by 0.49 LSB. More driver current (xwr at
15.5 um) brings the off side back to 0.41% and the overshoot to 0.58 LSB, with settling at 218.3 ps, so
no replica length meets both at slow with this pair and tail. The circuit keeps the first-pass pair and
tail (1.8 um and 5 um). A wider pair or a longer load both raise full scale in operation because the
input devices run at a lower current density, but each slows the gate crossing, and the switch source
then dips further at the step.

Bench start at slow_fast_passives
---------------------------------

The runs of the new drive used a version of meas/common.py that drops irregular flip-flop clock edges up
to the pin period that launches the first word a bench records, and fails on a missed or added edge from
that period on. Convert records from period 8 (2.0 ns at 4 GS/s), settle from period 3 (0.75 ns), because
it reads the level four periods ahead of its first step. That version is not in the project, whose post
steps fail on any irregular edge after the clock's first.

At slow_fast_passives the flip-flop clock misses edges past both limits with every driver circuit tried
here whose tail is off the VBT line, and the post steps stop with "the flip-flop clock misses or adds an
edge". With the circuit it runs at half rate until 2.95 ns in convert (run v7-convert-slow_fast_passives,
rising edges 947, 1452, 1953, 2451 and 2955 ps) and in settle (run v9-settle-slow_fast_passives). With
the pair at 2.4 um and the tail at 4 um it is regular from 1.96 ns, so convert reads (v8) while settle
still stops. In that scratch record (sfp-D) VBT and VBD hold their levels through the start, and the
receiver output and the replica chain (rept) run at full rate from 0.63 ns, so the edges are lost after
the replica chain, on the way to the flip-flop clock pin (ckm1). An .ic of the clock chain in a scratch
copy of the deck did not remove the missed edges.

The slow_fast_passives figures of the first version (xwr at 17 um, in the Results table of commit f33b8e8)
were read from the signoff record with the flip-flop clock before 2.1 ns replaced by a square wave on the
later edges. The same treatment of the record of commit d5e80bd gives its signoff figures to 0.1 ps and
0.001 LSB. That treatment is not used here, because it times the step against edges that the flip-flops
never saw.

Open
----

* Convert reads full scale 2.06% low at slow_hot (9.794 mA, run v7-convert-slow_hot), so all 64 codes
  count wrong, and the held codes of the settle record give about 3.4% low at slow_fast_passives
  (9.657 mA, run v9-settle-slow_fast_passives read on its regular edges), against 2%. The settle figure at
  slow_hot is 9.745 mA. At slow_hot the held codes of the settle record average 9.90 mA on the on side and
  0.05 mA on the off side, 9.86 mA apart, so about 1.2 of the 2.5% is the clock ripple of the cell current
  at the sampling phase, 50 ps ahead of the next clock edge, and most of the rest is the lower switch
  source in operation, which takes current from the units. The replica does not hold the swing at
  slow_fast_passives as well as at slow (0.33 against 0.35 V in the DC deck), because the drivers sit
  deeper in triode there.
* Every sizing of pair, tail and load tried here that meets full scale at slow_hot or slow_fast_passives
  either leaves more than 0.5% on the off side at slow or lets the step at slow overshoot by more than
  0.5 LSB. slow differs from slow_hot only in temperature and from slow_fast_passives only in the
  resistor corner, so a VBD line whose current rises faster with temperature and as the sheet resistance
  falls may separate them. None was tried.
* Convert and settle at slow_fast_passives stop on the flip-flop clock, which runs at half rate until
  2.95 ns, past the warm-up of both benches. This is a fault of the clock path at start-up (odec_clock and
  the flip-flop clock pins), and the driver only moves the point where it ends.
* The step at slow overshoots by 0.43 LSB at the end of its period, inside the 0.5 LSB of the settle
  figure but with little margin, and convert at slow reads 0.42 LSB at worst.
* Glitch prints a delay spread between cells over the 5 ps of the retimer budget at every locked corner:
  9.2 ps at slow (86.5 ps for the one-unit cell against 77.3 to 78.2 ps for the MSB cells), 7.7 ps at
  typical and 7.0 ps at fast.
* The power bench at typical reads 0.91 mW for odec_bias (0.8 mW before), so the bias block draws about
  0.75 mA with the reference, over its 0.6 mA budget as it already was.

Netlist of the new drive
------------------------

odec_bias gains the port VBD after VBT (``IREF VBN VBC VBT VBD VDD VSS``), odec_retimer gains VBD after VBN
and passes it to the driver in place of VBN, and odec_top wires VBD from the bias to every retimer. The
lines added to odec_bias:

.. code-block:: spice

   xwp wg tgate VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
   xwb wg wg VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
   xwa wd wg ws VSS sg13_lv_nmos w=64u l=0.5u ng=16
   xwr ws VSS VSS rppd w=1u l=16u
   xwq wd wd VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
   xwm VBD wd VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
   xdi VBD VDD dbt VSS sg13_lv_nmos w=0.51u l=0.13u ng=1
   xdt dbt VBD VSS VSS sg13_lv_nmos w=1.42u l=0.3u ng=1
   xcd VBD VSS cap_cmim w=30u l=30u

The driver, with its tail gate on VBD:

.. code-block:: spice

   .subckt odec_swdrv SP SN QP QN VBD VDD VSS params: units=8
   .param size={units+0.4}
   xbtail BT VBD VSS VSS sg13_lv_nmos w={size*5u} l=0.3u ng={2*units}
   xbin1 QN SP BT VSS sg13_lv_nmos w={size*1.8u} l=0.13u ng={2*units}
   xbin2 QP SN BT VSS sg13_lv_nmos w={size*1.8u} l=0.13u ng={2*units}
   xbload1 VDD QP VSS rppd w={size*0.5u} l=3.8u
   xbload2 VDD QN VSS rppd w={size*0.5u} l=3.8u
   cwq1 QP VSS 1f
   cwq2 QN VSS 1f
   .ends odec_swdrv

The core bench of the converter now drives its switch gates from ten such drivers on the present VBT tail,
and reads 10.021, 10.089 and 10.064 mA with 0.23%, 0.44% and 0.37% of full scale on the off side at
typical, slow and fast (``signoff sim signoff/odec_core.toml core --corner C``, commit 1de6f46).
