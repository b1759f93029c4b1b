# cinfuse datasheet

cinfuse reads a column of sixteen OTP fuses in SKY130 at 1.8 V by charge balancing against a res_high_po reference. The selected fuse and the reference each sit under a source follower whose gate comes from a replica bias, so both see V_F (0.275 V at typical). A PMOS mirror copies the fuse current onto a hold capacitor, and on each clock where the comparator finds hold above vth a packet of 2.5 times the reference current is taken from hold for exactly one period. The controller counts those packets. A count below the threshold reads as blown (bit 1).

The sense core (follower_pair, pmirror, packet, strongarm) is drawn, and every transistor figure here comes from its extracted layout (capacitance only) with the other blocks as schematics. The electrical figures come from the CI run of 2026-12-24 at commit 15f14f5 (`.ci/run`, `signoff run signoff/cinfuse.toml`), and each table says which bench made them. Model figures come from the behavioural model, fitted at each corner to its own block runs in that CI run.

## Blocks

| Block | Topology |
|---|---|
| replica_bias | diode-connected nfet_01v8 (5 fingers of 4/0.5) fed with the 5 uA ibias, dummy select, R_rep of 11 res_high_po units (2.2 R_ref). An inverter and nfet pull vg to ground while en is low. |
| follower_pair | two nfet_01v8 source followers of 11 fingers of 4/0.5 on vg, one for the selected fuse and one for the reference |
| ref_leg | R_ref (five 5 kOhm res_high_po units, 0.69 um wide) and R_ver = 2 R_ref (ten units), each behind its own dummy select of 6/0.25 gated by rsel or vsel from a kit buffer |
| fuse_column | sixteen nfet_01v8 selects of 6/0.25 from the bit line to f[i], and a park leg (select and R_ref copy) that loads the bit line whenever no fuse is selected |
| pmirror | pfet_01v8_lvt wide-swing cascode mirror, units of 64/4 under cascodes of 64/0.5, with an n-tap strip between the two rows. Masters on both follower drains, copies of I_fuse to hold and of I_ref to the packet master, its cascode bias and vth. Each master is two 32/4 halves; with verify, lvt switches of 1/0.35 tie the second half's gate to vdd, so the copies keep a normal read's currents while the legs carry half. The cascode gate comes from a third follower, a diode unit and a 3-unit resistor. |
| packet | nfet_01v8 master of 2 units and output of 5 units (8/2) under 4/0.5 cascodes. 2/0.15 nfets steer node x to hold (b) or to a dump node, which an amplifier and a native nfet_03v3_nvt follower hold at vth. |
| hold_caps | C_hold 9.0 pF and C_th 5.1 pF (cap_mim_m3_1). R_th of 9 res_high_po units to vss and 13 to vdd: vth = I_ref (Ra \|\| Rb) + 0.41 vdd, about 1.03 V at tt. A pfet_01v8 of 8/0.15 cuts the leg to vdd while en is low. |
| strongarm | StrongARM latch, nfet_01v8_lvt input pair 4/0.3, cross-coupled nfet and pfet_01v8_lvt pairs each drawn as a 2 x 2 of half devices, four precharge pfets |
| sr_latch | two kit nand2_1 |
| retime | kit dfrtn_1 on the falling clock edge. b and bb are ORs of the bit and its delayed copy (dlygate4sd3_1), so they overlap at every change. |
| clkbuf | kit clock gate dlclkp_1 at the clk pin, then kit clkinv_1 and clkinv_4. The gate is open while start, busy, a bit of the start synchroniser or reset is active. |
| sel_driver | twenty kit buf_1, between the controller's bridges and the select, park, enable, rsel and vsel gates |
| controller | rtl/cinfuse_ctrl.sv: start synchroniser, read sequencer, 9-bit counter, threshold compare, marginal flags, confirm re-reads, reference select and clock-gate enable. The count pins take the counter's value once a fuse. |

## Read timing

| Read | Cycles at 25 MHz | Time |
|---|---|---|
| settle after start (park leg selected) | 39 | 1.56 us |
| power-up read of one fuse (1 parked, 20 free, 32 counted) | 53 | 2.12 us |
| margin or verify read of one fuse (1 parked, 20 free, 256 counted) | 277 | 11.08 us |
| power-up read of the column | 39 + 16 x 53 | 35.5 us |
| margin or verify read of the column | 39 + 16 x 277 | 178.8 us |
| power-up read of the column with confirm, every fuse marginal | 39 + 16 x 330 | 212.8 us |

The power-up threshold is 13 of 32 and the margin threshold 102 of 256, which sit at ratios of R_fuse / R_ref of 0.985 and 1.004. A verify read is a margin read against R_ver, so its threshold sits near R_fuse = 2 R_ref.

## Modes

| Input at start | Read | Reference | Bit 1 (blown) when |
|---|---|---|---|
| margin 0 | power-up, 32 counted cycles | R_ref | count below 13 |
| margin 1 | margin, 256 counted cycles | R_ref | count below 102 |
| margin 1, verify 1 | verify, 256 counted cycles | R_ver = 2 R_ref | count below 102 |
| margin 0, confirm 1 | power-up; each marginal fuse re-read at once as a margin read (1 parked, 20 free, 256 counted), whose decision and count are kept | R_ref | final count below its threshold |

marginal[i] is set when fuse i's count lies within 2 of the power-up threshold (11 to 15) or within 4 of the margin threshold (98 to 106); with confirm, it keeps the flag of the power-up count. With verify high and margin low the read is a power-up read against R_ver. Between reads (en low) the clock gate stops every clock of the IP, vg is held at ground and the vth divider is cut, and vth and the mirrors settle again within the 39 settle cycles.

