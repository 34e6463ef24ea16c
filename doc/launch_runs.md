# Launch sweep

Every convert run of `make launch` on commit 3acb47d (extracted core, the other blocks from their schematics), as `meas/launch_table.py build/launch` prints them. To shorten the sweep, four of its six chains (typical and fast, both sides) were stopped partway, and their remaining launches were run in parallel by the same loop of the target's own command (`signoff sim signoff/odec.toml convert --corner CORNER --at fclk=4e9 --at tlaunch=Te-12 -j 1`) from launches further out, on the same tree. Every launch was run once.

| Launch (ps) | Corner | Wrong codes | Worst error (LSB) | Full scale (mA) |
|---|---|---|---|---|
| 58 | typical | 64 | 9.11 | 8.68 |
| 68 | typical | 0 | 0.19 | 9.98 |
| 78 | typical | 0 | 0.18 | 9.98 |
| 88 | typical | 0 | 0.18 | 9.97 |
| 98 | typical | 0 | 0.18 | 9.97 |
| 108 | typical | 0 | 0.18 | 9.98 |
| 118 | typical | 0 | 0.18 | 9.98 |
| 128 | typical | 0 | 0.18 | 9.97 |
| 138 | typical | 0 | 0.18 | 9.97 |
| 148 | typical | 0 | 0.19 | 9.98 |
| 158 | typical | 0 | 0.19 | 9.97 |
| 168 | typical | 0 | 0.19 | 9.98 |
| 178 | typical | 0 | 0.20 | 10.00 |
| 188 | typical | 0 | 0.19 | 10.00 |
| 198 | typical | 0 | 0.19 | 10.00 |
| 208 | typical | 0 | 0.21 | 10.01 |
| 218 | typical | 0 | 0.20 | 10.00 |
| 228 | typical | 0 | 0.21 | 10.00 |
| 238 | typical | 0 | 0.20 | 9.99 |
| 248 | typical | 0 | 0.21 | 9.99 |
| 258 | typical | 5 | 1.29 | 10.02 |
| 88 | slow | 64 | 0.47 | 9.73 |
| 98 | slow | 0 | 0.29 | 9.87 |
| 108 | slow | 0 | 0.33 | 9.90 |
| 118 | slow | 0 | 0.31 | 9.86 |
| 128 | slow | 0 | 0.31 | 9.84 |
| 138 | slow | 0 | 0.33 | 9.84 |
| 148 | slow | 0 | 0.31 | 9.84 |
| 158 | slow | 0 | 0.32 | 9.85 |
| 168 | slow | 0 | 0.32 | 9.86 |
| 178 | slow | 0 | 0.31 | 9.86 |
| 188 | slow | 0 | 0.33 | 9.86 |
| 198 | slow | 0 | 0.32 | 9.87 |
| 208 | slow | 0 | 0.33 | 9.88 |
| 218 | slow | 0 | 0.33 | 9.84 |
| 228 | slow | 64 | 0.75 | 9.77 |
| 38 | fast | not read: the output fits no pairing with the stimulus: at best 3.94 LSB rms, 15.2 LSB worst | | |
| 48 | fast | 0 | 0.27 | 10.13 |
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
| 178 | fast | 0 | 0.18 | 10.10 |
| 188 | fast | 0 | 0.17 | 10.10 |
| 198 | fast | 0 | 0.17 | 10.09 |
| 208 | fast | 0 | 0.17 | 10.09 |
| 218 | fast | 0 | 0.17 | 10.09 |
| 228 | fast | 0 | 0.17 | 10.09 |
| 238 | fast | 0 | 0.17 | 10.09 |
| 248 | fast | 0 | 0.18 | 10.09 |
| 258 | fast | 0 | 0.23 | 10.10 |
| 268 | fast | not read: the output fits no pairing with the stimulus: at best 5.35 LSB rms, 22.6 LSB worst | | |

| Corner | Failing, early (ps) | Earliest passing (ps) | Latest passing (ps) | Failing, late (ps) |
|---|---|---|---|---|
| typical | 58 | 68 | 248 | 258 |
| slow | 88 | 98 | 218 | 228 |
| fast | 38 | 48 | 258 | 268 |

Common window 98 to 218 ps, centre 158 ps, 60 ps to spare either way.
