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

Every figure below is from the schematic, with wire-estimate capacitors on the core, simulated in ngspice
with the PDK's models. "CI" is the `signoff run` of `.ci/run` on a fresh clone of commit b76495d; "sim" is
`signoff sim signoff/odec.toml BENCH --corner CORNER` on the same circuits. The last column says whether
the row is met at that corner; a row is signed off only when it is met at all of its corners, and
`signoff/pending` lists every row that is not.
Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice with the PDK's
models. "CI" is the `signoff run` of `.ci/run` on a fresh clone of commit b76495d; "sim" is
`signoff sim signoff/odec.toml BENCH --corner CORNER` on the same circuits. The trim, comparator and bias
start-up rows are `signoff sim` runs on the circuits with the trim network of doc/notes/trim-steps.rst and
the widened reference leg, and the rows above them were not run again after that change
(doc/calibration_benches.rst). The last column says whether the row is met at that corner; a row is signed
off only when it is met at all of its corners, and `signoff/pending` lists every row that is not.

| Row | Limit | Figure | Corner | Run | Met |
|---|---|---|---|---|---|
| convert_typical, convert | 0 wrong codes | 0 wrong, worst 0.18 LSB, full scale 9.99 mA | typical | CI | yes |
| convert | 0 wrong codes | 0 wrong, worst 0.15 LSB, full scale 10.16 mA | fast | CI | yes |
| convert | 0 wrong codes | not measured: the flip-flop clock misses edges | slow | CI | no |
| sfdr | at least 34 dBc | 45.0 and 45.4 dBc (SNDR 36.1 dB at typical) | typical, fast | CI | yes |
| glitch | at most 1 pV.s | 0.23 and 0.23 pV.s against the settled waveforms (0.70 pV.s against a plain step at typical, sim) | typical, fast | CI | yes |
| sfdr, glitch | | not measured: the flip-flop clock misses edges | slow | CI | no |
| settling | at most 200 ps at slow | not measured at slow, where the flip-flop clock misses edges; 176 ps at typical and 160 ps at fast | slow; typical, fast | CI; sim | no |
| power | at most 80 mW | 78.9 mW | typical | CI | yes |
| inl | at most 0.5 LSB | after calibration 0.039 to 0.142 LSB over five samples at each corner (before calibration 0.095 to 0.283 LSB) | typical, slow, fast | CI | yes |
| dnl | at most 0.5 LSB | after calibration 0.051 to 0.155 LSB over the same samples | typical, slow, fast | CI | yes |
| every 5 GS/s stretch row | | convert 0 wrong at fast (worst 0.41 LSB) but all 64 wrong at typical (doc/notes/five-gigahertz-typical.rst); slow not measured; power 74.5 mW | | CI | no |
| sndr_model, model_agreement, logic and flow rows | | not built | | | no |
| trim_step_error | at most 10% | 5.5%, 5.6%, 6.5% (steps 0.120 to 0.133 LSB against 0.125) | typical, slow, fast | sim | yes |
| trim_range_low, trim_range_high | at most -0.85, at least +0.85 LSB | -0.93 to +0.99, -0.93 to +0.99, -0.93 to +0.98 LSB | typical, slow, fast | sim | yes |
| trim_switch_drop | at most 20 mV at slow | 17.3 mV | slow | sim | yes |
| comparator_offset | within 10 mV at 3 sigma, five samples | 3.3 and 3.4 mV; 13.8 mV at fast | typical, slow; fast | sim | no |
| comparator_noise | at most 0.5 mV rms | 0.31, 0.28, 0.39 mV (estimate from .noise of the preamplifier) | typical, slow, fast | sim | yes |
| comparator_decision | at most 5 ns | 0.42, 0.76, 0.29 ns at 1.5 mV past the trip point | typical, slow, fast | sim | yes |
| bias_startup | at most 1 us | 95, 124, 110 ns from the start of a 100 ns supply ramp | typical, slow, fast | sim | yes |

