# Launch sweep

Every convert run of `make launch` on commit 00e9e4a, with the late side at fast continued on commit 95fbfef (extracted core, the other blocks from their schematics), as `meas/launch_table.py build/launch` prints them.

| Launch (ps) | Corner | Wrong codes | Worst error (LSB) | Full scale (mA) |
|---|---|---|---|---|
| 58 | typical | not read: the output fits no pairing with the stimulus: at best 2.04 LSB rms, 6.2 LSB worst | | |
| 68 | typical | 0 | 0.18 | 9.98 |
| 78 | typical | 0 | 0.18 | 9.98 |
| 88 | typical | 0 | 0.18 | 9.97 |
| 98 | typical | 0 | 0.18 | 9.97 |
| 108 | typical | 0 | 0.18 | 9.98 |
| 118 | typical | 0 | 0.18 | 9.98 |
| 128 | typical | 0 | 0.18 | 9.97 |
| 138 | typical | 0 | 0.18 | 9.98 |
| 148 | typical | 0 | 0.19 | 9.98 |
| 158 | typical | 0 | 0.19 | 9.98 |
| 168 | typical | 0 | 0.19 | 9.98 |
| 178 | typical | 0 | 0.19 | 10.00 |
| 188 | typical | 0 | 0.19 | 10.00 |
| 198 | typical | 0 | 0.19 | 10.00 |
| 208 | typical | 0 | 0.19 | 10.01 |
| 218 | typical | 0 | 0.18 | 10.00 |
| 228 | typical | 0 | 0.18 | 10.00 |
| 238 | typical | 0 | 0.18 | 10.00 |
| 248 | typical | 64 | 3.98 | 9.67 |
| 88 | slow | 64 | 0.46 | 9.73 |
| 98 | slow | 0 | 0.29 | 9.87 |
| 108 | slow | 0 | 0.34 | 9.90 |
| 118 | slow | 0 | 0.31 | 9.86 |
| 128 | slow | 0 | 0.31 | 9.84 |
| 138 | slow | 0 | 0.33 | 9.84 |
| 148 | slow | 0 | 0.32 | 9.84 |
| 158 | slow | 0 | 0.32 | 9.85 |
| 168 | slow | 0 | 0.42 | 9.85 |
| 178 | slow | 1 | 1.40 | 9.86 |
| 38 | fast | not read: the output fits no pairing with the stimulus: at best 6.46 LSB rms, 12.0 LSB worst | | |
| 48 | fast | 0 | 0.17 | 10.13 |
| 58 | fast | 0 | 0.17 | 10.10 |
| 68 | fast | 0 | 0.16 | 10.09 |
| 78 | fast | 0 | 0.16 | 10.09 |
| 88 | fast | 0 | 0.16 | 10.09 |
| 98 | fast | 0 | 0.16 | 10.09 |
| 108 | fast | 0 | 0.17 | 10.09 |
| 118 | fast | 0 | 0.17 | 10.09 |
| 128 | fast | 0 | 0.18 | 10.10 |
| 138 | fast | 0 | 0.18 | 10.10 |
| 148 | fast | 0 | 0.19 | 10.10 |
| 158 | fast | 0 | 0.19 | 10.10 |
| 168 | fast | 0 | 0.19 | 10.10 |
| 178 | fast | 0 | 0.19 | 10.10 |
| 188 | fast | 0 | 0.18 | 10.10 |
| 198 | fast | 0 | 0.17 | 10.09 |
| 208 | fast | 0 | 0.17 | 10.09 |
| 218 | fast | 0 | 0.17 | 10.09 |
| 228 | fast | 0 | 0.17 | 10.09 |
| 238 | fast | 0 | 0.17 | 10.09 |
| 248 | fast | 0 | 0.17 | 10.09 |
| 258 | fast | 64 | 5.71 | 9.62 |
| 268 | fast | not read: the output fits no pairing with the stimulus: at best 9.54 LSB rms, 20.4 LSB worst | | |

| Corner | Failing, early (ps) | Earliest passing (ps) | Latest passing (ps) | Failing, late (ps) |
|---|---|---|---|---|
| typical | 58 | 68 | 238 | 248 |
| slow | 88 | 98 | 168 | 178 |
| fast | 38 | 48 | 248 | 258 |

Common window 98 to 168 ps, centre 133 ps, 35 ps to spare either way.
