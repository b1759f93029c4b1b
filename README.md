# cinfuse

cinfuse is the fuse read path of the trim and configuration bank of automotive power and sensor-interface chips. It reads a column of sixteen one-time-programmable fuses in SKY130 at 1.8 V with a first-order delta-sigma loop. The selected fuse and a res_high_po reference each carry a current set by a common follower gate, so the fuse current charges a hold capacitor while a steered packet of 2.5 times the reference current is taken away on every clock where the comparator finds hold above vth. The ones density is R_ref / (2.5 R_fuse), 0.4 for a fuse at the reference value. A SystemVerilog controller counts the steered bits over 32 cycles (power-up read, threshold 13) or 256 cycles (margin read, threshold 102). A count below the threshold reads as blown (bit 1).

## Block diagram

```
 ibias --> replica_bias --vg--+-------------------+-------------------+
           (diode, R_rep)     |                   |                   |
                        follower (fuse)     follower (ref)    cascode bias leg
                          |        |          |       |            |
                          |        bl         |       rn        pmirror
                          |   fuse_column     |   ref_leg          |
                          |   16 selects,     |   select, R_ref    |
                          |   park leg        |                    |
                     pmirror -- I_fuse --> hold <-- 2.5 I_ref -- packet <-- b, bb
                          |                 |                       ^
                          +-- I_ref --> vth +--> strongarm --> sr_latch --> retime --+--> controller
                                        |        ^ ck                       ^ ck fall |    (d_cosim)
                                    hold_caps (C_hold, C_th, R_th)                    +--> sel, park, en
```

| Block | Contents |
|---|---|
| replica_bias | 5 uA into a diode-connected nfet_01v8 (5 of the follower's 11 fingers), a dummy select and R_rep = 2.2 R_ref, so V_F = 0.275 V at typical. en low pulls vg to ground. |
| follower_pair | two nfet_01v8 source followers, 44/0.5 each, on vg |
| ref_leg | dummy select and R_ref = 25 kOhm as five 5 kOhm res_high_po units |
| fuse_column | sixteen 6/0.25 select nfets and the park leg (select and an R_ref copy) |
| pmirror | pfet_01v8_lvt wide-swing cascode mirror, 32/2 units. Copies of I_fuse to hold and of I_ref to the packet, its cascode bias and vth. |
| packet | nfet_01v8 master of 2 units and output of 5 units (8/2), cascoded, steered above the cascode to hold or to a dump node regulated to vth |
| hold_caps | C_hold 9 pF and C_th 5 pF (cap_mim_m3_1), R_th = 3.6 R_ref |
| strongarm | StrongARM latch with an nfet_01v8_lvt input pair |
| sr_latch | NAND SR latch from kit cells |
| retime | kit dfrtn_1 on the falling clock edge, make-before-break b and bb |
| clkbuf | two kit clock inverters |
| sel_driver | kit buf_2 cells between the controller's bridges and every analog gate |
| controller | rtl/cinfuse_ctrl.sv, run in ngspice through d_cosim and Icarus |

Leaf blocks are xschem schematics in xschem/. spice/sense_core.spice and spice/cinfuse.spice instantiate them. The sense core (followers, mirror, packet and comparator) is not drawn yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 5 uA bias current, sunk by the IP |
| clk | input | 25 MHz read clock |
| rst_n | input | asynchronous reset, low at power-up and on brown-out |
| start | input | starts a read on its rising edge |
| single | input | 1 reads only the fuse at addr, 0 reads fuses 0 to addr |
| addr3..addr0 | input | fuse to read, or the last fuse of a column read |
| margin | input | 0 for a power-up read (32 cycles), 1 for a margin read (256 cycles) |
| f15..f0 | analog | fuse terminals, each fuse lies between f[i] and vss |
| data15..data0 | output | fuse bits, 1 is blown |
| count8..count0 | output | count of the last fuse read |
| busy, done | output | read in progress, data valid |

A read raises en, settles for 64 cycles with the park leg selected, then for each fuse selects it (releasing the park leg or the previous fuse in the same cycle), runs the loop free for 20 uncounted cycles and counts N steered bits. Hold is never reset. A power-up read of the whole column takes 64 + 16 x 52 cycles (36 us).

## Results

RESULTS_TABLE

## Running

The project needs the SKY130 PDK under $PDK_ROOT, ngspice 45 with d_cosim and the Icarus shim (ivlng), xschem, Icarus Verilog 13, GNU make, Python 3 and `signoff`, the sign-off command of this machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make read     # main job: builds netlists and the controller, reads the column at typical
make test     # builds everything, runs the project's tests, then signoff run signoff/cinfuse.toml
```

`make read` prints the sixteen bits with their counts and the number of wrong bits against the bench pattern. `.ci/run` installs what it needs and calls `make test`. CI_TIME

## Documents

- doc/design_review.rst: the review findings, their fixes and the tests that cover them
- doc/failures.md: design failures met, with cause and fix
- doc/simulation.md: simulation rate
