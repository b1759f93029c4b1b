# Design failures

Each entry is a failure met while designing, with its cause and its fix. The figures come from `signoff sim signoff/cinfuse.toml BENCH --corner C` runs of the schematic netlists, except where an entry names a scratch copy of a bench.

## Mirror cascode out of saturation at slow
The first pmirror used 8/2 pfet_01v8_lvt units and a cascode bias drop of one R_ref copy (V_F). In the bias bench at slow the hold copy's cascode kept only 40 mV over V_DSAT with hold at vth, and at tt the master sat at 0.46 V of V_SD. The 8/2 units ran in strong inversion (V_DSAT near 0.3 V), and the cascode's lower V_SG added to the drop. We widened the units to 32/2, which brings V_DSAT to 0.13 to 0.22 V, and cut the bias drop to 3 units, so the masters sit near 0.27 V of V_SD at every corner.

## Time reversal in the Icarus shim
In the first full run, 4 of the 48 powerup mismatch runs at slow gave no value. The Icarus shim of d_cosim printed a time-reversal error when ngspice backed up a time step by 30 to 70 ps on the supply ramp, while the controller was still in reset. The controller now uses a 100 ps time precision, so a back-up within one tick is not reported, and the 100 ps output delay of the d_cosim model keeps every output event at or after the analog time. The 16 slow samples then ran clean.

## Fuse scaling by an operating point before the transient
The read benches first took R_ref from an `op` and then altered the fuse resistors before `tran`. With the controller in d_cosim, the Icarus simulation starts in the `op` and can't be run again, so the transient ran with no controller. The fuses are now bench-model conductances scaled to the reference copy's own operating current, set before the only simulation of the deck.

## Fuse ratio left unscaled in the bias bench
The first bias bench used 25 kOhm bench fuses at every corner, and the ratio read 6% high at slow and 8% low at fast. R_ref is 26.9 kOhm at slow and 22.6 kOhm at fast. The bench now scales each fuse to the reference copy's value at the corner, and the ratio at k = 1 is within 0.5%.

## Bench fuses read as the inverse ratio
In the first column run every bit came out wrong, with counts near 32 minus the expected value. The bench-model fuse current was written as `v(f)*(-i(vm))/{vcopy*k}`, and the braces were expanded into the expression without parentheses, so the fuse conductance was multiplied by k instead of divided. The expression now names the parameters directly inside parentheses, and a 10 times fuse reads a count of 1 in 32.

## Fuse counts read from the wrong vector
The first column runs printed counts that did not follow the fuses, and later fuses read 0. The read script stored each fuse's count as a vector named count<n>, which hid the count<n> node of the same name, so every later sample of that bit read a one-point vector. The known-answer test of the script showed it (9 read as 8). The stored counts are now named fuse_count<n>.

## Hold below the packet's limit at fast
With C_hold = 5 pF the margin bench at fast let hold fall to 0.686 V while counting, under the 0.75 V from which the packet is held saturated. A decision on the rising edge steers its packet only from the next falling edge, so the next decision sees half of it and two packets can follow each other. C_hold is now 9 pF and the free run 20 cycles, and the margin bench at fast gives 0.791 V.

## Mirror master cascodes at the edge of saturation at fast
At fast (ff, 1.98 V, 125 C) the column bench gives a headroom of -17 mV on the cascodes of the two mirror masters. pfet_01v8_lvt sits near 0.19 V of threshold there, so the master's V_SG of 0.40 V must hold both the mirror device (V_DSAT 0.22 V) and its cascode (0.14 V). We tried nine sets of mirror and cascode sizes (units of 16/2 to 64/2 and 32/1, cascodes of 32/0.5 to 64/1) and bias drops of 2 to 3 units in a scratch copy of the bias bench. The sum of the two margins stays between 40 and 70 mV at fast in every set, so sizing moves the margin from one device to the other but cannot put both over 100 mV. The requirement of 100 mV holds at slow, where the figure is 122 mV. At fast the bias bench reads the fuse to reference ratio within 0.3% at k = 1, so we leave this open and print the figure at every corner.

