# cinfuse datasheet

cinfuse reads a column of sixteen OTP fuses in SKY130 at 1.8 V by charge balancing against a res_high_po reference. The selected fuse and the reference each sit under a source follower whose gate comes from a replica bias, so both see V_F (0.275 V at typical). A PMOS mirror copies the fuse current onto a hold capacitor, and on each clock where the comparator finds hold above vth a packet of 2.5 times the reference current is taken from hold for exactly one period. The controller counts those packets. A count below the threshold reads as blown (bit 1).

The sense core (follower_pair, pmirror, packet, strongarm) is drawn, and every transistor figure here comes from its extracted layout (capacitance only) with the other blocks as schematics. The electrical figures come from the CI run of 2026-12-24 at commit d137707 (`.ci/run`, `signoff run signoff/cinfuse.toml`), and each table says which bench made them. Model figures come from the behavioural model, fitted at each corner to its own block runs in that CI run.

## Blocks

| Block | Topology |
|---|---|
| replica_bias | diode-connected nfet_01v8 (5 fingers of 4/0.5) fed with the 5 uA ibias, dummy select, R_rep of 11 res_high_po units (2.2 R_ref). An inverter and nfet pull vg to ground while en is low. |
| follower_pair | two nfet_01v8 source followers of 11 fingers of 4/0.5 on vg, one for the selected fuse and one for the reference |
| ref_leg | dummy select (6/0.25, gate from a kit buffer held high) and R_ref, five 5 kOhm res_high_po units (0.69 um wide) |
| fuse_column | sixteen nfet_01v8 selects of 6/0.25 from the bit line to f[i], and a park leg (select and R_ref copy) that loads the bit line whenever no fuse is selected |
| pmirror | pfet_01v8_lvt wide-swing cascode mirror, units of 64/4 under cascodes of 64/0.5, with an n-tap strip between the two rows. Masters on both follower drains, copies of I_fuse to hold and of I_ref to the packet master, its cascode bias and vth. The cascode gate comes from a third follower, a diode unit and a 3-unit resistor. |
| packet | nfet_01v8 master of 2 units and output of 5 units (8/2) under 4/0.5 cascodes. 2/0.15 nfets steer node x to hold (b) or to a dump node, which an amplifier and a native nfet_03v3_nvt follower hold at vth. |
| hold_caps | C_hold 9.0 pF and C_th 5.1 pF (cap_mim_m3_1). R_th of 9 res_high_po units to vss and 13 to vdd: vth = I_ref (Ra \|\| Rb) + 0.41 vdd, about 1.03 V at tt |
| strongarm | StrongARM latch, nfet_01v8_lvt input pair 4/0.3, cross-coupled nfet and pfet_01v8_lvt, four precharge pfets |
| sr_latch | two kit nand2_1 |
| retime | kit dfrtn_1 on the falling clock edge. b and bb are ORs of the bit and its delayed copy (dlygate4sd3_1), so they overlap at every change. |
| clkbuf | kit clkinv_1 and clkinv_4 |
| sel_driver | eighteen kit buf_1, between the controller's bridges and the select, park and enable gates |
| controller | rtl/cinfuse_ctrl.sv: start synchroniser, read sequencer, 9-bit counter and threshold compare. The count pins take the counter's value once a fuse. |

## Read timing

| Read | Cycles at 25 MHz | Time |
|---|---|---|
| settle after start (park leg selected) | 39 | 1.56 us |
| power-up read of one fuse (1 parked, 20 free, 32 counted) | 53 | 2.12 us |
| margin read of one fuse (1 parked, 20 free, 256 counted) | 277 | 11.08 us |
| power-up read of the column | 39 + 16 x 53 | 35.5 us |

The power-up threshold is 13 of 32 and the margin threshold 102 of 256, which sit at ratios of R_fuse / R_ref of 0.985 and 1.004.

## Electrical characteristics

