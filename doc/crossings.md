# Range crossings

The locked limits hold the read path at three corners. The specification allows a supply of 1.62 to 1.98 V and -40 to 125 C with any process and passive corner, so before the corners count as closed we run each block's bench once, outside CI, at the crossings that those three corners leave out. Process and passives are also crossed, because vth and the reference current follow res_high_po while the mirrors, followers and comparator follow the transistors.

All figures below come from one run of `make crossings CROSSINGS_JOBS=7` on 2026-12-23, on the tree of commit 880fcbc (pmirror with 64/4 units under 64/0.5 cascodes; the bias and packet benches fed from the packet and pmirror blocks). The sense core (follower_pair, pmirror, packet, strongarm) was simulated from its extracted layout with capacitance only, and every other block from its schematic. It replaces the run at befea8b, whose figures for the earlier mirror are in the git history of this file.

## Crossings

| Crossing | Process | Supply (V) | Temperature (C) | res and cap | signoff options |
|---|---|---|---|---|---|
| slow | ss | 1.62 | -40 | high | `--corner slow --at temp=-40` |
| fast_1v62 | ff | 1.62 | 125 | low | `--corner fast --at vdd=1.62 --at temp=125` |
| ss_res_low | ss | 1.62 | -40 | low | `--corner ss_res_low --at temp=-40` |
| ff_res_high | ff | 1.98 | 125 | high | `--corner ff_res_high --at temp=125` |
| fast_cold | ff | 1.98 | -40 | low | `--corner fast --at temp=-40` |

The corners ss_res_low and ff_res_high are not in the lock. They are added in benches/crossings.toml, which includes signoff/cinfuse.toml, and in benches/crossings_core.toml, which includes signoff/core.toml. Two files are needed because the read path is of kind models and the block configuration of kind analog, and an included file cannot change the kind. Both stay out of signoff/ to keep CI from running them.

Every crossing names its temperature, even where the corner already has it. signoff keys a run by its corner and its conditions, so the margin rows with their own temperature (hold_low_fast_cold, hold_high_slow_hot) would otherwise add margin runs at other points. With the temperature given, every row of a bench shares one run.

## Running

`make crossings` runs the 45 simulations (9 benches at 5 crossings) with `signoff sim -j 1`, four at once unless CROSSINGS_JOBS says otherwise, each into build/crossings/BENCH.CROSSING with its log beside it. It then collects every figure and row line in build/crossings/figures.txt. A run with no row line, or with a row that was not measured, is printed as FAILED with its reason and makes the target fail. A missed row does not, because it is a result. A subset can be run by setting CROSSING_BENCHES or CROSSING_POINTS on the command line. `make crossing-figures` collects the lines again from the logs without simulating.

## Results

Each entry gives the figure and the verdict of every row that the figure feeds, against that row's limit at that crossing. The rows column_read_tt and margin_decision_tt are held at tt only, headroom_slow at slow only, and hold_low_fast_cold and hold_high_slow_hot at one crossing each, so a miss of theirs elsewhere is a finding and not a failed row of the configuration. Those two margin rows share their figures with hold_low and hold_high and always get the same verdict. All 45 runs gave figures.

### column

| Crossing | bit_errors, column_read_tt and column_read (at most 0) | headroom_mv, headroom_slow (at least 100) | hold_lo, hold_hi (V) |
|---|---|---|---|
| slow | 0, met | 157.7, met | 0.826, 1.559 |
| fast_1v62 | 0, met | -27.8, missed | 0.789, 1.516 |
| ss_res_low | 0, met | 125.6, met | 0.753, 1.556 |
| ff_res_high | 0, met | -64.5, missed | 1.018, 1.884 |
| fast_cold | 0, met | 138.8, met | 0.913, 1.911 |

The column's hold_lo and hold_hi span the whole read, the settle and the moves between fuses of 0.1 to 10 R_ref included, so they are not held to the margin read's window.

### margin

| Crossing | errors, margin_decision_tt (at most 0) | hold_min_v, hold_low and hold_low_fast_cold (at least 0.75) | hold_max_v, hold_high and hold_high_slow_hot (at most 1.25) | count_k090, count_k110 |
|---|---|---|---|---|
| slow | 0, met | 0.872, met | 1.047, met | 113, 94 |
| fast_1v62 | 0, met | 0.801, met | 1.024, met | 112, 95 |
| ss_res_low | 0, met | 0.767, met | 0.988, met | 111, 95 |
| ff_res_high | 0, met | 1.064, met | 1.243, met | 112, 94 |
| fast_cold | 0, met | 0.926, met | 1.150, met | 112, 94 |

### packet