## Native follower on the dump node
The packet's dump node was first driven by an nfet_03v3_nvt follower with its gate on vth. Its V_GS at 33 uA ran from -0.03 to +0.24 V over the corners, so the dump node sat far from hold and node x moved on every steering change. An amplifier now regulates the follower gate so that the dump node follows vth, with a one-unit keep-alive current.

## Packet cascodes loading node x
8/1 output cascodes put about 25 fF on node x and gave a packet error of 0.39% at hold = 0.75 V at fast. 4/0.5 cascodes cut it to 0.18%.

## Packet cascode bias margin
With seven 5 kOhm units in the packet's cascode bias the master cascode kept only 91 mV of margin at ff with res high. Seven 4.57 kOhm units leave at least 123 mV over the process and resistor crossings.

## Comparator pfet length
The first StrongARM used pfet_01v8_lvt at L = 0.15 in the cross-coupled pair, and ngspice found no model. The shortest bin of this device is 0.35 um, which the latch now uses.

## Retime overlap
With buf_1 as the delay, b and bb overlapped only 20 to 80 ps at tt, because the OR gate's rise and fall delays cancel most of the buffer delay. dlygate4sd3_1 with or2_2 gives 0.32 to 0.52 ns of overlap.

## Comparator decisions at the default tolerance
At ss, 1.98 V, -40 C and 1.25 V common mode, four 1 mV steps came out wrong in the comparator bench while constant inputs decided correctly. The solver's error at reltol = 1e-3 exceeds 1 mV on nodes near 2 V. The comparator bench runs at reltol = 1e-4.

## Hold under 0.75 V at the fast, cold crossing
The margin bench at ff, 1.98 V, -40 C with res low (`signoff sim ... margin --corner fast --at temp=-40`) gives a lowest hold of 0.706 V. vth is I_ref R_th, and I_ref is fixed by ibias and the resistor ratio, so vth follows res_high_po from 0.84 V at this crossing to 1.16 V at ss, 1.62 V, 125 C with res high. The hold window of 0.75 to 1.25 V is 0.5 V wide, while vth alone moves by 0.32 V over the ranges and hold swings about 0.13 V on either side. The read still decided correctly there (counts 113 and 94). The split divider of the second attempt below mends it.

## Charge of an open fuse on the next fuse
At fast, a power-up read of a 1000 R_ref fuse followed by a 0.7 R_ref fuse gave the second fuse a peak of 0.56 V. While the open fuse is selected, the follower can't hold bl and it floats up to about 0.55 V, and the controller selected the next fuse in the same cycle. The controller now parks bl on the park leg for one cycle before every select. The vfuse bench at fast (schematic) then gives 0.374 V on the fuse after the open one, and 0.516 V on the open fuse itself.

## Headroom probes lost in the extraction
The column and packet benches probed 15 and 23 devices by their schematic names. The extracted blocks have their devices renumbered and split by finger, so every such vector would be missing. The benches now call benches/probes.py in the run folder, which finds the devices by gate net and drain and source nets in the run's own cells, and take the worst finger.

## Long save line cut
With the found devices saved in one `save` line, the packet bench lost its earlier saved nodes and the AC measures failed (no vector dump3m). The line of about 90 device vectors was cut. The benches now save one vector a command.

## Follower fingers too tall
The first follower_pair layout shorted into its guard ring. Magic's device generator takes w as the width of one finger, and the script had passed the total of 44 um. It now passes 4 um with nf = 11.

## Wide-metal spacing at the mirror's dummy plate
The dummy's plate joined to the first source strip counted as wide metal, 0.21 um from the next gate bar (met1.3b). The plate now covers only the outer strip and the dummy gate pad. The vdd track then reached the ring only through that plate, which lvs showed as shared sources off vdd, so the track now runs onto the ring with its own vias.

## Packet ties through the substrate
In the first packet layout lvs failed on the cascode bias diode pair. Its source and the MIM bottom plate reached vss only through the substrate, because their tap bar did not touch the ring. The bar now runs into the ring. The MIM bottom plate tab also broke Magic's metal3 spacing rules next to the cap's own metal3, so vss reaches it through the cap's metal4 strip.

