# ODEC

ODEC is a 6-bit, 4 GS/s current-steering transmit DAC on IHP SG13G2 for wireline link chips. It takes the
Gray-coded word of the link's flash ADC and delivers 10 mA of differential full scale (LSB 158.7 uA) into
50 ohm on chip per side, in parallel with the 50 ohm, 0.3 pF load of the bench. The three MSBs drive seven
thermometer cells of eight units and the three LSBs drive binary cells of four, two and one unit. Both
codes are decoded from Gray in static CMOS with every output at the same depth, and one CML master-slave
flip-flop per cell realigns them just ahead of the switch pairs (hybrid segmented decoding with CML
retiming). Each flip-flop drives its switch pair through an unclocked CML switch driver, so that the
switch gates settle with their own RC and carry neither the clock kick nor the master's feedthrough. The
flip-flops are clocked through a replica of the input buffer and decoder, so that their sampling edge
follows the decoder over process, supply and temperature. At power-up each MSB cell is trimmed against an
eight-unit reference cell by a comparator and a binary search in logic.

```
 D[5:0] Gray ──> decoder ──10 pairs──> 10 CML flip-flops and drivers ──> 10 switch pairs ──> OUTP/OUTN ── 50R on chip + 50R||0.3pF bench
 (CMOS)          (static CMOS)          ^ (CMOS clock)                   ^ tail of each cell
 CLKP/N ──> receiver ──> replica of input buffer and decoder ──> clock tree                 │
 IREF 100uA ──> bias ──> VBN, VBC, VBT ──> unit array: 7 MSB cells (trim, sign unit), LSB cells 4/2/1, reference cell
                                       │ MSB cell k via its cal cascode        │ reference cell
                                    SENSE ── 200R to VDD                    SENSEREF ── 200R to VDD
                                       └──────> comparator (swap, preamp, StrongARM, SR latch) ──> CMPOUT
 CALCLK, CMPOUT ──> odec_cal (SystemVerilog) ──> TRIM[27:0], CALSEL[6:0], SWAP
```

## Results

The core (unit array, trim sources, switch pairs, cascodes) is drawn by `layout/odec_core.py` and every bench
of `signoff/odec.toml` simulates it extracted (capacitance only), with the other blocks from their schematics.
No part of its N+ active lies more than 14.1 um from a substrate tie, and `make layout` stops when a part lies
more than the 20 um of rule LU.b from one (doc/notes/core-layout.rst). Magic writes each finger as a
transistor of its own, 886 in all, so `layout/merge_fingers.py` turns the fingers of one size on the same four
nets into one device with m and drops the dummies whose four terminals are one net, which leaves 189 (`make
extracted`). The settle bench at typical (signoff sim, once on each netlist) gave the same output to 1.2 nV at
every timepoint with both netlists in 20% less time. Its ac probe reads 261 fF at OUTP on the merged netlist
against 270 fF on Magic's.

"CI" is the `signoff run` of `.ci/run` on a fresh clone of commit dc5d3b9 with an empty HOME; "sim" is
`signoff sim signoff/odec.toml BENCH --corner CORNER` on the same circuits. A row is signed off only when it
is met at all of its corners, and `signoff/pending` lists every row that is not. The benches launch the data
133 ps after the clock edge (Data launch below).

