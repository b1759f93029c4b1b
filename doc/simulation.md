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

The iterations and timepoints are the same with bypass. hold's lowest level moved by 1.5 mV. The column bench at slow took 368 s with bypass and 491 s without, and gave a headroom of 156.2 and 157.3 mV, with the same bits and counts within one. KLU was not taken. The replica fault is caught by the bias bench's DC fuse voltage instead of a vfuse read at every corner.