## Comparator offset from layout coupling
On the first extracted StrongARM, 1 mV decisions came out wrong at 1.0 and 1.25 V common mode (1.15 to 1.65 mV of offset). ck coupled 0.06 fF more into sbi than into rbi through a track that crossed the latch. After that track was moved, 0.25 to 0.75 mV remained from 0.02 to 0.1 fF imbalances of xp, xn, sbi and rbi, and about 0.35 mV from ck coupling more into inn than into inp. The latch was then drawn mirror-symmetric, both gate tracks run the full width, and the input pair sits between vss shields. The extracted offset was within 0.05 mV at the three corners and common modes. The latch pairs are now in 2x2 common centroid (next entry). A decision at 1 mV moves by about 20 mV of offset per fF of imbalance, so any edit near xp, xn, sbi, rbi or ck must be checked with the core_strongarm bench.

## StrongARM latch pairs in common centroid
The mirror-symmetric latch had its pairs side by side (D M3 M4 D), not in common centroid. Two single-row attempts (D M3 M4 M4 M3 D, and D M3 M4 D M4 M3 D, 1 um fingers with matching pfet rows and dummies) passed DRC and LVS, but left 0.15 to 0.23 fF of imbalance between the latch nodes, offsets of -1.1 to +0.7 mV, and decision_1mv failed at tt and slow. A single row of four devices in common centroid can't also be its own mirror image with the sides swapped. The adopted drawing puts each pair in a 2x2 (D M3 M4 D above D M4 M3 D, and the same for M5 and M6), each device as two 1 um halves, with the latch nodes crossing once in the middle of each 2x2, one crossing on each metal layer. Extracted, sbi and rbi carry 7.510 and 7.500 fF, the offset is -0.025 to +0.175 mV over the corners and common modes, and decision_1mv is 0.91, 1.54 and 0.79 ns (`signoff run signoff/core.toml`). Two variants were not adopted. vdd shields between the precharge clock wiring and the pfet crossing balanced the clock coupling but moved the offset 0.05 mV the wrong way, because the extra coupling on rbi had been cancelling the extra load on sbi. Swapping the nfet jog heights left 0.023 fF between the latch nodes on extraction alone.

## Mirror copies off at fast
With 32/2 units under 32/0.5 cascodes the core_pmirror bench gave every copy 1.5 to 1.8% above its master at fast, in the extracted layout and in the schematic alike. The master cascodes sit at the edge of saturation there (af - dfuse = 0.12 V), so the masters see a different drain than the copies. With the adopted mirror below the copies sit 0.8 to 0.9% above their masters at fast (extracted, `signoff sim signoff/core.toml core_pmirror --corner fast`). The error is common to the copies of both masters, so it cancels in the fuse to reference ratio. The block row holds the ratio of the hold copy to the packet master's copy. With 32/2 units under 32/0.5 cascodes it was 0.35 to 0.38% at the three corners on the extracted pmirror, against the 0.3% that the mirror takes of the ratio budget. Most of that error comes from hold (1.0 V) and ipk (0.65 V) sitting at different levels, through the output resistance of the copies.
Three attempts, in a scratch copy of the schematic with `signoff sim signoff/core.toml core_pmirror --schematic` (slow, tt, fast). (1) Cascodes 64/0.5 in place of 32/0.5: the lower V_SG gives the units 30 mV more V_SD, and the ratio reads 0.307, 0.256 and 0.233%, so it still misses at slow. (2) Cascodes of L = 1 (32/1, 48/1, 64/1): the bench's operating point failed at slow (1.9%). (3) Cascodes 64/0.5 and a bias drop of 4 units for 3: 0.238, 0.195 and 0.174%, met, but the drop is taken from the master cascode, whose V_SD at fast falls from 0.12 to 0.06 V. None of the three went into the product.
The failed operating points of attempt 2 came from the bench, not the mirror. Its ideal 11 uA sinks on dfuse and dref let the solver settle with both nodes near -8 MV, and the same happened with some unit sizes at slow and at the fast, cold crossing. The bench now feeds the masters as on chip, from the replica bias through the follower pair into a reference leg on each side, and reads each copy against its own master's current.
Fourth attempt, adopted: units of 64/4 (same W/L as 32/2, so the same V_SG and levels, four times the output resistance) under 64/0.5 cascodes. Schematic: 0.221, 0.182 and 0.164% at slow, tt and fast, and 0.12 to 0.32% at the five crossings, against 0.38 to 0.55% before. Extracted (signoff/core.toml in CI at d137707): 0.221% at slow, worst. The cost is area (pmirror 5874 um2 against 1997 um2) and four times the gate capacitance on dfuse and dref. The taller row also moved p-diffusion more than 15 um from the well ring (LU.3), so an n-tap strip runs between the mirror and cascode rows.

