Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan with the kit's model values and reported only faults they could show. A second reading of the plan and the specification added R-7 and R-8, and a third reading of the built design, with stress cases of its own, added DR-15 to DR-22. Each finding below has its fix and the test or run that covers it. Figures in the table come from runs of the benches named, with `signoff sim` while designing and `signoff run` in CI. Rows up to DR-9 were run on the schematic; from DR-10 on, and in repair b, the sense core is simulated from its extracted layout, and each row says which.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1 hold reset onto vth
     - Fast corner, a 1.4 fuse read right after a 0.1 fuse. A reset switch shares hold (near vdd) with vth, so both start off balance and the count gains about 2, enough for a mismatch sample to read intact.
     - high
     - No reset switch. The loop runs free for 12 uncounted cycles after every select.
     - column bench pattern holds 0.1 to 1.4 and 10 to 0.7 at every corner. powerup bench reads 1.4 after 0.1 and 0.7 after 10, with 16 mismatch samples at every corner.
   * - DR-2 ratio budget at fast
     - ff, 1.98 V, 125 C, res low, k = 0.8. V_F falls to 0.230 V, so Vgs tracking alone is 4.6% and the total passes 6%.
     - high
     - V_F = 0.275 V at typical (R_rep = 2.2 R_ref, I_ref = 11 uA). Budgets are worked at each corner's own V_F.
     - vfuse bench prints V_F at k = 1 at every corner. bias bench prints the DC ratio error from k = 0.8 to 1.25 at every corner (dc_ratio, 3.9% at fast in CI, extracted core). The model's ratio_accuracy row gives 3.96% at fast in CI, and `make linearity` reads the transistors at fast from k = 0.5 to 2 beside the model (doc/linearity.md).
   * - DR-3 PMOS diode stack headroom
     - ss, 1.62 V, -40 C, res high. A pfet_01v8 diode over each follower leaves it 0.01 to 0.14 V of V_DS, and copies sit 0.35 to 0.8 V apart in V_SD.
     - high
     - pfet_01v8_lvt mirror with a wide-swing cascode, so every master and copy sits at the same V_SD.
     - column bench prints headroom_mv, the smallest V_DS - V_DSAT of the saturated devices, at every corner.
   * - DR-4 packet steering node
     - Fast corner, density 0.3 to 0.5. Dumping into vdd moves the steering node by 0.2 to 0.4 V and returns 3 to 10 fC of every packet, and the master sits 0.35 to 0.45 V below the output units.
     - medium
     - Cascoded output units, steering above the cascode into a dump node held at hold's level, make-before-break.
     - packet bench prints the charge of one packet against 2.5 I_ref T and the step of node x at densities 0.3 and 0.5, at every corner (project rows packet_charge, packet_node_x, packet_headroom, and dump_peaking for the dump regulator's stability).
   * - DR-5 packet width follows the decision
     - Slow corner, k = 1 to 1.25. The packet starts when the comparator resolves, so packets come out 1.2 to 2% short depending on the input.
     - medium
     - A kit flip-flop retimes the latch output on the falling clock edge, and the controller counts the retimed bit.
     - packet bench drives the comparator chain with 1 mV and 100 mV inputs and compares the charge per packet (project row packet_timing, at most 0.1%).
   * - DR-6 integrator swing at cap low
     - Fast corner, cap low, vth 0.83 V, k = 1.4. Hold steps 197 mV and reaches 0.63 V, below the packet's compliance and the comparator's range.
     - medium
     - C_hold = C_th = 5 pF, vth near 1.0 V, comparator input range 0.75 to 1.25 V with an nfet_01v8_lvt pair.
     - margin and supply benches print hold_min_v and hold_max_v at every corner.
   * - R-7 hold below the packet's limit at fast
     - Fast corner, cap low, margin read near k = 1. A decision steers its packet from the next falling edge, so the next decision sees half of it and two packets can come back to back. With C_hold = 5 pF hold fell to 0.686 V in the margin bench at fast, below the packet's 0.75 V saturation limit.
     - medium
     - C_hold raised to 9 pF, which halves the step, and the free run raised to 20 cycles so hold still returns from the top rail before counting. The margin bench at fast then gives 0.791 V.
     - project rows hold_low (margin.hold_min_v at least 0.75 V) and hold_high (margin.hold_max_v at most 1.25 V) at every corner, and the crossings hold_low_fast_cold and hold_high_slow_hot. At ff, -40 C with res low, vth fell to 0.84 V and hold to 0.706 V; repair b below mends it. The model carries the half-period delay: it fits the share of a packet that lands before the next decision (0.46 at tt in CI) from its own packet run.
   * - R-8 model rows blind to leakage, select R_on and mirror error
     - Fast corner, k = 1.25. Vgs tracking already puts the fuse current 3 to 4% high, and leakage of the 15 unselected selects would add more, but a model without these terms still reports about 4% and ratio_accuracy passes.
     - medium
     - The model takes its I_fuse / I_ref curve from its own DC run of the joined replica, followers, full 16-cell column with its unselected cells, reference leg, mirror and packet at each corner over k = 0.8 to 1.25.
     - ratio_accuracy (model.ratio_error_pct, at most 6%) at every corner in CI: 3.13, 2.64 and 3.96% at tt, slow and fast, from the model bench's DC run on the extracted core. The bias bench's dc_ratio gives 3.12, 2.64 and 3.91% on the same netlists.
   * - DR-9 open fuse ahead of an intact one
     - Fast corner, a 1000 R_ref fuse read right before a 0.7 R_ref fuse. bl floats up to about 0.55 V on the open fuse, and the next fuse, selected in the same cycle, peaks at 0.56 V.
     - high
     - The controller parks bl on the park leg for one cycle before every select.
     - vfuse bench reads an open fuse followed by a 0.7 fuse, and fuse_voltage covers every fuse of at most 10 R_ref, the one after the open fuse included (0.374 V at fast, schematic). The open fuse's own peak is printed as open_v.
   * - DR-10 device probes after extraction
     - Every bench on the drawn core. Probes by device name (15 in the column bench, 23 in the packet bench) find no vector once devices are renumbered and split by finger.
     - high
     - Inner nets that benches probe are labelled in every layout, and benches/probes.py finds the devices by their nets in each run's cells, worst finger first.
     - column (headroom_mv) and packet (packet_headroom) run on the extracted core in CI. The script's known-answer cases are in tests/test_scripts.py.
   * - DR-11 CPU time of CI
     - The locked rows need about 27,000 clock cycles, 162 CPU-minutes at the first circuit's rate and about 200 with the extracted core.
     - high
     - The budget is 200 CPU-minutes in all. The count pins change once a fuse, the settle is 39 cycles, the supply ramp and reset are shorter, and the read benches run at reltol 3e-3, vntol 10 uV and abstol 10 pA. The supply waves start after the run unless the supply bench raises them, and the select drivers are buf_1 (doc/simulation.md).
     - the README gives the last CI runs: 173.3, 164.9 and 181.0 CPU-minutes of user time and 29.8, 27.7 and 30.1 minutes of wall time on 8 cores, with the model, agreement, logic and flow benches and all four faults. The packet bench, now fed from four pmirror blocks and their bias, takes about 11 CPU-minutes more than with ideal sources. The first CI run on the extracted core, before the supply-wave change, took 197 CPU-minutes.
   * - DR-12 packet-units fault on a drawn packet
     - A patch on the packet schematic changes nothing once every bench simulates the extracted packet, which keeps its 5 output units, so margin_errors stays 0 and the fault is not caught.
     - medium
     - The patch moves one output unit's drain to vss in layout/packet.tcl, its build remakes the layout, and the model takes the packet charge from its own run of the packet on the extracted netlist, never a typed 2.5.
     - the fault packet_units_4 in signoff/cinfuse.toml fails margin_decision_model in CI and passes without its patch. With the patch the fitted packet falls from 2.51 to 2.01 I_ref and the count at 1.1 rises to 118 (model bench at tt on a patched scratch copy).
   * - DR-13 swap inside one matched group
     - Two mirror units with the same gate and source that trade drains still merge to the same devices in netgen, so lvs matches.
     - medium
     - The layout fault moves a finger pair of the hold copy onto the dref gate and one of the ipk copy onto dfuse, across gate nets.
     - the fault mirror_swap in signoff/core.toml fails lvs and passes without its patch.
   * - DR-14 dump regulator loop without a break point
     - The loop from dump through the amplifier and the follower gate back to dump lies inside the packet, so no bench could break it without an ideal element in the drawn block.
     - medium
     - The amplifier's sense input is a packet port, joined to dump in the sense core. The packet bench breaks the loop there with 1 MH and injects through 1 F, with the packet dumping.
     - dump_stability (packet.dump_phase_margin_deg, at least 60 degrees) at every corner: 76.7 degrees at tt and 79.2 at slow on the extracted packet (`signoff sim signoff/cinfuse.toml packet`). At slow the bench first ran past 30 minutes, because the loop-break instance switched open loop in the transient; its b is now held low and the break joined before the transient (doc/failures.md). dump_peaking stays.
   * - Repair b hold below 0.75 V at the fast, cold crossing
     - ff, 1.98 V, -40 C, res low. vth = I_ref R_th follows the absolute res_high_po value down to 0.84 V, and hold dipped to 0.706 V in the margin bench (extracted core).
     - medium
     - R_th split into 9 units to vss and 13 to vdd, so vth = I_ref (Ra || Rb) + 0.41 vdd and the resistor corner moves it a third as much. Two other attempts (a larger C_hold with a longer free run) are in doc/failures.md.
     - hold_low_fast_cold and hold_high_slow_hot in CI: 0.925 V and 1.076 V in `signoff sim` runs of the margin bench (extracted core). supply_rejection at tt and slow holds the new path from vdd to vth (count shift 0 and 2 in the last CI run, against 3). `make crossings` runs the margin bench at the five crossings (doc/crossings.md).
   * - Repair d mirror headroom at the crossings
     - Column bench, headroom_mv 97 mV at ss, 1.62 V, -40 C with res and cap low, and -16 mV at ff, 1.62 V, 125 C, on the mirror masters' cascodes.
     - medium
     - Mended at ss with res and cap low only, as a side effect of the 64/0.5 cascodes of the mirror-ratio repair below (125.6 mV). Not mended at fast and hot: the master's V_SG must hold both the unit and its cascode, and nine mirror and cascode sizings in doc/failures.md move the margin from one device to the other. The column reads correctly at every crossing.
     - `make crossings` prints headroom_mv at each crossing (doc/crossings.md): -27.8 mV at ff, 1.62 V, 125 C and -64.5 mV at ff with res and cap high, listed in signoff/pending as headroom-crossings. headroom_slow holds 100 mV at slow in CI.
   * - Repair e numbers in two places
     - The controller's settle, free and counted cycles lived in rtl/cinfuse_ctrl.sv and again in the read benches, and the reference unit in the schematics and in a bench copy, so a change to one left the benches on the old value.
     - medium
     - benches/bench_files.py (`make bench-files`) writes build/bench/ctrl_timing.inc from the controller's localparams and build/bench/rref_copy.inc from the ref_leg netlist. Both files say that they are generated, and the benches read only them.
     - tests/test_scripts.py runs the generator on known-answer cases in tests/cases/ and on garbled inputs, which must fail. Every read bench in CI includes the generated files.
   * - Mirror ratio of the hold and packet copies
     - core_pmirror bench, 32/2 units under 32/0.5 cascodes. The hold copy (1.0 V) and the packet master's copy (0.65 V) sit at different drain levels, and their ratio is off by 0.35 to 0.38% at the three corners (extracted pmirror), against the 0.3% of the ratio budget.
     - medium
     - Units of 64/4 (the same W/L, so the same V_SG and levels, and four times the output resistance) under 64/0.5 cascodes, with an n-tap strip between the rows for the latch-up rule. Three earlier attempts are in doc/failures.md. The block bench now feeds the masters from the replica bias, the follower pair and two reference legs, because its ideal sinks lost the operating point at some sizes.
     - mirror_ratio in signoff/core.toml at the three corners on the extracted pmirror: 0.221% at slow, worst, in CI at d137707. `make crossings`: met at four crossings, 0.319% at ss with res and cap low (signoff/pending, mirror-ratio-crossings).
   * - Ideal loads in the bias and packet benches
     - benches/bias.sp held hold at vth with a VCVS and ipk and icn at 0.6 V with ideal sources; benches/packet.sp fed every packet from ideal current sources and held hold with sources of no impedance. Neither block saw its real neighbour.
     - low
     - bias.sp loads ipk and icn with the packet block (dumping) through ammeters and holds hold from a source set to vth through 1 kOhm. packet.sp feeds its eight packets from four pmirror blocks, each fed by a follower pair over two reference legs with vg from the replica bias, holds hold through 100 Ohm, and takes each charge against the packet's own measured input current.
     - dc_ratio (bias) and the packet rows (packet_charge, packet_timing, packet_node_x, packet_headroom, dump_peaking, dump_stability) at every corner in CI, and at the five crossings (doc/crossings.md).
   * - DR-15 mirror masters' cascodes at fast
     - In the wide-swing master, V_SD of the unit and its cascode together equal V_SG of the pfet_01v8_lvt unit. At fast that is 0.403 V against V_DSAT of 0.208 and 0.115 V, so the cascode sits 27 mV short, while the row headroom_slow called slow the tightest corner and the pmirror schematic put the master drain at 0.25 V.
     - medium
     - headroom_slow's reason now says that the plan sets the 100 mV at slow, and the pmirror note gives the master drain near 0.31 V. The column bench's headroom at fast is held by a row of its own, headroom_fast. Not mended: fewer bias units put both devices in saturation at fast but missed mirror_ratio at slow (0.37%), and nine sizings in doc/failures.md move the margin from one device to the other. Both masters degrade alike, so mirror_ratio and dc_ratio stay met at fast.
     - headroom_fast in CI: -33.3 mV at fast (extracted core), listed in signoff/pending with this analysis, as is headroom-crossings. headroom_slow: 156.2 mV.
   * - DR-16 layout claims and a core bench
     - The StrongARM's latch nfets were placed D M3 M4 D and its pfet row had no dummies, though the README called them common centroid. Wire estimates on ck, b, bb and vg stood in the block schematics and again in the netlist above them. benches/core_packet.sp fed ipk and icn from ideal sources.
     - low
     - The latch nfet and pfet pairs are drawn in 2 x 2 common centroid with a dummy at each end of both rows (layout/strongarm.tcl; two attempts in doc/failures.md). Each wire estimate stands once: between blocks in the block schematics, inside the core in spice/sense_core.spice. The core packet bench feeds its packet from a pmirror block over a follower pair and two reference legs, and saves only nodes that exist.
     - lvs of the four drawn blocks and decision_1mv (0.91, 1.54 and 0.79 ns at tt, slow and fast) and packet_charge_alone in signoff/core.toml, SIGNOFF PASS in CI.
   * - DR-17 supply rejection against the fuse spread
     - supply_rejection compared fuses 1 and 2 with fuse 0 of the same read, so with both waves off the deck gave a shift of 1 at tt and 2 at slow. The clock-locked wave ran three cycles into the next fuse and overlapped the free-running one.
     - medium
     - benches/supply_pair.py runs benches/supply.sp twice with the same fuses and start, wave off and on, and takes each waved fuse's count against the same fuse of the wave-off run. Each wave starts and ends inside its own fuse (fuse 0 clock-locked, fuse 1 free-running), so they never overlap.
     - supply_rejection at tt and slow: shift 0 at tt and 0 at slow in CI. tests/test_scripts.py runs the pair script on known-answer and garbled logs.
   * - DR-18 model supply term and margin away from tt
     - The model fitted a supply slope that no read used, no row held margin.errors at slow and fast, the model's block decks rebuilt the sense core by hand, and the packet was printed against I_fuse at k = 1.
     - medium
     - The model runs the supply bench's two waves through its supply term and prints model.supply_shift at every corner (row model_supply_shift). margin_errors_all holds margin.errors at every corner. The block decks instantiate sense_core and hold_caps, and the packet is printed against I_ref.
     - model_supply_shift (0, 0 and 0 at tt, slow and fast) and margin_errors_all (0 at every corner) in CI; the model's packet is 2.508, 2.501 and 2.460 I_ref.
   * - DR-19 a second reference leg in the bench fuses
     - benches/bench_files.py built the bench fuses' reference chain from every resistor unit in ref_leg, so R_ver beside R_ref would have made it 3 R_ref with no error, and every 0.7 fuse would have read as 2.1.
     - high
     - The chain is traced from the select that rsel drives down to vss, through single resistor units only; a unit hung on the chain, unequal units or a ref_leg without its R_ref select fail.
     - tests/test_scripts.py reads tests/cases/ref_leg_units.spice (R_ref, R_ver, park copy and dummies), which must give the R_ref chain alone, and the same netlist without an R_ref select, with a branch on the chain and with unequal units, which must fail. column_read, powerup_decision and the margin rows stay met in CI.
   * - DR-20 idle current while the clock runs
     - With only the comparator's clock gated, clkbuf and the retime flop still switched about 3.3 uA at 25 MHz, and the controller's flops, which draw nothing in d_cosim, would add tens of uA in silicon.
     - high
     - One kit clock gate (dlclkp_1) at the clk pin ahead of clkbuf, enabled by start, busy, any bit of the start synchroniser, or reset (the controller needs its clock in reset, doc/failures.md). The vth divider is cut at its vdd end and vg is held at ground while en is low. The flow reports the routed controller's power during a read.
     - idle_current at tt (0.81 uA, at most 1) and idle_current_corners at slow and fast (0.72 and 2.57 uA, at most 5) in the current bench; flow_read_power (170 uW at the flow's slow corner, at most 250). The locked settle rows stay met.
   * - DR-21 CPU time of CI with the new benches
     - A verify bench of about 780 cycles a corner and a confirm bench of 1,711 cycles at every corner would have added about 37 CPU-minutes to about 173.
     - medium
     - The verify bench reads two fuses in a verify read and two in a normal read, about 800 cycles a corner, and the confirm bench runs at tt only with two re-reads. The read benches set bypass and KLU with a 2 ns step limit, a quarter off a powerup run, and the packet bench takes 0.5 ns steps at most. A larger time-step tolerance halved a powerup run but gave wrong decisions, caught by the new wrong_decisions rows, and was not taken (doc/failures.md, doc/simulation.md).
     - Not met: the final CI run took 238.8 CPU-minutes and 35.9 minutes of wall time on 8 cores (218.9 and 32.1 for the same benches at 9df9ad2), against 200 (README, Running), listed in signoff/pending as ci-cpu. The rows powerup_decisions to agreement_decisions hold the new check at 0 in every run in CI; tests/test_scripts.py runs it on a stand-in with one wrong decision of each sign, a 60 mV input and a cycle before busy, and on one without b, which must fail.
   * - DR-22 verify read at half I_ref
     - vth = 1.064 V_F + 0.409 vdd, so at half I_ref vth at slow would fall to about 0.82 V and hold_min to about 0.77 V, and the packet's output units would keep about 20 mV of headroom at fast.
     - medium
     - Half of each mirror master is switched out by its gate with verify (switches of pfet_01v8_lvt 1/0.35, so the halves conduct at slow), so hold, ipk, icn and vth see a normal read's currents.
     - verify bench at every corner: verify_decision 0, verify_hold_low and verify_hold_high (0.882 V lowest at slow, 1.187 V highest at fast), verify_packet_headroom (133 mV at fast, the lowest); bias bench: verify_dc_ratio (2.88, 2.41 and 2.65%) and verify_dump_stability (76.6, 79.1 and 74.0 degrees); verify_mirror_ratio in signoff/core.toml (0.195, 0.231 and 0.170%).
   * - DR-23 short start pulse
     - A start pulse between two rising clk edges starts no read.
     - medium
     - README, Ports: start must span a rising edge.
     - Icarus run of the RTL with the kit gate, not kept as a test.
