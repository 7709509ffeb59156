# Budget

Measured run counts and times of Ovnix.

## 1. Continuous integration

`.ci/run` ran whole on a clean clone with an empty HOME, limited to 2 cores of this machine by `taskset -c 0,1`, on 2026-12-20. The table gives each step's start from the script's own clock. The whole run took 481 s, under the 55-minute limit that the script sets itself.

| Step | Started at | Took | Content |
|---|---|---|---|
| setup | 0 s | 0 s | tools present, nothing installed |
| `make test` | 0 s | 141 s | release build from a cold crate cache, 87 tests passed and 1 ignored |
| `make misses` | 141 s | 1 s | one listed miss, as listed |
| `make sample` | 142 s | 109 s | `hold` at three presets, `char` of sg13g2_nand3_1 at hot-slow, merge |
| `make check` | 251 s | 2 s | OpenSTA and Yosys on three libraries |
| `signoff run` | 253 s | 228 s | SIGNOFF PASS |

The sign-off checks took the times below in the same run.

| Check | Took | Content |
|---|---|---|
| liberty, reference, logic, arcs | 20 s | one cell at three corners |
| spec | 59 s | six `verify hold` benches at three corners, 18 runs |
| faults | 167 s | `hold_swapped_nand3` and `nand3_xn2_long`, each rebuilt in a copy |

## 2. Models

`ovnix hold` runs one ngspice session per preset. In the CI run above, the three presets took 17 s on 2 cores. On all 8 cores they took 10.6 s.

`ovnix char` of sg13g2_nand3_1 in `make models` on 8 cores, on 2026-12-20 after the step rule of the design review, gave the counts below. The three presets ran together in 86 s of ngspice time, and `make models` took 103 s in all.

| Preset | Transients | Sessions | Largest refined table | Worst centre error over its allowance |
|---|---|---|---|---|
| hot-slow | 1041 | 21 | 11 by 9 | 0.937, A→Y rise delay |
| typical | 1106 | 21 | 12 by 9 | 0.991, A→Y rise delay |
| cold-fast | 1235 | 20 | 12 by 10 | 0.919, C→Y fall slew |

The hot-slow sample alone took 91 s of ngspice time in the `make sample` step on 2 cores in the CI run. Its first round of 511 transients took about 50 s.

## 3. Scale

The measured figures leave room for growth. Each further Liberty cell adds its own `char` sample only if it joins the CI sample, about 100 s on 2 cores per unate cell at hot-slow. Each `verify hold` bench adds about 3 s a corner.