## Electrical characteristics

tt is 1.8 V and 27 C, slow is ss, 1.62 V, -40 C with res and cap high, and fast is ff, 1.98 V, 125 C with res and cap low.

| Parameter | Condition | Bench | tt | slow | fast |
|---|---|---|---|---|---|
| read supply current | vdd pin and the 5 uA bias input, reference-value fuse, single power-up read; the controller is not included | current | 127.1 uA | 121.4 uA | 134.6 uA |
| idle supply current | vdd pin alone, en low, 150 to 198 cycles after a read, clock running at the pin | current | 0.81 uA | 0.72 uA | 2.57 uA |
| controller power in a read | routed controller at 25 MHz, the flow's slow corner (1.60 V, -40 C), default activity | flow | 170 uW | | |
| fuse voltage V_F | k = 1 | bias | 0.273 V | 0.294 V | 0.254 V |
| highest fuse voltage | fuses up to 10 R_ref, whole read | vfuse | 0.365 V | 0.377 V | 0.384 V |
| open-fuse voltage | 1000 R_ref fuse while it is selected | vfuse | 0.483 V | 0.472 V | 0.513 V |
| intact-fuse read current | k = 0.7, the intact read point | bias | 15.06 uA | 15.00 uA | 15.09 uA |
| voltage across that fuse | k = 0.7 | bias | 0.260 V | 0.282 V | 0.239 V |
| read current of a near-short fuse | k = 0.01 | bias | 191.3 uA | 167.7 uA | 183.9 uA |
| voltage across that fuse | k = 0.01 | bias | 0.047 V | 0.045 V | 0.042 V |
| margin count | k = 0.9 and 1.1 | margin | 112, 95 | 112, 94 | 112, 93 |
| hold range, margin read | k = 0.9 and 1.1 | margin | 0.907 to 1.103 V | 0.870 to 1.046 V | 0.943 to 1.164 V |
| verify count | k = 1.8 and 2.2 (of R_ref), verify read | verify | 113, 94 | 114, 94 | 112, 94 |
| hold range, verify read | k = 1.8 and 2.2 | verify | 0.921 to 1.135 V | 0.882 to 1.070 V | 0.950 to 1.187 V |
| packet headroom, verify read | | verify | 185 mV | 209 mV | 133 mV |
| supply square wave count shift | 100 mV p-p, 2 ns edges, each fuse against the same fuse wave off | supply | 0 | 0 | |
| DC ratio error | 0.8 to 1.25 R_ref | bias | 3.1% | 2.6% | 3.4% |
| DC ratio error, verify | 0.8 to 1.25 R_ver | bias | 2.9% | 2.4% | 2.7% |
| comparator decision time | 1 mV | comparator | 0.85 ns | 1.42 ns | 0.72 ns |
| dump regulator phase margin | loop broken at the sense port | packet | 76.7 degrees | 79.2 degrees | 73.9 degrees |
| dump regulator phase margin, verify read | | bias | 76.6 degrees | 79.1 degrees | 74.0 degrees |
| confirm read | 0.1, 0.95, 10, 1.05, 0.7 and 1.4 R_ref | confirm | 0 wrong bits, 0 wrong flags, 2 re-reads | | |

The fuse current is V_F / R_fuse, about 11 uA at the reference value. Below the reference the follower's V_GS rises with the current, so a near-short fuse draws about 18 I_ref rather than 100 I_ref, and the voltage across it stays small. The read current above and the controller's current, about 106 uA from the flow's power at 1.60 V, add to about 233 uA in a read; the sum is an estimate across two corners. Between reads the IP draws the idle current from vdd and the 5 uA of the bias input.

## Model figures

| Figure | tt | slow | fast |
|---|---|---|---|
| wrong margin decisions of 200 fixed-seed parts | 0 | 0 | 0 |
| wrong verify decisions of 200 parts, 0.9 and 1.1 R_ver | 0 | 0 | 0 |
| worst ratio error, k = 0.8 to 1.25 | 3.17% | 2.64% | 3.47% |
| packet, in reference currents | 2.508 | 2.501 | 2.460 |
| ratio sigma from mismatch | 1.34% | 1.61% | 1.44% |
| comparator and vth offset sigma | 5.4 mV | 6.3 mV | 5.1 mV |
| count shift under the supply bench's waves, supply term | 0 | 0 | 0 |
| vth noise, from .noise | 86 uV | 92 uV | 93 uV |

The model and the transistors count 112 and 112 at k = 0.9, 94 and 95 at 1.1, and 101 and 102 at 1.0, at tt (agreement bench). The noise is an estimate from .noise of the bias core, because ngspice has no periodic noise analysis.

## Curves

![count against k](count_k.png)

Margin count against k = R_fuse / R_ref: the model at every corner and transistor reads at fast (extracted sense core), from `make linearity` (doc/linearity.md). The count is compressed about k = 1 because V_F falls as the fuse current rises, and the margin decision at 102 stays between 1.0 and 1.05.

![hold, vth and the steered bit](loop_tt.png)

The loop at tt while a 0.7 R_ref fuse and then a 1.4 R_ref fuse are read (`make plots` at commit 86afd2e, extracted sense core, the rest schematic).

![packet layout](layout_packet.png)

The drawn packet: 2 master and 5 output units in one row (O O M O M O O) under their cascodes, with dummies at the ends (`make layout-plots`). The other drawn blocks are in doc/layout_follower_pair.png, doc/layout_pmirror.png and doc/layout_strongarm.png.