tt is 1.8 V and 27 C, slow is ss, 1.62 V, -40 C with res and cap high, and fast is ff, 1.98 V, 125 C with res and cap low.

| Parameter | Condition | Bench | tt | slow | fast |
|---|---|---|---|---|---|
| read supply current | reference-value fuse, single power-up read | current | 127.4 uA | | |
| idle supply current | after reset, before start | current | 30.1 uA | | |
| fuse voltage V_F | k = 1 | vfuse | 0.273 V | 0.294 V | 0.254 V |
| highest fuse voltage | fuses up to 10 R_ref, whole read | vfuse | 0.362 V | 0.374 V | 0.383 V |
| open-fuse voltage | 1000 R_ref fuse while it is selected | vfuse | 0.486 V | 0.473 V | 0.514 V |
| intact-fuse read current | k = 0.7, the intact read point | bias | 15.06 uA | 15.00 uA | 15.09 uA |
| voltage across that fuse | k = 0.7 | bias | 0.260 V | 0.282 V | 0.239 V |
| read current of a near-short fuse | k = 0.01 | bias | 200.9 uA | 190.8 uA | 185.4 uA |
| voltage across that fuse | k = 0.01 | bias | 0.050 V | 0.051 V | 0.042 V |
| margin count | k = 0.9 and 1.1 | margin | 112, 94 | 113, 94 | 112, 95 |
| hold range, margin read | k = 0.9 and 1.1 | margin | 0.898 to 1.120 V | 0.872 to 1.047 V | 0.949 to 1.175 V |
| supply square wave count shift | 100 mV p-p, 2 ns edges | supply | 0 | 2 | |
| DC ratio error | 0.8 to 1.25 R_ref | bias | 3.1% | 2.6% | 3.9% |
| comparator decision time | 1 mV | comparator | 0.76 ns | 1.24 ns | 0.64 ns |
| dump regulator phase margin | loop broken at the sense port | packet | 76.7 degrees | 79.2 degrees | 73.8 degrees |

The fuse current is V_F / R_fuse, about 11 uA at the reference value. Below the reference the follower's V_GS rises with the current, so a near-short fuse draws about 18 I_ref rather than 100 I_ref, and the voltage across it stays small.

## Model figures

| Figure | tt | slow | fast |
|---|---|---|---|
| wrong margin decisions of 200 fixed-seed parts | 0 | 0 | 0 |
| worst ratio error, k = 0.8 to 1.25 | 3.13% | 2.64% | 3.96% |
| packet, in reference currents | 2.504 | 2.504 | 2.509 |
| ratio sigma from mismatch | 1.69% | 2.11% | 1.36% |
| comparator and vth offset sigma | 10.2 mV | 9.7 mV | 10.7 mV |
| vth noise, from .noise | 83 uV | 78 uV | 92 uV |

The model and the transistors count 112 and 112 at k = 0.9, 94 and 94 at 1.1, and 102 and 102 at 1.0, at tt (agreement bench). The noise is an estimate from .noise of the bias core, because ngspice has no periodic noise analysis.

## Curves

![count against k](count_k.png)

Margin count against k = R_fuse / R_ref: the model at every corner and transistor reads at fast (extracted sense core), from `make linearity` (doc/linearity.md). The count is compressed about k = 1 because V_F falls as the fuse current rises, and the margin decision at 102 stays between 1.0 and 1.05.

![hold, vth and the steered bit](loop_tt.png)

The loop at tt while a 0.7 R_ref fuse and then a 1.4 R_ref fuse are read (`make plots` at commit 86afd2e, extracted sense core, the rest schematic).

![packet layout](layout_packet.png)

The drawn packet: 2 master and 5 output units in one row (O O M O M O O) under their cascodes, with dummies at the ends (`make layout-plots`). The other drawn blocks are in doc/layout_follower_pair.png, doc/layout_pmirror.png and doc/layout_strongarm.png.
