# Simulation rate

Every read bench simulates the whole read path with the sense core from its extracted layout, the rest from schematics, and the controller in d_cosim. The powerup bench at typical covers 264 clock cycles after a 0.82 us ramp and reset (the 39-cycle settle, four fuses of 53 cycles and a 10-cycle tail). `signoff sim signoff/cinfuse.toml powerup --corner tt --samples 0` took 98 s of one ngspice thread, or 0.37 s a cycle.

We measured these steps on that run, each in a scratch copy:

| Change | CPU time (s) |
|---|---|
| as in the first extracted CI run | 141 |
| supply waves moved past the end of the run when off | 113 |
| and select drivers of buf_1 for buf_2, vntol 10 uV, abstol 10 pA | 98 |

The counts and hold levels were unchanged by the wave change. The other two moved the 0.7 R_ref count by one in one of the steps and not in the sum, which is within the read's resolution. A shorter settle of 20 cycles saved only 2% and was not taken. Cutting the tail to 2 cycles lost the last data sample.

The 48 mismatch runs of the powerup bench are still the largest part of CI, followed by the margin, stretch and supply benches, which read 256-cycle margin reads.

With the 64/4 mirror the same run took 94 s. ngspice's rusage gave 23 329 accepted and 4 840 rejected timepoints, 3.9 iterations each, and 62 s of the 88 s of analysis in device loads. The ramp and reset before start took 7 s of it. In scratch copies we tried three more tolerances, and none was taken:

| Option added | CPU time (s) | counts at 1.4 and 0.7 R_ref |
|---|---|---|
| none | 94 | 9, 17 |
| trtol=10 | 102 | 9, 17 |
| method=gear | 122 | 10, 17 |
| chgtol=1e-15 | 125 | 10, 17 |

The packet bench kept reltol 1e-5 for its charge figures. At 1e-4 it ran 12% faster at tt and the charge moved by up to 0.003%, and it now runs at 1e-4. Since its packets are fed from four pmirror blocks, and since their masters are fed by follower pairs and reference legs, it takes about four times as long as with ideal sources (880 s for the three corners in the CI run at d137707, 540 s with the masters on ideal sinks, 222 s with ideal sources throughout).

## Modes and bypass

The three modes added a clock gate, two buffers, the verify switches and the vth switch, and the verify, confirm and two-run supply benches. On the same machine and day, the powerup run at typical took 116 s of CPU on the design before the modes (d137707) and 121 s after, so the circuit itself costs little more. The first clean-clone CI run with the new benches took 275 CPU-minutes, while another simulation shared the machine.

ngspice's rusage on the powerup run (tt, `signoff sim`, extracted core) gave 23 333 accepted and 5 373 rejected timepoints, 4.6 iterations each, and 86 s of the 120 s of analysis in device loads. About half the transistors are kit cells that are idle for most of a read (twenty select buffers, the retime flop and its delays, the clock gate), and each is loaded at every iteration. The read benches now set `bypass=1`, with which ngspice skips the model of a device whose terminal voltages have not moved beyond its tolerances. Runs side by side in scratch copies:

| Options | Powerup CPU (s) | Load time (s) | Counts at 1.4 and 0.7 R_ref |
|---|---|---|---|
| as before | 150 | 107 | 10, 17 |
| bypass=1 | 111 | 67 | 10, 17 |
| klu | 145 | 105 | 10, 17 |
| bypass=1 and klu | 102 | 61 | 10, 17 (an unjudged count moved by one) |

The iterations and timepoints are the same with bypass. hold's lowest level moved by 1.5 mV. The column bench at slow took 368 s with bypass and 491 s without, and gave a headroom of 156.2 and 157.3 mV, with the same bits and counts within one. KLU was not taken then; see the end of this note. The replica fault is caught by the bias bench's DC fuse voltage instead of a vfuse read at every corner.

## Time-step tolerance

With an XSPICE device in the deck, ngspice sets trtol to 1 for the whole circuit (its default is 7), which is why a trtol option did nothing above; the control variable xtrtol overrides it. Runs of the powerup deck at typical in scratch copies (extracted sense core, the rest schematic), six at a time on the machine, counts of fuses 0 to 3 (0.1, 1.4, 10 and 0.7 R_ref):

