# False decision while N1 settles after a wake

With N1 parked at vss until the wake hold ended, two of the wake cases at tt latched high although
the input was below the upper trip (+0.5 alpha and +0.9 alpha times I_REF at code 31), and at
alpha = beta = 1/64 the func bench saw out rise with I_IN = 0 right after the hold. The locked wake row
read no value. The func row still counted zero wrong edges, because the 10% of I_REF tolerance of an
edge is wider than a 1/64 trip.

When the park switch let go, N1 rose from 0 V to vbuf through M1 while A1 was still slewing. N2 then
overshot below N1 for a moment. At code 31 the hysteresis at A2 is only a few mV, and at 1/64 it is
about 1 mV, so that overshoot was enough to select ladder B, which then held the wrong state.

The fix follows the second review's case R2-1. N1 is now parked only in power-down. For the hold time
after pd falls (about 2 us), trip_steer gates cmp low ahead of the two XOR gates, so ladder A stays
selected and out stays low while the biases start and N1 settles under A1. The gate sits before the
split, so the buffer and inverter paths keep the same delay. Run: the wake and func benches at tt
through `signoff sim` (wake 2.15 us for the four locked cases and 2.57 us for the near-trip cases).
The timestep failures that ngspice had at the old park release ("timestep too small" at the hold
edge) went away with it.
