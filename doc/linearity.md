# Margin count against fuse ratio

A margin read counts the packets steered from hold over 256 cycles. With a packet of 2.5 I_ref and a fuse current of I_ref / k, where k = R_fuse / R_ref, the count would be 256 / (2.5 k), which is 102.4 at k = 1, and the controller reads a count below 102 as blown. The fuse current is V_F / R_fuse, and V_F falls as the current rises because the follower's V_GS grows with it. The real count is therefore compressed towards its value at k = 1. We measured this on the transistor read path at the fast corner and compared it with the behavioural model at all three corners.

## Runs

`make linearity LINEARITY_JOBS=6` was run at commit 2524ca5 (pmirror with 64/4 units under 64/0.5 cascodes) on 2026-12-24 from 00:01:31 UTC and took 5 min 47 s, six runs at once. The work tree held uncommitted changes to README.md and three documents in doc/, which none of these runs reads. Every figure below comes from this run, whose collected figures are in build/linearity/figures.txt.

The fast corner is ff at 1.98 V and 125 C with res and cap low. All runs go through `signoff sim` with benches/linearity.toml, which adds the four benches below to the project's configuration and is not used in CI.

| Run | What it simulates | Wall (s) | CPU (s) |
|---|---|---|---|
| linearity_a, fast | margin read of fuses at 0.8, 1.0 and 1.2 | 344 | 339 |
| linearity_b, fast | margin read of fuses at 0.9, 1.1 and 1.25 | 347 | 342 |
| linearity_c, fast | margin read of fuses at 0.5 and 2.0 | 248 | 245 |
| linearity_model, tt | model block runs and model counts | 33 | 32 |
| linearity_model, slow | model block runs and model counts | 47 | 46 |
| linearity_model, fast | model block runs and model counts | 35 | 34 |

The three reads simulate the whole read path with the controller in d_cosim, as the margin bench does. The sense core (follower_pair, pmirror, packet and strongarm) is its extracted layout with capacitance only, and the rest is schematic. The fuses are bench models of k R_ref. Each deck reads its fuses in turn without resetting hold, and every fuse gets its park cycle and 20 free cycles before the 256 counted ones.

The model runs use model/linearity_model.py. It runs the model bench's bias and packet block runs at the corner, on the same extracted core, and fits the loop as the model bench does. It then reads each k alone after the settle, with a nominal part and without noise. The mismatch and comparator runs of the model bench are left out, because a nominal count does not use them.

## Results at fast

The ratio error is 2.5 count k / 256 - 1, the error of R_ref / R_fuse as the count reads it.

| k | Transistor count | Model count | Ideal count | Transistor ratio error (%) | Model ratio error (%) |
|---|---|---|---|---|---|
| 0.50 | 181 | 181 | 204.8 | -11.62 | -11.62 |
| 0.80 | 123 | 123 | 128.0 | -3.91 | -3.91 |
| 0.90 | 112 | 111 | 113.8 | -1.56 | -2.44 |
| 1.00 | 103 | 102 | 102.4 | 0.59 | -0.39 |
| 1.10 | 95 | 95 | 93.1 | 2.05 | 2.05 |
| 1.20 | 88 | 87 | 85.3 | 3.12 | 1.95 |
| 1.25 | 85 | 85 | 81.9 | 3.76 | 3.76 |
| 2.00 | 57 | 57 | 51.2 | 11.33 | 11.33 |

- The model agrees with the transistors within one count at every point. With the earlier 32/2 mirror units the two differed by 2 counts at 1.25.
- The count is compressed about k = 1. From 0.8 to 1.25 the transistor ratio error runs from -3.9% to +3.8%. This is the DC ratio error of 3.9% at fast given in the datasheet (Electrical characteristics), plus the one-count resolution of a 256-cycle read. The model's fuse current table shows the cause. At fast a fuse at 0.5 R_ref draws 1.77 times the current of a reference-value fuse, and one at 2 R_ref draws 0.56 times.
- The error is small at k = 1, so the margin decision stays in place. The fuse at 1.0 counts 103 and reads intact, and the one at 1.1 counts 95 and reads blown. The model's fast curve crosses 102 between 1.00 and 1.05, against 1.004 for the ideal count.
- Far from the threshold the count is a poor measure of the ratio. A fuse at 0.5 reads as 0.57 and one at 2.0 as 1.80.
- Hold stayed between 0.941 and 1.184 V in the first two reads. The read of 0.5 and 2.0 took it from 0.989 to 1.232 V, 18 mV under the 1.25 V limit of the hold_high row, which is judged only at 0.9 and 1.1.