| Row | Limit | Figure | Corner | Source, run | Met |
|---|---|---|---|---|---|
| convert_typical, convert | 0 wrong codes | 0 wrong over the shuffled order and the ramp up and down; worst 0.18, 0.33, 0.18 LSB; full scale 9.97, 9.84, 10.10 mA | typical, slow, fast | extracted, CI | yes |
| sfdr | at least 34 dBc | 45.5, 45.6, 45.4 dBc | typical, slow, fast | extracted, CI | yes |
| glitch | at most 1 pV.s | 0.170, 0.233, 0.181 pV.s | typical, slow, fast | extracted, CI | yes |
| settling | at most 200 ps | 169.7 ps (step 0.13 / 0.12 LSB off 200 ps after the edge) | slow | extracted, CI | yes |
| power | at most 80 mW | 76.1 mW | typical | extracted, CI | yes |
| inl | at most 0.5 LSB | 0.066 to 0.164, 0.051 to 0.234, 0.052 to 0.177 LSB after calibration, five samples a corner | typical, slow, fast | extracted, CI | yes |
| dnl | at most 0.5 LSB | 0.062 to 0.124, 0.057 to 0.239, 0.044 to 0.088 LSB | typical, slow, fast | extracted, CI | yes |
| stretch: inl_before_trim | at most 0.5 LSB | 0.117 to 0.281, 0.103 to 0.282, 0.117 to 0.257 LSB | typical, slow, fast | extracted, CI | yes |
| trim_step_error | at most 10% | 8.0, 5.4, 8.8% | typical, slow, fast | extracted, CI | yes |
| trim_range_low, trim_range_high | at most -0.85, at least +0.85 LSB | -0.910 and +0.978 LSB at worst | typical, slow, fast | extracted, CI | yes |
| trim_switch_drop | at most 20 mV | 17.3 mV | slow | extracted, CI | yes |
| comparator_offset | within 10 mV at 3 sigma | 5.38, 5.14, 8.10 mV, five samples | typical, slow, fast | schematic, CI | yes |
| comparator_noise | at most 0.5 mV rms | 0.254, 0.245, 0.337 mV (estimate from .noise of the preamplifier) | typical, slow, fast | schematic, CI | yes |
| comparator_decision | at most 2 ns | 0.49, 0.90, 0.33 ns | typical, slow, fast | schematic, CI | yes |
| bias_startup | at most 1 us | 168, 189, 153 ns with the whole converter on the bias lines | typical, slow, fast | extracted core, other blocks schematic, CI | yes |
| core_fullscale (odec_core.toml) | 9.8 to 10.2 mA | 10.02, 10.09, 10.06 mA, switch gates from real drivers (0.23, 0.44 and 0.37% of full scale on the off side) | typical, slow, fast | extracted, CI | yes |
| convert_crossed (odec_crossed.toml) | 0 wrong codes | 64 wrong at slow_hot, slow_fast_passives and fast_low_supply (full scale 9.12, 8.87, 9.59 mA; at slow_fast_passives code 0 at the start of the ramp, after code 38, is 0.501 LSB off its line, and no other reading more than 0.36 LSB), 0 wrong at fast_cold (10.10 mA) | four crossed corners | extracted, CI | no |
| settling_crossed (odec_crossed.toml) | at most 200 ps | 213.8 and 206.5 ps (a full-scale step 0.88 and 0.63 LSB short 200 ps after the edge) | slow_hot, slow_fast_passives | extracted, CI | no |
| stretch: power_5gs | at most 80 mW | 82.4 mW | typical | extracted, CI | no |
| stretch: convert_5gs | 0 wrong codes | 7 wrong at typical (0.58 LSB), 0 at fast (0.39 LSB); slow not measured | typical, fast | extracted, CI | no |
| stretch: sfdr_5gs, glitch_5gs | at least 34 dBc, at most 1 pV.s | 44.5 and 43.8 dBc, 0.189 and 0.147 pV.s at typical and fast; slow not measured | typical, fast | extracted, CI | partly |
| stretch: the 5 GS/s rows at slow | | not measured: the flip-flop clock has fewer than four rising edges at 5 GHz at slow | slow | CI | no |
| sndr_model, model_agreement, logic and flow rows | | not built | | | no |

`signoff run signoff/odec.toml` ended `SIGNOFF OPEN` with the decoder-slip fault caught by convert_typical,
`signoff run signoff/odec_core.toml` ended `SIGNOFF PASS` with both layout faults caught, and `signoff run
signoff/odec_crossed.toml` ended `SIGNOFF OPEN` with its two rows pending.

The inl bench holds the blocks that set the static transfer and take part in calibration (bias, extracted
core, termination, the ten switch drivers fed at slave levels, calibration drivers, comparator and the
calibration logic through d_cosim). It reads every code 1.8 ns after the stimulus applies it, one code every
2 ns, before calibration and 176 ns after it, and runs at reltol 1e-4 (doc/notes/inl-run-cost.rst,
doc/notes/calibration-numeric-stop.rst). The convert, sfdr, glitch and settle benches pair each flip-flop
clock edge with the pin period that made it and print the clock's insertion delay, 301, 422 and 231 ps at
typical, slow and fast in convert (doc/notes/measurement-alignment.rst).

