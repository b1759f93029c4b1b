# cinfuse

cinfuse is the fuse read path of the trim and configuration bank of automotive power and sensor-interface chips. It reads a column of sixteen one-time-programmable fuses in SKY130 at 1.8 V with a first-order delta-sigma loop. The selected fuse and a res_high_po reference each carry a current set by a common follower gate, so the fuse current charges a hold capacitor while a steered packet of 2.5 times the reference current is taken away on every clock where the comparator finds hold above vth. The ones density is R_ref / (2.5 R_fuse), 0.4 for a fuse at the reference value. A SystemVerilog controller counts the steered bits over 32 cycles (power-up read, threshold 13) or 256 cycles (margin read, threshold 102). A count below the threshold reads as blown (bit 1). Three modes go beyond the power-up and margin reads: a verify read against R_ver = 2 R_ref after programming, a marginal flag with an optional confirming margin re-read, and a power-down in which the IP stops its clocks and draws under 1 uA between reads.

## Block diagram

```
 ibias --> replica_bias --vg--+-------------------+-------------------+
           (diode, R_rep)     |                   |                   |
                        follower (fuse)     follower (ref)    cascode bias leg
                          |        |          |       |            |
                          |        bl         |       rn        pmirror
                          |   fuse_column     |   ref_leg          |
                          |   16 selects,     |   R_ref, R_ver,    |
                          |   park leg        |   a select each    |
                     pmirror -- I_fuse --> hold <-- 2.5 I_ref -- packet <-- b, bb
                          |                 |                       ^
                          +-- I_ref --> vth +--> strongarm --> sr_latch --> retime --+--> controller
                                        |        ^ ck                       ^ ck fall |    (d_cosim)
                                    hold_caps (C_hold, C_th, R_th)                    +--> sel, park, en, rsel, vsel
 clk --> clock gate --> clkbuf --> ck                                                 +--> ckon
```