| Crossing | packet_charge (%, at most 0.2) | packet_timing (%, at most 0.1) | packet_node_x (mV, at most 50) | packet_headroom (mV, at least 100) | dump_peaking (dB, at most 1) | dump_stability (deg, at least 60) |
|---|---|---|---|---|---|---|
| slow | 0.009, met | 0.0009, met | 0.07, met | 165.6, met | 0, met | 79.2, met |
| fast_1v62 | 0.036, met | 0.0003, met | 1.0, met | 125.3, met | 0, met | 75.5, met |
| ss_res_low | 0.010, met | 0.0007, met | 0.07, met | 148.0, met | 0, met | 76.7, met |
| ff_res_high | 0.041, met | 0.0002, met | 11.9, met | 120.9, met | 0, met | 76.8, met |
| fast_cold | 0.036, met | 0.00002, met | 5.1, met | 158.2, met | 0, met | 74.1, met |

### comparator

| Crossing | errors, comparator_errors (at most 0) | t_1mv_ns, comparator_time (at most 15) | retime_overlap_ns, retime_overlap (at least 0.1) | t_100mv_ns |
|---|---|---|---|---|
| slow | 0, met | 1.24, met | 0.52, met | 0.76 |
| fast_1v62 | 0, met | 0.63, met | 0.48, met | 0.38 |
| ss_res_low | 0, met | 1.24, met | 0.52, met | 0.76 |
| ff_res_high | 0, met | 0.64, met | 0.32, met | 0.35 |
| fast_cold | 0, met | 0.61, met | 0.28, met | 0.36 |

### bias

| Crossing | ratio_error_pct, dc_ratio (at most 6) | rref_kohm | vf_v | vth_v | idd_ua |
|---|---|---|---|---|---|
| slow | 2.64, met | 26.88 | 0.294 | 0.975 | 90.7 |
| fast_1v62 | 4.01, met | 22.59 | 0.252 | 0.932 | 95.0 |
| ss_res_low | 3.30, met | 20.19 | 0.221 | 0.897 | 95.2 |
| ff_res_high | 3.18, met | 30.09 | 0.336 | 1.170 | 93.8 |
| fast_cold | 3.10, met | 20.83 | 0.232 | 1.058 | 100.2 |

vth now spans 0.90 to 1.17 V over the crossings, against 0.79 to 1.22 V with the plain R_th of the earlier run. idd_ua of the bias bench includes the divider's current from vdd.

### Block benches

The follower pair runs its 16 mismatch samples at each crossing, and its row takes 3 sigma of them.

| Crossing | follower_offset (mV, at most 3) | mirror_ratio (%, at most 0.3) | packet_charge_alone (%, at most 0.2) | decision_1mv (ns, at most 15) |
|---|---|---|---|---|
| slow | 1.933, met | 0.222, met | 0.008, met | 1.342, met |
| fast_1v62 | 1.920, met | 0.246, met | 0.037, met | 0.704, met |
| ss_res_low | 1.914, met | 0.319, missed | 0.010, met | 1.342, met |
| ff_res_high | 1.938, met | 0.116, met | 0.043, met | 0.697, met |
| fast_cold | 1.946, met | 0.176, met | 0.037, met | 0.611, met |

The comparator and strongarm figures are the same at slow and ss_res_low, because neither bench contains a kit resistor or MIM capacitor.

## Missed rows

- headroom_slow misses at fast_1v62 (-27.8 mV) and ff_res_high (-64.5 mV), both fast and hot, on the mirror masters' cascodes. A negative figure means that at least one of the probed mirror, follower or packet devices leaves saturation during the settle. The column still reads all 16 fuses correctly there. At ss_res_low it now holds 125.6 mV (91.5 mV with the earlier mirror).
- mirror_ratio misses only at ss_res_low (0.319%). With 32/2 units it missed at four crossings, by up to 0.562%.

The hold window is met at every crossing. The closest figure is hold_max_v at ff_res_high, 1.243 V against 1.25 V. The packet and comparator rows are met at every crossing. In this run the packet bench printed ipk_copy_pct, the packet's input current from its pmirror copy against I_ref, at 0.06 to 0.87%. The charge figures are taken against the measured current, and the bench now prints that current's range in uA instead.

## Run time

| Bench | CPU time per run (s) |
|---|---|
| column | 318 to 371, 593 at fast_cold |
| margin | 223 to 286, 400 at fast_cold |
| packet | 171 to 247 |
| comparator | 14 to 15 |
| bias and block benches | 2 to 5 |

Seven simulations ran at once on the 8-core machine, and the whole target took 12.2 minutes of wall time and 77 CPU-minutes. The packet bench now carries four pmirror blocks, which is why it takes about three times as long as before.
