# Design failures

Each entry is a failure met while designing, with its cause and its fix.

## Mirror cascode out of saturation at slow
The first pmirror used 8/2 pfet_01v8_lvt units and a cascode bias drop of one R_ref copy (V_F). In the bias bench at slow the hold copy's cascode kept only 40 mV over V_DSAT with hold at vth, and at tt the master sat at 0.46 V of V_SD. The 8/2 units ran in strong inversion (V_DSAT near 0.3 V), and the cascode's lower V_SG added to the drop. We widened the units to 32/2, which brings V_DSAT to 0.13 to 0.22 V, and cut the bias drop to 3 units, so the masters sit near 0.27 V of V_SD at every corner.

## Fuse scaling by an operating point before the transient
The read benches first took R_ref from an `op` and then altered the fuse resistors before `tran`. With the controller in d_cosim, the Icarus simulation starts in the `op` and can't be run again, so the transient ran with no controller. The fuses are now bench-model conductances scaled to the reference copy's own operating current, set before the only simulation of the deck.

## Fuse ratio left unscaled in the bias bench
The first bias bench used 25 kOhm bench fuses at every corner, and the ratio read 6% high at slow and 8% low at fast. R_ref is 26.9 kOhm at slow and 22.6 kOhm at fast. The bench now scales each fuse to the reference copy's value at the corner, and the ratio at k = 1 is within 0.5%.

## Bench fuses read as the inverse ratio
In the first column run every bit came out wrong, with counts near 32 minus the expected value. The bench-model fuse current was written as `v(f)*(-i(vm))/{vcopy*k}`, and the braces were expanded into the expression without parentheses, so the fuse conductance was multiplied by k instead of divided. The expression now names the parameters directly inside parentheses, and a 10 times fuse reads a count of 1 in 32.