## Model at the three corners

| k | tt | slow | fast | Ideal |
|---|---|---|---|---|
| 0.50 | 185 | 189 | 181 | 204.8 |
| 0.80 | 124 | 125 | 123 | 128.0 |
| 0.90 | 112 | 112 | 111 | 113.8 |
| 1.00 | 102 | 102 | 102 | 102.4 |
| 1.10 | 95 | 95 | 95 | 93.1 |
| 1.25 | 84 | 84 | 85 | 81.9 |
| 1.50 | 71 | 71 | 73 | 68.3 |
| 2.00 | 55 | 54 | 57 | 51.2 |

The corners differ by at most one count from 0.9 to 1.35. Below that, fast counts up to 8 fewer than slow, and above 1.35 fast counts up to 4 more than slow and up to 3 more than tt. The fitted packet is 2.504, 2.504 and 2.509 reference currents at tt, slow and fast. The full curves in 0.05 steps are in the collected figures.

The model bench tabulates the fuse current from 0.8 to 1.25 only. For this sweep its bias run is made over 0.5 to 2.0 in steps of 0.05, which holds every point of its own table. Nothing else in the fit depends on k. The packet charge and the share of it that lands before the next decision, the run charge, the hold capacitance and the hold slope of the fuse current are all taken at k = 1. At fast the transistor reads at 0.5 and 2.0 agree with the extended model within one count, so we show the curves over the whole range. No transistor read of this run checks the extension at tt or slow.

## Figure

![count against k](count_k.png)

The lines are the model at tt, slow and fast, fitted to its block runs with the extracted sense core. The circles are the transistor reads at fast (extracted sense core, the rest schematic), the dashed line is the ideal count and the dotted line the threshold of 102. `make linearity-plot` draws the picture with doc/plot_count.py from build/linearity/figures.txt of the run above. It uses Python 3.11 and ImageMagick's convert, because no Python on this machine has matplotlib.

## Failure of the first run

The first `make linearity`, at commit 86afd2e on 2026-12-23 from 19:04:41 UTC, failed because the model run at tt gave no value. ngspice prints its gmin-stepping notes to stderr without buffering, while its stdout goes out in blocks, and the model bench's block-run helper writes both into one log. One note landed inside a figure line (`ifuse_k155 = 7.5Note: Starting dynamic gmin stepping`), so the figure was not a number and the run failed. The model bench's own bias run prints the same notes (48 of them at fast), so its figures could be split in the same way. For the next run at that commit model/linearity_model.py gave stderr a file of its own. After it the model bench's helper was changed to do the same, and model/linearity_model.py now uses that helper. That run reproduced every transistor count and every fast and slow model count of the first exactly. The first run used 982 s of CPU and the second 1008 s.

## Estimates and limits

- The model counts are nominal, without mismatch or noise. Each fuse is read alone after the settle, while the transistor decks read two or three fuses in turn with hold carried over.
- A single 256-cycle count resolves the ratio to one count, which is 1% at k = 1, 0.5% at 0.5 and 2% at 2.
- Only the fast corner has transistor reads here. Each read is one deterministic run of a nominal part.

## Running

`make linearity` runs the six simulations two at a time (LINEARITY_JOBS) into build/linearity, logging each one, and then collects them with model/linearity_figures.py. A run that gives no value, or lacks one of its counts, is listed as FAILED in build/linearity/figures.txt and makes the target fail. The three reads take about 15 minutes of CPU. `make linearity-plot` draws doc/count_k.png again from the last collected figures.