## Packet bench stalls at slow on the extracted core
With the extracted packet and comparator, `signoff sim signoff/cinfuse.toml packet --corner slow` ran past signoff's 30 minutes, and so did the ss crossing with res low. Shorting the loop break (1 MH) before the transient made it stop at 1 ps with a timestep too small at vholdc. The cause was the loop-break instance. Its b followed the steering pattern, so in the transient it switched open loop and drove dumpl to a rail, and 1 MH and 1 F left the matrix ill-conditioned. In 200 ns at slow the transient took 92,681 Newton iterations for 4,096 timepoints, against 5,129 for 2,184 without that instance. Its b is now held low, so it dumps, as the loop gain wants. Before the transient the break is set to 1 nH and 1 pF. The slow run then takes 71 s, the same as tt, and its phase margin is 79.2 degrees (`signoff sim ... packet --corner slow`, extracted).

## Three attempts on hold at the fast, cold crossing
Runs of the margin bench in scratch copies, extracted core. The dip below vth is one packet step, 1.24 V pF / C_hold, and vth follows the absolute res_high_po value. C_hold of 15 pF with 34 free cycles gave 0.764 V at ff, -40 C. An R_th of 9 units to vss and 13 units to vdd (vth = I_ref (Ra || Rb) + 0.41 vdd) gave 0.925 V there and 0.776 V and 1.227 V at the swapped-supply points, with 16 uA more supply current and a count shift of 1 in the supply bench at tt. C_hold of 12 pF with a 0.2 vdd split and 24 free cycles gave 0.857 V. Every read decided correctly. The divider (attempt 2) is now in the product: in the schematic margin bench hold stays between 0.925 and 1.150 V at ff, -40 C, and between 0.900 and 1.076 V at ss, 1.62 V, 125 C. The supply bench's count shift is 1 at tt and 2 at slow, against 3 (`signoff sim signoff/cinfuse.toml margin|supply`, extracted core).

## Zero-height supply waves slowed every read bench
The supply bench's two square waves sit in the shared read bench and are switched off by a height of zero. A pulse of zero height still puts a breakpoint at each of its corners, and the locked wave's corners fall 3 ns and 1 ns before rising clock edges, so every read bench took short steps there for the whole read. The first CI run on the extracted core took 197 CPU-minutes. The waves now start after the end of the run unless a bench raises their height. A powerup run at tt (`signoff sim signoff/cinfuse.toml powerup --corner tt --samples 0`, extracted core) fell from 141 to 113 s with the same counts and hold levels, and to 98 s with buf_1 select drivers and vntol 10 uV and abstol 10 pA as well. The supply bench still gives the same counts (103, 102 and 103 at tt).

## Model figures split by ngspice notes
The first `make linearity` failed at tt. The model's block-run helper wrote ngspice's stdout and stderr into one log, and a gmin-stepping note from stderr landed inside a figure line (`ifuse_k155 = 7.5Note: ...`). The run failed, as an unparsed figure must, but the model and agreement benches could fail the same way in CI. Figures are now read from stdout alone, and error messages are looked for in both.

## Controller flow stuck in detailed routing
The first flow runs at the default core margin of 1 um never finished detailed routing. The last met4 power stripe ends 0.4 um inside the right die edge, and the pin placer put met3 pins over its via pads, which left 16 spacing violations to VSS. By iteration 21 of 64 each pass took several minutes. With CORE_MARGIN = 4 the route finishes clean (`make flow`, 0 violations). A second fault is in the tool. check_drc, run in the same session after extract_parasitics, reports about 1,400 shorts and spacing errors on a database that a fresh session finds clean. The routing and antenna checks therefore run before the final report's extraction (flow/final_checks.tcl).

