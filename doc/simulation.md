# Simulation rate

The column bench at typical simulated 830 clock cycles (a 2 us supply ramp and reset, the 64-cycle settle and 16 power-up reads of 44 cycles). That run was made while the free run was 12 cycles a fuse. With 20 free cycles the bench now simulates 958 cycles. With every block as schematic transistors, the controller in d_cosim and one ngspice thread, `signoff sim signoff/cinfuse.toml column --corner tt` took 252 s of CPU time, so the rate is 0.30 s of one ngspice thread per clock cycle.

The controller adds little to this. A deck with only the controller and its bridges ran 650 cycles in about 8 s, 12.5 ms per cycle with a 0.2 ns maximum step.

At this rate a margin read of two fuses (about 670 cycles with the ramp) takes about 3.5 minutes, and the 48 mismatch runs of the powerup bench (about 330 cycles each) take about 80 CPU-minutes, which signoff spreads over the 8 cores. The whole CI run, with the two crossing rows of the margin bench, took 25 minutes of wall time on 8 cores.