| Setting | CPU (s) | Timepoints | Counts |
|---|---|---|---|
| trtol 1, max step 1 ns, as in the CI run at 0a6c5a3 | 107 | 29 017 | 32, 10, 1, 18 |
| reltol 1e-4 | 326 | 86 187 | 32, 10, 1, 18 |
| max step 2 ns | 103 | 24 388 | 32, 10, 1, 17 |
| reltol 5e-3 | 99 | 25 432 | 32, 9, 1, 18 |
| reltol 5e-3, klu, max step 2 ns | 77 | 20 591 | 32, 8, 1, 17 |
| xtrtol 7 | 60 | 15 627 | 32, 10, 2, 17 |
| xtrtol 5 | 58 | 15 896 | 32, 10, 1, 18 |
| xtrtol 3 | 86 | 20 506 | 22, 12, 1, 15 |
| xtrtol 3, no bypass | 133 | 19 998 | 0, 0, 0, 0 |

At xtrtol 3 one step of 0.37 ns crossed the whole rise of the comparator's clock, and the latch came out of that step in the wrong state, with hold 0.77 V above vth; without bypass no bit was steered in the whole run. The same deck with one command added after the transient (rusage) counted 18 at 0.7 R_ref where the deck without it counted 17, so a count can move by one between equivalent decks. At typical the judged counts of 10 and 17 lie 3 below and 4 above the power-up threshold of 13.

Three runs side by side later the same day gave 65 s for xtrtol 7, 47 s for xtrtol 7 with a 2 ns maximum step and 50 s with 4 ns, all counting 32, 9 or 10, 2 and 17. The machine's speed moved by a quarter within the hour (the plain deck took 100 to 131 s alone), and the clean-clone CI run at 0a6c5a3 took 305 CPU-minutes against 249 at 7254712 for nearly the same work.

A step across the latch's regeneration shows as a decision against the input, so read.ngs now judges the clocked cycles of every read: hold - vth 1 ns after the rising clock edge against b 35 ns after it, counting the cycles where the input exceeds 100 mV (over fifteen times the 5 to 6 mV sigma of the comparator and vth offset that the model fits) and b disagrees. Each read bench prints this as wrong_decisions, and a row of signoff/cinfuse.toml holds it at 0 at the bench's corners. With xtrtol 7 and a 2 ns step (`signoff sim` runs at tt unless named):

| Run | wrong_decisions at xtrtol 7 | at trtol 1, 1 ns |
|---|---|---|
| powerup, tt, nominal | 0 | 0 |
| column, margin, current, vfuse, verify, confirm, agreement, tt | 0 | |
| supply, wave on, tt | 8 (inputs of 101 to 123 mV) | 0 |
| margin, tt at -40 C | 11 | |
| margin, tt at 125 C | 2 | |
| margin, fast at -40 C | not run; 0 at xtrtol 2 | 0 |
| powerup, the 48 mismatch runs | 1 to 209 in 20 runs, and a wrong bit in three fast samples; 28 in fast sample 1 | 0 in fast sample 1 |

So the read benches stay at trtol 1, and the check stays as a guard of the decisions, of the circuit and of the time steps alike. xtrtol 2 saved only 6% on the margin run. The packet bench, which has no XSPICE device, now takes 0.5 ns steps at most instead of 0.1 ns: at tt it ran in 132 s instead of 205 s, the charge error moved from 0.0247 to 0.0271% and the timing shift from 0.011 to 0.002%, and the other packet figures were unchanged.

## KLU and a 2 ns step

The clean-clone CI run at 9df9ad2 took 219 CPU-minutes, against the budget of 200, with the powerup bench's 48 runs at 104 s each. Two copies each of its tt sample 5, run side by side at trtol 1: 126 and 130 s as in that run, 97 and 98 s with KLU and a 2 ns maximum step, with counts of 32, 10, 2 and 18 against 32, 10, 2 and 17 and no wrong decision in either. The earlier separate trials of KLU and of the 2 ns step, six runs at a time, had shown 2 and 4%.

The clean-clone CI run with both (c77c937) then gave wrong decisions in two of the 48 powerup runs, 4 in fast sample 14, whose 0.1 R_ref fuse counted 29 of 32, and 1 in fast sample 16; every other read bench had none. The run at 9df9ad2 had none in any run. The read benches went back to Sparse and a 1 ns step. That run's spec check still passed, because powerup_decisions had samples but no corners, and signoff then judges the samples at typical alone; the row now names all three corners.
