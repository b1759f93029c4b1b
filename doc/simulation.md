# Simulation rate

The column bench at typical simulates 830 clock cycles (a 2 us supply ramp and reset, the 64-cycle settle and 16 power-up reads of 44 cycles). With every block as schematic transistors, the controller in d_cosim and one ngspice thread, `signoff sim signoff/cinfuse.toml column --corner tt` took 252 s of CPU time, so the rate is 0.30 s of one ngspice thread per clock cycle.

The controller adds little to this. A deck with only the controller and its bridges ran 650 cycles in about 8 s, 12.5 ms per cycle with a 0.2 ns maximum step.

At this rate a margin read of two fuses (600 cycles) takes about 3 minutes, and the 48 mismatch runs of the powerup bench (about 300 cycles each) take about 75 CPU-minutes, spread over the 8 cores by signoff.
