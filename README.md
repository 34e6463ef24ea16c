# ODEC

ODEC is a 6-bit, 4 GS/s current-steering transmit DAC on IHP SG13G2 for wireline link chips. It takes the
Gray-coded word of the link's flash ADC and delivers 10 mA of differential full scale (LSB 158.7 uA) into
50 ohm on chip per side, in parallel with the 50 ohm, 0.3 pF load of the bench. The three MSBs drive seven
thermometer cells of eight units and the three LSBs drive binary cells of four, two and one unit. Both
codes are decoded from Gray in static CMOS with every output at the same depth, and one CML master-slave
flip-flop per cell realigns them just ahead of the switch pairs (hybrid segmented decoding with CML
retiming). The flip-flops are clocked through a replica of the input buffer and decoder, so that their
sampling edge follows the decoder over process, supply and temperature. At power-up each MSB cell is
trimmed against an eight-unit reference cell by a comparator and a binary search in logic.

```
 D[5:0] Gray ──> decoder ──10 pairs──> 10 CML flip-flops ──> 10 switch pairs ──> OUTP/OUTN ── 50R on chip + 50R||0.3pF bench
 (CMOS)          (static CMOS)          ^ (CMOS clock)       ^ tail of each cell
 CLKP/N ──> receiver ──> replica of input buffer and decoder ──> clock tree     │
 IREF 100uA ──> bias ──> VBN, VBC, VBT ──> unit array: 7 MSB cells (trim, sign unit), LSB cells 4/2/1, reference cell
                                       │ MSB cell k via its cal cascode        │ reference cell
                                    SENSE ── 200R to VDD                    SENSEREF ── 200R to VDD
                                       └──────> comparator (swap, preamp, StrongARM, SR latch) ──> CMPOUT
 CALCLK, CMPOUT ──> odec_cal (SystemVerilog) ──> TRIM[27:0], CALSEL[6:0], SWAP
```

## Results

Every figure below is from the schematic, simulated in ngspice with the PDK's
models. The runs are the sign-off command's own: `signoff run signoff/odec.toml` of the first commit, stopped
after its convert bench ("run 1"), `signoff sim signoff/odec.toml BENCH --corner typical` of the second
commit ("sim"), and the `signoff run` of `.ci/run` on a fresh clone of the second commit ("CI"). The last
column says whether the row is met at that corner; a row is signed off only when it is met at all of its
corners, and `signoff/pending` lists every row that is not.

| Row | Limit | Figure | Corner | Run | Met |
|---|---|---|---|---|---|
| convert_typical, convert | 0 wrong codes | 46 wrong, worst 1.45 LSB, full scale 9.88 mA | typical | run 1 | no |
| convert | 0 wrong codes | 38 wrong, worst 1.05 LSB, full scale 10.06 mA | fast | run 1 | no |
| convert | 0 wrong codes | no clock at the flip-flops | slow | run 1 | no |
| sfdr | at least 34 dBc | 44.5 dBc (SNDR 36.0 dB) | typical | sim | yes |
| glitch | at most 1 pV.s | 0.22 pV.s; 2.5 pV.s against a plain step, with the clock ripple | typical | sim | yes |
| settling | at most 200 ps at slow | 296 ps at typical; on-chip OUTP capacitance 172 fF | typical | sim | no |
| power | at most 80 mW | 72.3 mW | typical | sim | yes |
| inl | at most 0.5 LSB | worst of five samples after calibration 0.136, 0.147 and 0.130 LSB (before calibration 0.185, 0.223, 0.164) | typical, slow, fast | CI | yes |
| dnl | at most 0.5 LSB | worst of five samples after calibration 0.123, 0.139 and 0.109 LSB | typical, slow, fast | CI | yes |
| every 4 GS/s row | | not measured: the flip-flop clock collapses | slow | CI | no |
| every 5 GS/s stretch row | | not measured at most corners: the flip-flop clock misses edges | | CI | no |
| sndr_model, model_agreement, logic and flow rows | | not built | | | no |

At typical the ten cells' delays from their flip-flop clock to the crossing of their switch gates lie
between 55.7 and 58.6 ps (spread 2.9 ps), and the output carries a clock ripple of 58 mV peak to peak with
the code held. One run of the inl bench took 19,816 timepoints and 26 minutes while sharing the machine.

Only the core is drawn so far, and the converter's benches still run its schematic. Its layout, sign-off
configuration (`signoff/odec_core.toml`) and extracted figures are described in `doc/notes/core-layout.rst`.
The wire-estimate capacitors were dropped from `circuits/odec_core.spice` with the layout, so those benches
now see the core without wiring until they run the extracted core. The figures above were taken with them.

## Use

    make          # builds the calibration logic for d_cosim and runs the convert bench at typical
    make layout   # draws the core, build/layout/odec_core.gds, with the PDK's KLayout PCells
    make centroid # compares the centroids of the core's matched groups in that GDS
    make check    # tests of meas/ and layout/, then signoff run on every configuration in signoff/, then signoff/pending

`signoff` is the project's sign-off tool and must be on the PATH, with ngspice, Verilator and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which `make check` prints. `.ci/run` installs the Python packages
it needs from PyPI (pytest, numpy, matplotlib, klayout) and the Debian packages make, g++ and python3-venv.

The CI run of the second commit (`.ci/run` on a fresh clone, empty HOME, 8 cores) took 3,906 s, of which the
fifteen inl runs take most, against the 30-minute aim. It ended `SIGNOFF OPEN`.

Other targets: `make decoder` prints the decoder and replica latency at each corner, and `make launch` repeats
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
| CALCLK | input | 100 MHz CMOS calibration clock; the comparator evaluates while it is low |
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