| Block | Contents |
|---|---|
| replica_bias | 5 uA into a diode-connected nfet_01v8 (5 of the follower's 11 fingers), a dummy select and R_rep = 2.2 R_ref, so V_F = 0.275 V at typical. en low pulls vg to ground. |
| follower_pair | two nfet_01v8 source followers, 44/0.5 each, on vg |
| ref_leg | R_ref = 25 kOhm as five 5 kOhm res_high_po units and R_ver = 2 R_ref as ten, each behind its own 6/0.25 dummy select, gated by rsel and vsel |
| fuse_column | sixteen 6/0.25 select nfets and the park leg (select and an R_ref copy) |
| pmirror | pfet_01v8_lvt wide-swing cascode mirror, 64/4 units under 64/0.5 cascodes. Copies of I_fuse to hold and of I_ref to the packet, its cascode bias and vth. Each master is two 32/4 halves, and in a verify read lvt gate switches (1/0.35) tie the second half's gate to vdd, so the copies keep a normal read's currents while the legs run at half current. |
| packet | nfet_01v8 master of 2 units and output of 5 units (8/2), cascoded, steered above the cascode to hold or to a dump node regulated to vth. The regulator's sense input is a port, joined to dump in the sense core, so a bench can break the loop there. |
| hold_caps | C_hold 9 pF and C_th 5 pF (cap_mim_m3_1). R_th is 9 units to vss and 13 to vdd, so vth = I_ref (Ra \|\| Rb) + 0.41 vdd and follows res_high_po a third as much as a plain 3.6 R_ref would. A pfet_01v8 (8/0.15) cuts the leg to vdd while en is low, and vth then rests at vss. |
| strongarm | StrongARM latch with an nfet_01v8_lvt input pair |
| sr_latch | NAND SR latch from kit cells |
| retime | kit dfrtn_1 on the falling clock edge, make-before-break b and bb |
| clkbuf | kit clock gate (dlclkp_1) at the clk pin, then two kit clock inverters. The gate is open while start, busy or a bit of the start synchroniser is high, or rst_n is low, so every clock of the IP stops between reads. |
| sel_driver | twenty kit buf_1 cells between the controller's bridges and every analog gate (16 selects, park, en, rsel, vsel) |
| controller | rtl/cinfuse_ctrl.sv, run in ngspice through d_cosim and Icarus: sequencer, counter, threshold compare, marginal flags, confirm re-reads, reference select and clock-gate enable |

Leaf blocks are xschem schematics in xschem/. spice/sense_core.spice and spice/cinfuse.spice instantiate them. The sense core (follower_pair, pmirror, packet and strongarm) is drawn by one Magic Tcl script a block in layout/, with the kit's device generators and straight metal. Matched devices sit in common centroid with dummies at the ends: the follower fingers interdigitated, the mirror's seven L = 4 units in one array under a matching cascode row, the packet's 2 master and 5 output units in one row (O O M O M O O) under their cascodes, the StrongARM's input pair cross-coupled and each latch pair in a 2x2 of half devices with dummies, and the two verify switches of each master half beside it. `make layout` writes build/layout/BLOCK.gds, and every bench simulates the extracted netlist (capacitance only) of these four blocks. The rest stays schematic, with estimated wire loads on the nets between blocks.

Area and wiring capacitance of the drawn blocks come from the extraction of signoff/core.toml in the same CI run.

| Block | Area | Wiring capacitance |
|---|---|---|
| follower_pair | 182 um2 | 47 fF |
| pmirror | 6170 um2 | 1045 fF |
| packet | 1158 um2 | 97 fF |
| strongarm | 192 um2 | 48 fF |

![packet layout](doc/layout_packet.png)

![hold, vth and the steered bit](doc/loop_tt.png)

The plot shows the loop at tt while a 0.7 R_ref fuse and then a 1.4 R_ref fuse are read (`make plots` at commit 86afd2e, extracted sense core and the rest schematic; the target runs the plot bench with `signoff sim` and draws doc/loop_tt.png with doc/plot_loop.py). Hold ramps up with the fuse current and steps down by a packet on every steered bit.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 5 uA bias current, sunk by the IP |
| clk | input | 25 MHz read clock |
| rst_n | input | asynchronous reset, low at power-up and on brown-out |
| start | input | starts a read on its rising edge. start is sampled on rising edges of clk, so a pulse must stay high across one of them. A pulse of two clk periods is always taken, and a shorter one can be missed. |
| single | input | 1 reads only the fuse at addr, 0 reads fuses 0 to addr |
| addr3..addr0 | input | fuse to read, or the last fuse of a column read |
| margin | input | 0 for a power-up read (32 cycles), 1 for a margin read (256 cycles) |
| verify | input | 1 compares each fuse with R_ver = 2 R_ref in place of R_ref, taken at start |
| confirm | input | 1 makes a power-up read re-read each marginal fuse as a margin read, taken at start |
| f15..f0 | analog | fuse terminals, each fuse lies between f[i] and vss |
| data15..data0 | output | fuse bits, 1 is blown |
| count8..count0 | output | count of the last fuse read |
| busy, done | output | read in progress, data valid |
| marginal15..marginal0 | output | the fuse's count lay within 2 of the power-up threshold (11 to 15) or within 4 of the margin threshold (98 to 106) |

A read raises en and settles for 39 cycles with the park leg selected. Each fuse then takes one cycle on the park leg, which pulls bl back to V_F after an open fuse, is selected, runs the loop free for 20 uncounted cycles and counts N steered bits. Hold is never reset. count changes once a fuse, at the end of its counted cycles. A power-up read of the whole column takes 39 + 16 x 53 cycles (35.5 us), and a margin read of one fuse 277 cycles. A change of margin, verify or confirm during a read acts at the next start.

## Modes

Verify read. After programming, a fuse is read against R_ver = 2 R_ref with verify and margin high, so that a blown fuse keeps a margin of a factor of two. The decision stays at the loop's best point (balanced followers at R_fuse = R_ver), so a verify read is as accurate as a normal read. The fuse and reference legs then carry half current, and the mirror switches half of each master out by its gate, so hold, the packet and vth see a normal read's currents (6 to 10% more, because V_F rises a little at half current). The park leg stays on R_ref, where the parked loop balances at a density near 0.8. A verify read is a margin read, 277 cycles a fuse.

Marginal flag and confirm. marginal[i] is set for a fuse whose count lies within the band of its threshold. With confirm high, a power-up read re-reads each flagged fuse at once as a margin read (one park cycle, 20 free and 256 counted) and stores that decision, and count shows the re-read's count. Two starts can then disagree only on a fuse within the margin read's own resolution. The longest power-up read with confirm takes 39 + 16 x 330 cycles (212.8 us). A margin read never re-reads.

Power-down. Between reads (en low) the clock gate stops every clock of the IP, vg is held at ground and the vth divider is cut, so the vdd pin draws under 1 uA at typical, apart from the 5 uA that the bias input sinks. The gate opens on start and stays open until the start synchroniser has flushed after busy falls. vth and the mirrors settle within the 39 settle cycles after en rises.

## Results

Every figure below comes from the CI run of 2026-12-24 at commit 15f14f5 (`.ci/run` on a clean clone with an empty HOME, 8 cores). The sense core (follower_pair, pmirror, packet, strongarm) is simulated from its extracted layout with capacitance only, and every other block from its schematic, with estimated wire loads on the nets between blocks. The model rows come from the behavioural model, fitted at each corner to its own block runs on the same netlists. tt is 1.8 V and 27 C, slow is ss, 1.62 V, -40 C with res and cap high, fast is ff, 1.98 V, 125 C with res and cap low. `signoff run signoff/cinfuse.toml` ends in SIGNOFF OPEN: every row of the specification is met and its three planted faults are caught, and of the project's rows only headroom_fast misses, which is listed in signoff/pending.

Rows of the specification:

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| column_read_tt, column_read (wrong bits of 16) | column | 0 | 0 | 0 | 0 |
| powerup_decision (wrong decisions, 16 mismatch samples, worst) | powerup | 0 | 0 | 0 | 0 |
| margin_decision_tt, margin_errors_all (wrong decisions) | margin | 0 | 0 | 0 | 0 |
| margin_decision_model (wrong decisions of 200 model parts) | model | 0 | 0 | 0 | 0 |
| ratio_accuracy (%, model, 0.8 to 1.25) | model | 6 | 3.17 | 2.64 | 3.47 |
| model_agreement (counts, model against transistors) | agreement | 4 | 1 | |  |
| supply_rejection (count shift, each waved fuse against the same fuse wave off) | supply | 3 | 0 | 0 |  |
| fuse_voltage (V) | vfuse | 0.5 | 0.365 | 0.377 | 0.384 |
| read_current (uA, vdd pin and the 5 uA bias input) | current | 250 | 127.1 | |  |
| dump_stability (degrees of phase margin) | packet | at least 60 | 76.7 | 79.2 | 73.9 |
| logic_bench (failed checks, Icarus) | logic | 0 | 0 | |  |
| logic_reset (unknown output bits, Icarus) | logic | 0 | 0 | |  |
| flow_setup_slack (ns, worst of the flow's slow and fast) | flow | at least 0 | 22.06 | |  |
| flow_hold_slack (ns, worst of the flow's slow and fast) | flow | at least 0 | 0.191 | |  |
| flow_violations (routing DRC and antenna) | flow | 0 | 0 | |  |
| margin_stretch (wrong decisions at 0.95 and 1.05) | stretch | 0 | 0 | 0 | 0 |

Rows of the project, from the design review and the three modes:

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| headroom_slow (slow), headroom_fast (fast) (mV) | column | at least 100 | 148.9 | 156.2 | -33.3 (open) |
| hold_low (V) | margin | at least 0.75 | 0.907 | 0.870 | 0.943 |
| hold_high (V) | margin | 1.25 | 1.103 | 1.046 | 1.164 |
| hold_low_fast_cold (V, fast at -40 C) | margin | at least 0.75 |  | | 0.921 |
| hold_high_slow_hot (V, slow at 125 C) | margin | 1.25 |  | 1.074 |  |
| packet_charge (%) | packet | 0.2 | 0.027 | 0.005 | 0.058 |
| packet_timing (%) | packet | 0.1 | 0.0023 | 0.0065 | 0.0565 |
| packet_node_x (mV) | packet | 50 | 0.80 | 0.07 | 11.85 |
| packet_headroom (mV) | packet | at least 100 | 181 | 166 | 125 |
| dump_peaking (dB) | packet | 1 | 0 | 0 | 0 |
| comparator_errors | comparator | 0 | 0 | 0 | 0 |
| comparator_time (ns, 1 mV) | comparator | 15 | 0.85 | 1.42 | 0.72 |
| retime_overlap (ns) | comparator | at least 0.1 | 0.48 | 0.52 | 0.33 |
| fuse_voltage_dc (V, DC at 10 R_ref) | bias | 0.5 | 0.348 | 0.360 | 0.346 |
| dc_ratio (%) | bias | 6 | 3.11 | 2.64 | 3.44 |
| verify_decision (wrong decisions of four) | verify | 0 | 0 | 0 | 0 |
| verify_hold_low (V) | verify | at least 0.75 | 0.921 | 0.882 | 0.950 |
| verify_hold_high (V) | verify | 1.25 | 1.135 | 1.070 | 1.187 |
| verify_packet_headroom (mV) | verify | at least 100 | 185 | 209 | 133 |
| verify_dc_ratio (%, 0.8 to 1.25 of R_ver) | bias | 6 | 2.88 | 2.41 | 2.65 |
| verify_dump_stability (degrees, verify read) | bias | at least 60 | 76.6 | 79.1 | 74.0 |
| verify_model (wrong decisions of 200 model parts at 0.9 and 1.1 R_ver) | model | 0 | 0 | 0 | 0 |
| model_supply_shift (counts, model) | model | 3 | 0 | 0 | 0 |
| confirm_errors (wrong bits) | confirm | 0 | 0 | |  |
| marginal_flags (wrong flags) | confirm | 0 | 0 | |  |
| confirm_rereads | confirm | 2 | 2 | |  |
| idle_current (tt), idle_current_corners (slow, fast) (uA, vdd pin, en low) | current | 1; 5 | 0.81 | 0.72 | 2.57 |
| flow_read_power (uW, the flow's slow corner, 1.6 V) | flow | 250 | 170 | |  |
| powerup_decisions to agreement_decisions (decisions against more than 100 mV, worst bench) | ten read benches | 0 | 0 | 0 | 0 |

The drawn blocks also have rows in signoff/core.toml, judged on the extracted block alone after drc, lvs and pex. That run ends in SIGNOFF PASS, with every row met and the layout fault caught by lvs.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| follower_offset (mV, 3 sigma of 16 samples) | core_follower_pair | 3 | 1.94 | | |
| mirror_ratio (%) | core_pmirror | 0.3 | 0.181 | 0.221 | 0.158 |
| mirror_copy (%, each copy against its own master) | core_pmirror | 3 | 0.29 | 0.14 | 1.85 |
| verify_mirror_ratio (%, verify read) | core_pmirror | 0.3 | 0.195 | 0.231 | 0.170 |
| packet_charge_alone (%) | core_packet | 0.2 | 0.024 | 0.008 | 0.059 |
| decision_1mv (ns) | core_strongarm | 15 | 0.91 | 1.54 | 0.79 |

Read current. The current bench's read current, 127.1 uA at tt, is the vdd pin's and the bias input's during a single power-up read: every analog block and kit cell on transistors, including the 5 uA that the bias input sinks. The controller runs in d_cosim and draws nothing there. The flow reports 170 uW for the routed controller during a read at 25 MHz, at its own slow corner (ss, 1.60 V, -40 C) and default switching activity, about 106 uA; the two add to about 233 uA, an estimate, since the corners differ. Between reads (en low) the vdd pin draws 0.81 uA at tt, and the bias input its 5 uA.

Other figures of the same run: V_F at k = 1 is 0.273, 0.294 and 0.254 V (bias). The margin read counts 112 and 95 at 0.9 and 1.1 at tt, 112 and 94 at slow, and 112 and 93 at fast; the verify read counts 113 and 94 at 1.8 and 2.2 R_ref at tt. The model's fitted packet is 2.508, 2.501 and 2.460 I_ref, and the ratio sigma from its mismatch samples is 1.34, 1.61 and 1.44%.

Open items, all listed in signoff/pending with their reasons:
- headroom_fast: the mirror masters' cascodes sit out of saturation at fast (-33.3 mV), and at the two fast, hot range crossings; both masters degrade alike, so the ratio rows stay met (doc/design_review.rst, DR-15).
- mirror_ratio at ss with res and cap low, 0.319%, a range crossing outside CI (doc/crossings.md).
- The model's ratio sigma from mismatch, 1.61% at slow against the plan's 1.6%.
- CI's CPU time is at its budget of 200 CPU-minutes, 0.9 over it with system time, and moves with the machine's speed (Running).

## Running

The project needs the SKY130 PDK under $PDK_ROOT, ngspice 45 with d_cosim and the Icarus shim (ivlng), xschem, Magic, Netgen, Icarus Verilog 13, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME, GNU make, Python 3 with numpy, and `signoff`, the sign-off command of this machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make read     # main job: builds netlists and the controller, reads the column at typical
make test     # builds everything, runs the project's tests, then signoff run on signoff/core.toml and signoff/cinfuse.toml
```

`make read` prints the sixteen bits with their counts and the number of wrong bits against the bench pattern. `.ci/run` checks for the tools and calls `make test`. Other targets, all outside CI:
- `make layout` draws the four core blocks into build/layout, and `make layout-plots` redraws doc/layout_BLOCK.png.
- `make logic` runs the controller's reset test and self-checking bench, and `make flow` its OpenROAD flow into build/flow.
- `make crossings` runs the shortest benches at the range crossings (doc/crossings.md).
- `make linearity` runs margin reads at fast from k = 0.5 to 2 beside the model's curves (doc/linearity.md), and `make linearity-plot` redraws doc/count_k.png.
- `make plots` redraws doc/loop_tt.png.

The last CI run, at commit 190917b, took 30.3 minutes of wall time (1819 s inside `.ci/run`) and 198.5 CPU-minutes of user time (2.4 of system time, 200.9 in all) on 8 cores, against a budget of 200 CPU-minutes, so a 2-core machine would need about 100 minutes. User time alone is within the budget, but the whole is 0.9 CPU-minutes over it, so it stays listed in signoff/pending as ci-cpu. The run at 15f14f5, with the same benches, took 35.9 minutes and 238.8 CPU-minutes of user time, and runs at 7254712 and 0a6c5a3 with nearly the same work took 249 and 305 CPU-minutes: the machine's speed moves by a quarter within the day (doc/simulation.md). The powerup bench's 48 mismatch runs take about two fifths of it. A larger time-step tolerance halved them, and KLU with a 2 ns step limit took a quarter off, but both let the comparator decide against its input in some runs and were not taken (doc/failures.md, doc/simulation.md). Nothing else simulated on the machine during the run.

## Tests

- tests/test_scripts.py runs known-answer decks in tests/cases through the read script that every read bench sources, the worst-of script, the generator of the bench timing and reference files, the supply pair's shift, the count of decisions against more than 100 mV (one wrong decision of each sign, a 60 mV input and a cycle before busy, in a stand-in), and the device finder of the headroom probes, with garbled inputs that must fail. The reference netlist case holds R_ref, R_ver, the park copy and dummy units and must give the R_ref chain alone; without its R_ref select, with a unit hung on the chain or with unequal units it must fail.
- tests/test_flow_figures.py runs the flow's figure script on report excerpts with known answers, both corner orders, a negative slack, and missing or garbled lines that must fail, including the power report.
- tests/test_model.py checks the model against an ideal loop, a doubled packet and a swapped offset sign, and feeds its block-result readers missing and garbled results that must fail.
- tests/logic/ctrl_reset_tb.sv is the controller's reset test, and tests/logic/ctrl_tb.sv its self-checking bench around a behavioural loop (tests/logic/loop_model.sv): counts of 10, 11, 15 and 16 at power-up and 97, 98, 106 and 107 at margin with confirm on and off, a re-read that reverses the bit, start and rst_n during a re-read, verify and confirm changed during a read, and the clock-gate enable. Both run in Icarus.
- tests/faults/ holds the planted faults that signoff applies to a copy: a replica resistor drawn twice as long (fails fuse_voltage_dc, the bias bench's DC fuse voltage), a power-up threshold of 12 (fails logic_bench), a packet of 4 output units in the layout (fails margin_decision_model) and a mirror finger swapped across gate nets (fails lvs in signoff/core.toml).

## Documents

- doc/datasheet.md: block topologies, read timing and electrical characteristics
- doc/design_review.rst: the review findings, their fixes and the tests that cover them
- doc/crossings.md: the benches at the range crossings
- doc/linearity.md: margin count against fuse ratio, transistors and model
- doc/failures.md: design failures met, with cause and fix
- doc/simulation.md: simulation rate