At typical a full-scale step is 0.27 LSB (rising) and 0.29 LSB (falling) from its final value at the end of
its period, 200 ps after the flip-flop clock edge, and 0.00 LSB one period later; the output moves 0.12 LSB
in the period before a full-scale step, and carries 17 mV of clock ripple with the code held (settle bench,
sim). The ten cells' delays from their flip-flop clock to the crossing of their switch gates lie between 58.7
and 65.3 ps (glitch bench, sim), the one-unit cell being the slowest.

Only the core is drawn so far. Its layout, sign-off configuration (`signoff/odec_core.toml`) and extracted
figures are described in `doc/notes/core-layout.rst`. The wire-estimate capacitors left
`circuits/odec_core.spice` with the layout, and every bench of `signoff/odec.toml` now runs the extracted
core (capacitance only) with the other blocks from their schematics. Of those benches only settle has been
run on the extracted core so far (`doc/notes/core-layout.rst`).

## Use

    make          # builds the calibration logic for d_cosim and runs the convert bench at typical
    make layout   # draws the core, build/layout/odec_core.gds, with the PDK's KLayout PCells
    make centroid # compares the centroids of the core's matched groups in that GDS
    make check    # tests of meas/ and layout/, then signoff run on every configuration in signoff/, then signoff/pending

`signoff` is the project's sign-off tool and must be on the PATH, with ngspice, Verilator and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which `make check` prints. `.ci/run` installs the Python packages
it needs from PyPI (pytest, numpy, matplotlib, klayout) and the Debian packages make, g++ and python3-venv.

The CI run of commit b76495d (`.ci/run` on a fresh clone, empty HOME, 8 cores) took 3,868 s, of which the
fifteen inl runs (about 19,600 timepoints each) take most, against the 30-minute aim. It ended `SIGNOFF OPEN`.

Other targets: `make decoder` prints, at each corner, the swing, edges and skew of the clock at the flip-flop pins, the decoder spread and latency, the replica and clock latency, the sampling edge against the window centre and both blocks' power, and `make launch` repeats
convert at every corner with the data launch moved 30 ps either way.

## Ports of odec_top

| Port | Direction | Level and timing |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply |
| IREF | input | 100 uA sunk by the bias diode |
| CLKP, CLKN | input | CML, 0.6 Vpp differential, common mode VDD - 0.3 V, 50 ohm source per side; the output follows the rising edge |
| D5..D0 | input | Gray code, CMOS, launched at a fixed delay (tlaunch) after the rising clock edge |
| OUTP, OUTN | output | current outputs into 50 ohm on chip and the load, both to VDD; OUTP sinks the current of every cell whose bit is 1 |
| TRIM0..TRIM27 | input | four bits a MSB cell (TRIM[4k+3:4k] for cell k+1, bit 3 the sign), two's complement, static after calibration |
| CALSEL0..CALSEL6 | input | one-hot, routes MSB cell k+1 to SENSE; all low in operation |
| SWAP | input | exchanges the comparator inputs |
| CALCLK | input | CMOS calibration clock, 100 MHz nominal and at most 250 MHz, the rate that the inl bench simulates; the comparator evaluates while it is low. It must run during reset: odec_cal takes its reset synchronously, so reset must be held over at least two rising edges |
| CMPOUT | output | CMOS decision, held until the next evaluation. With SWAP low it is high when SENSE is below SENSEREF (cell current above the reference). The swap acts at the comparator inputs only, so CMPOUT inverts when SWAP is high, and odec_cal takes CMPOUT xor SWAP as its decision |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, odec_top.spice last |
| layout/ | odec_core.py, the layout script of the core, and centroid.py, its centroid check |
| benches/ | ngspice decks; stim_*.inc are generated by meas/stimulus.py |
| rtl/ | odec_cal.sv and its d_cosim wrapper |
| meas/ | Python measurements of the benches' records |
| signoff/ | odec.toml, odec_core.toml, the copied limits, pending |
| tests/ | tests of meas/ and layout/, cases/ written here, faults/ as patches |
| doc/ | design review table, design notes |
| signoff/ | odec.toml, the copied limits, pending |
| tests/ | tests of meas/, cases/ written here, faults/ as patches |
| doc/ | design review table, calibration benches, design notes |
