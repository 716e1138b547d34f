# func watchdog tripped by step noise at ss_cold

The first CI run counted one wrong edge in func at ss_cold. The run had stopped at 118.36 us, right
after a correct falling edge, because the deck's watchdog (the integral of abs(ddt(v(out)))) jumped
from 2.6 V to 17 V within 3 ps while out moved by 0.02 V. ngspice was taking steps of a fraction of a
picosecond through the decision, and ddt in the behavioural source read that as tens of volts.

The watchdog now integrates the slope of a 1 ns low-pass copy of out, taken from the filter's
resistor current, so no derivative is computed. Its absolute value is rounded over 1 uV, because the
plain abs() kept the operating point from converging at time zero. A normal run of four edges at
1.08 V reads 4.37 V. Runs: `signoff sim signoff/trip.toml func --corner ss_cold --samples 0` (0 wrong
edges after the change), and the CI run of bf735c6 (0 wrong edges at every corner).