## Clock gate left open by a controller that was never reset
The first current run with the clock gate read 6.95 uA with en low, and the clock still ran through the gate. The gate's enable sat at 0.9 V, the dac bridge's level for an unknown bit. d_cosim hands the controller a low rst_n at time zero with no falling edge, so the asynchronous reset never fired, and with the clock stopped no edge ever reset the flops either. The enable now also holds the clock on while rst_n is low (`~rst_n | start | busy | start_sync`), so every flop sees a clock edge in reset. The logic bench checks the enable in reset and idle.

## Idle current of the vth divider after power-up
With the divider switched at its vss end, vth rested at vdd between reads, and after the supply ramp C_th charged through the 13-unit leg (65 kOhm and 5.1 pF, 0.33 us). An idle window 0.5 us after reset still read about 5 uA. The switch now cuts the leg to vdd (a pfet_01v8 8/0.15 beside an enable inverter), so vth falls to vss through the 9-unit leg and draws nothing from vdd. vth settles in about 136 ns when en rises.

## Idle current measured while start was held
The current bench held start high after its read, and the gate's enable includes start, so the clock ran on and the comparator, retime flop and clock gate drew 5.7 uA. The bench now lowers start during the read. What is left decays over microseconds, because the large mirror gates and the packet's regulator nodes settle in subthreshold once vg is grounded: 1.05 uA from 40 to 68 cycles after the read, and 0.68 uA from 150 to 198 cycles at tt (`signoff sim signoff/cinfuse.toml current --corner tt`, extracted core), which the bench now reads.

## A second transient in one ngspice process
The supply bench was meant to compare each waved fuse with the same fuse of a wave-off run in the same deck, with `tran`, `reset` and `tran` again. The Icarus shim refuses the second run ("This VVP simulation has already run and can not be reused"), so the second read had no controller. benches/supply_pair.py now runs the deck twice, wave off and on, as a command bench.

## Master halves left off at slow
The first verify switches were pfet_01v8 pass devices, with the gate at vss in a normal read. At ss, 1.62 V, -40 C dfuse and dref sit at 0.76 V, so the pass device saw 0.76 V of V_SG against a threshold near 0.8 V and hardly conducted. The switched halves floated towards vdd, and every copy of the mirror ran well above its master: vth sat at 1.18 V against 0.975 V, and headroom_slow fell to -40 mV in the column bench (icn copy cascode). mirror_ratio stayed met, because both masters lost their halves alike and the loop's ratio cancels a common error. The pass and pull-up devices are now pfet_01v8_lvt of 1/0.35, and vth at slow is 0.973 V again (bias bench, schematic pmirror). A core row on the copy error of each copy against its own master (mirror_copy) now catches a master half left off.

## Device saves lost after sourcing a script
The packet bench's headroom and charge figures gave no value once the dump regulator's loop-gain lines moved into a sourced script. ngspice clears its save list when a script is sourced, so the transient saved every node and none of the device parameters, and ran slower too. The script is now sourced after the transient, on the ac plot.

## A larger time-step tolerance in the read benches
To bring CI within its CPU budget the read benches were run at ngspice's own trtol of 7 (xtrtol) with a 2 ns maximum step, which halved a powerup run. The new wrong_decisions check in benches/read.ngs found decisions against more than 100 mV of input: 8 in the supply bench's wave-on run at tt, 11 in the margin bench at tt and -40 C, and 1 to 209 in 20 of the 48 powerup mismatch runs, three of which read a wrong bit. Fast sample 1, with 28 at xtrtol 7, had none at trtol 1. The cause is a time step that crosses the comparator's regeneration, after which the latch settles in either state. The read benches stay at trtol 1 and 1 ns, and the check stays as a row of every read bench (doc/simulation.md).

## KLU and a 2 ns step in the read benches
KLU and a 2 ns step limit took a quarter off a powerup run at tt with the same counts and no wrong decision, so the read benches took both. In the clean-clone CI run that followed, fast samples 14 and 16 of the powerup bench decided against more than 100 mV of input 4 times and once; at the 1 ns step with Sparse the same samples had none. The benches are back at 1 ns with Sparse. The row powerup_decisions let that run pass: with samples and no corners signoff judges the samples at typical alone. It now names tt, slow and fast.