ngspice hands out the mismatch draws of a seed to the devices in the order of the netlist, so the samples
follow the order in which Magic lists the core's devices, which a change of the layout can alter. On the
extracted netlist of commit dc5d3b9, inl at slow sample 2 reads 0.125 LSB (dnl 0.161, CI); with the same
devices and capacitors but the devices listed in the order of the commit before it, 0.289 LSB (dnl 0.331,
sim), the same to five digits as on that commit's own netlist (sim).

At slow a full-scale step is 0.13 and 0.12 LSB off 200 ps after the flip-flop clock edge, and the held-code
clock ripple is 11.3 mV (settle bench, CI). The decoder spreads its outputs over 37.9, 74.7 and 26.8 ps at
typical, slow and fast, with no flip-flop bit wrong (`make decoder`, sim on commit 3acb47d, decoder, clock
and flip-flops from their schematics), over the architecture's 60 ps at slow.

Power by block at typical, from the power bench's own supply for each kind of block (extracted core). The
first column is the circuit of commit 4ce32a9 (sim), the second the CI run of commit dc5d3b9, with the scaled
retimer latches and clock leaves of doc/notes/retimer-power.rst, the thermometer multiplexers in the decoder and
its D1 and D0 paths at twice their former widths (doc/notes/decoder-ramp-runt.rst).

| Block | Before (mW) | Now (mW) |
|---|---|---|
| retimers (master, slave, switch driver) | 42.9 | 29.7 |
| clock receiver, replica and tree | 22.2 | 17.5 |
| output current (termination and bench load) | 12.0 | 12.2 |
| decoder | 9.7 | 12.5 |
| comparator and reference cell | 1.8 | 1.8 |
| core (trim sources off the summing node) | 1.2 | 1.6 |
| bias | 0.8 | 0.8 |
| total | 90.7 | 76.1 |

### Data launch

Each word is launched a fixed delay (tlaunch) after a rising clock edge at the pins and is taken by the
flip-flops at the edge that the next pin edge makes. `make launch` runs convert at each corner with the launch
stepped by 10 ps outwards from 128 ps, on each side up to the first launch at which convert reads a wrong code
or cannot pair the output with the stimulus, and `meas/launch_table.py` prints the windows from those runs.
LAUNCH_START, LAUNCH_STEP, LAUNCH_EARLIEST and LAUNCH_LATEST set the start, the step and the range.

| Corner | First failing, early | Earliest passing | Latest passing | First failing, late |
|---|---|---|---|---|
| typical | 58 ps | 68 ps | 248 ps | 258 ps |
| slow | 88 ps | 98 ps | 218 ps | 228 ps |
| fast | 38 ps | 48 ps | 258 ps | 268 ps |
| all three | | 98 ps | 218 ps | |

The figures are from the extracted core with the other blocks from their schematics, from `make launch` on
commit 3acb47d, whose convert sequence ends with the ramp up and down. Four of its chains were run on from
launches further out by the target's own command, to shorten the sweep, and doc/launch_runs.md holds every run.

The window that the three corners share runs from 98 to 218 ps, and slow sets both of its ends. Every bench
launches at 133 ps, which leaves 35 and 85 ps to the earliest and the latest passing launch at slow, 65 and
115 ps at typical and 85 and 125 ps at fast. Inside its window every launch read at most 0.21 LSB off the
line at typical, 0.33 LSB at slow and 0.27 LSB at fast. The runs that bound the windows fail in different
ways. At slow the data launched at 88 ps leaves every code within 0.47 LSB of the line but lowers full scale
to 9.73 mA, under the 9.8 mA that convert allows, so all 64 codes count as wrong, and at 228 ps five codes
are off the line (0.75 LSB at worst) and full scale is 9.77 mA. At typical 58 ps lowers full scale to
8.68 mA with 61 codes off the line (9.11 LSB at worst), and 258 ps leaves five codes off the line (1.29 LSB
at worst). At fast 38 and 268 ps leave an output that fits no pairing with the stimulus (3.94 and 5.35 LSB
rms at best).

Convert at the benches' launch, `signoff sim signoff/odec.toml convert --corner CORNER --at fclk=4e9 -j 1` on
commit 3acb47d (extracted core):

| Corner | Wrong codes | Worst error | Full scale |
|---|---|---|---|
| typical | 0 | 0.18 LSB | 9.97 mA |
| slow | 0 | 0.33 LSB | 9.84 mA |
| fast | 0 | 0.18 LSB | 10.10 mA |

### Crossed corners

Four corners inside the specified range that the locked three do not reach are rows of the project's own
configuration, `signoff/odec_crossed.toml`, which `make check` runs in CI: ss at 1.08 V and 85 C with wcs
passives (slow_hot), ss at 1.08 V and -20 C with bcs passives (slow_fast_passives), ff at 1.32 V and -20 C
(fast_cold) and ff at 1.08 V and 85 C (fast_low_supply), the fast ones with bcs passives. Its rows are
convert_crossed (0 wrong codes, full scale within 2%) at all four and settling_crossed (at most 200 ps, the
step's error 200 ps after the edge printed beside it) at the two slow ones. The misses stand in
`signoff/pending`; their figures are in the table of results.

`make cross` runs each block's shortest bench once at corners outside the locked three, from
`cross/odec_cross.toml`: slow process at 85 C (slow_hot), fast process at -20 C (fast_cold), fast process at
1.08 V and 85 C (fast_low_supply), slow process at 1.32 V and -20 C (slow_high_supply), and the passives at
the opposite extreme of the transistors (slow_fast_passives: ss with bcs resistors and capacitors;
fast_slow_passives: ff with wcs). Figures are from the extracted core and the schematics of the other blocks,
one run each. The decoder rows are from commit 3acb47d, whose decoder bench also takes the ramp of convert,
the settle rows from commit a77b7f1 (the scaled retimers, the thermometer multiplexers and tlaunch 158 ps),
and the others from commit 4388ecd, whose circuits those benches share. The misses are listed in
`signoff/pending` under `cross:`.

| Corner | Bench | Figures |
|---|---|---|
| fast_cold | comparator | offset_mv 0.04395, noise_mv 0.2591, decision_ns 0.2706 |
| fast_cold | decoder | dec_spread_ps 24.69, ck_swing 1.43, ck_rise_ps 29.63, window_offset_ps 34.38, ff_errors 0 |
| fast_cold | settle | settle_ps 161.2, step_error_rise_lsb 0.09472, step_error_fall_lsb 0.0951 |
| fast_cold | startup | startup_ns 106.7, loop_gain 0.2482 |
| fast_cold | trim | step_error_pct 14.51, range_low_lsb -0.9333, range_high_lsb 1.02, switch_drop_mv 8.31 |
| fast_low_supply | comparator | offset_mv 0.01465, noise_mv 0.3813, decision_ns 0.4381 |
| fast_low_supply | decoder | dec_spread_ps 36.28, ck_swing 1.169, ck_rise_ps 45.38, window_offset_ps 42.22, ff_errors 0 |
| fast_low_supply | settle | settle_ps 162.4, step_error_rise_lsb -0.198, step_error_fall_lsb -0.1896 |
| fast_low_supply | startup | startup_ns 99.85, loop_gain 0.424 |
| fast_low_supply | trim | step_error_pct 9.721, range_low_lsb -0.8779, range_high_lsb 0.9105, switch_drop_mv 14.02 |
| fast_slow_passives | comparator | offset_mv 0.6201, noise_mv 0.4293, decision_ns 0.3414 |
| fast_slow_passives | decoder | dec_spread_ps 26.85, ck_swing 1.412, ck_rise_ps 32.77, window_offset_ps 37.07, ff_errors 0 |
| fast_slow_passives | settle | settle_ps 179.8, step_error_rise_lsb 0.2775, step_error_fall_lsb 0.2828 |
| fast_slow_passives | startup | startup_ns 106.2, loop_gain 0.2604 |
| fast_slow_passives | trim | step_error_pct 13.8, range_low_lsb -0.9228, range_high_lsb 0.9939, switch_drop_mv 10.31 |
| slow_fast_passives | comparator | offset_mv -0.03418, noise_mv 0.2502, decision_ns 0.8299 |
| slow_fast_passives | decoder | dec_spread_ps 74.63, ck_swing 1.183, ck_rise_ps 59.32, window_offset_ps 42.72, ff_errors 0 |
| slow_fast_passives | settle | settle_ps 203.4, step_error_rise_lsb -0.5792, step_error_fall_lsb -0.5185 |
| slow_fast_passives | startup | startup_ns 116.3, loop_gain 0.4034 |
| slow_fast_passives | trim | not measured: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/cross/slow_fast_passives-trim/spec/trim/slow_fast_passives/run.log |
| slow_high_supply | comparator | offset_mv 0.004883, noise_mv 0.2618, decision_ns 0.4078 |
| slow_high_supply | decoder | dec_spread_ps 35.01, ck_swing 1.458, ck_rise_ps 39.59, window_offset_ps 45.12, ff_errors 0 |
| slow_high_supply | settle | settle_ps 179.6, step_error_rise_lsb 0.1842, step_error_fall_lsb 0.1825 |
| slow_high_supply | startup | startup_ns 117.8, loop_gain 0.2349 |
| slow_high_supply | trim | step_error_pct 13.15, range_low_lsb -0.9346, range_high_lsb 1.027, switch_drop_mv 9.823 |
| slow_hot | comparator | offset_mv -0.004883, noise_mv 0.3659, decision_ns 0.7406 |
| slow_hot | decoder | dec_spread_ps 78.94, ck_swing 1.155, ck_rise_ps 64.04, window_offset_ps 42.92, ff_errors 0 |
| slow_hot | settle | settle_ps 213.9, step_error_rise_lsb -0.8682, step_error_fall_lsb -0.8715 |
| slow_hot | startup | startup_ns 132, loop_gain 0.3646 |
| slow_hot | trim | step_error_pct 14.38, range_low_lsb -0.8634, range_high_lsb 0.8763, switch_drop_mv 18.57 |

## Use

    make          # builds the calibration logic for d_cosim, the stimuli and the core's GDS, and runs convert at typical
    make layout   # draws the core, build/layout/odec_core.gds, with the PDK's KLayout PCells
    make extracted # extracts the core and merges its parallel fingers for the benches
    make centroid # compares the centroids of the core's matched groups in that GDS
    make check    # tests of meas/ and layout/, then signoff run on every configuration in signoff/, then signoff/pending
    make decoder  # clock pins, decoder spread, latencies and sampling window at every corner
    make launch   # convert at every corner with the data launch stepped out to both edges of its window
    make cross    # each block's shortest bench at the crossed corners

`signoff` is the project's sign-off tool and must be on the PATH, with ngspice, Verilator, KLayout and the IHP
SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which `make check` prints. `.ci/run` installs the Python packages it
needs from PyPI (pytest, numpy, matplotlib, klayout) and the Debian packages make, g++ and python3-venv.

The CI run of commit dc5d3b9 (`.ci/run` on a fresh clone, empty HOME, 8 cores, nothing else running) took
1,708 s against the 45 minutes that the whole run is held to, and `times` at its end gave 10,840 s of user
and 37 s of system CPU for everything it ran, which on a CI machine of two cores would be about 90 minutes of simulation. The
signoff run of odec.toml took 1,356 s for its rows and 308 s for its fault, odec_crossed.toml 708 s and
odec_core.toml under a minute, side by side. Convert takes the ramp up and down after the shuffled order, 206
words against 78, and its runs take about 2.5 times the timepoints that they took without it. Wall time of
each bench's runs, from the start of its deck to the end of its log, summed, with eight or more runs sharing
the eight cores:

| Bench | Runs | Summed wall time | Longest run | Timepoints a run |
|---|---|---|---|---|
| inl | 15 | 4,746 s | 437 s | 12,521 to 13,778 |
| convert | 6 | 2,612 s | 650 s | 7,143 to 11,317 |
| convert, crossed corners | 4 | 2,249 s | 703 s | 8,458 to 12,306 |
| sfdr | 6 | 1,357 s | 279 s | 5,148 to 7,921 |
| glitch | 6 | 812 s | 181 s | 2,651 to 4,742 |
| power | 2 | 414 s | 241 s | 6,062 to 7,042 |
| comparator | 18 | 231 s | 17 s | |
| settle, crossed corners | 2 | 225 s | 117 s | 984 to 1,036 |
| trim | 3 | 144 s | 54 s | |
| startup | 3 | 98 s | 37 s | |
| settle | 2 | 93 s | 53 s | 779 to 1,035 |
| core (odec_core.toml) | 3 | 32 s | 13 s | |

The CI run of commit 9aa24ee, with the same benches and timepoints within 1% of these, took 2,279 s and
13,826 s of user CPU on eight cores, so these times follow the state of the machine as much as the benches.

The CI run of commit d3f1aba, with two other simulations running beside it, took 2,630 s and 13,916 s of
user CPU, and its fifteen inl runs, with the same timepoints as above, summed 8,671 s of wall time, so these
sums follow the load of the machine as much as the benches.

The same sum was 19,233 s for the fifteen inl runs of commit 7eea273, which simulated the whole converter. The
inl bench now holds about 510 devices against about 1,160, and at the reltol of 1e-4 that the calibration's
numeric stops needed it takes about as many timepoints as before (doc/notes/inl-run-cost.rst,
doc/notes/calibration-numeric-stop.rst). At reltol 1e-3 it took about 5,900.

## Ports of odec_top

| Port | Direction | Level and timing |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply |
| IREF | input | 100 uA sunk by the bias diode |
| CLKP, CLKN | input | CML, 0.6 Vpp differential at the pins (1.2 Vpp open circuit behind 50 ohm a side, into the on-chip 100 ohm), common mode VDD - 0.3 V; the output follows the rising edge. At 0.3 Vpp at the pins the flip-flop clock does not run at the slow corner (scratch transient of decoder, clock and flip-flops, schematic) |
| D5..D0 | input | Gray code, CMOS, 30 ps edges from 100 ohm. Setup 32 ps and hold 98 ps against the rising clock edge at the pins that takes the word, between the starts of the two edges, at 4 GS/s and every corner (a launch 98 to 218 ps after the edge before, make launch). The benches launch at 133 ps |
| OUTP, OUTN | output | current outputs into 50 ohm on chip and the load, both to VDD; OUTP sinks the current of every cell whose bit is 1 |
| TRIM0..TRIM27 | input | four bits a MSB cell (TRIM[4k+3:4k] for cell k+1, bit 3 the sign), two's complement, static after calibration |
| CALSEL0..CALSEL6 | input | one-hot, routes MSB cell k+1 to SENSE; all low in operation |
| SWAP | input | exchanges the comparator inputs |
| CALCLK | input | CMOS calibration clock, 100 MHz nominal and at most 250 MHz, the rate that the inl bench simulates; the comparator evaluates while it is low. It must run during reset: odec_cal takes its reset synchronously, so reset must be held over at least two rising edges. The outputs reach their trimmed levels 150 ns after the last calibration cycle, because the last cell's CM line recharges from VBC as it leaves calibration |
| CMPOUT | output | CMOS decision, held until the next evaluation. With SWAP low it is high when SENSE is below SENSEREF (cell current above the reference). The swap acts at the comparator inputs only, so CMPOUT inverts when SWAP is high, and odec_cal takes CMPOUT xor SWAP as its decision |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, odec_top.spice last |
| layout/ | odec_core.py, the layout script of the core, centroid.py, its centroid check, and merge_fingers.py, which merges the parallel fingers of the extracted core for the benches |
| benches/ | ngspice decks; stim_*.inc are generated by meas/stimulus.py and odec_top_split.inc by meas/split_supply.py |
| rtl/ | odec_cal.sv and its d_cosim wrapper |
| meas/ | Python measurements of the benches' records |
| signoff/ | odec.toml, odec_core.toml, the copied limits, odec_crossed.toml (crossed corners in CI), pending |
| cross/ | odec_cross.toml, the crossed corners of make cross |
| tests/ | tests of meas/ and layout/, cases/ written here, faults/ as patches |
| doc/ | design review table, calibration benches, design notes, the runs of make launch, layout picture |
