# A2's slow decision at ss_cold

The design review reported a transient that stopped with "timestep too small" at ss_cold, on a
5 nA/us crossing of the upper trip at a code other than 31, at the moment N2 crossed N1 and before
`out` moved. We could not make it happen again. The trips bench (5 nA/us through both trips at
codes 0, 31, 63, 47/15 and 11/52) ran to its end at ss_cold on the circuit before the hold-off
(commit 5093915), both with the configuration's solver settings and, as a diagnostic outside the
project, with trtol 3. It also runs through on the present circuit.

## What the old circuit did instead

At code 0 the old circuit oscillated at ss_cold with a period of about 130 ns, from 8.7 to 27 us
(114 extra edges, `signoff sim signoff/trip.toml trips --corner ss_cold` on 5093915). After each swap
N2 - N1 went to -13 mV and rang back to +4.9 mV within 80 ns. At code 0 the hysteresis at A2 is only
about 1.6 mV (31 nA through 1/g1), so the ring carried A2 back across. The hold-off covers this case:
the present circuit gives one edge a crossing there.

## How slow A2 is

On its own, with a 1 uA bias, the steering receiver as load and N2 - N1 ramping at 0.26 mV/us
(5 nA/us through 1/g1 at ss_cold), A2's output `cmp` takes a long time to cross from 10 to 90% of
vdd, because `y` moves only as fast as the tiny differential current of the second stage charges it,
and the output inverter then spends that time in its linear region.

| Corner | cmp 10 to 90% at 0.26 mV/us (ns) | Delay on 12 mV/us (ns) |
|---|---|---|
| ss_cold | 74 | 57 |
| ss_hot | 130 | 67 |
| tt | 135 | |
| ff_hot | 409 | 76 |

While `cmp` is between the rails, every gate from A2 to the ladder switches can sit in its linear
region at once, and the loop through the ladders and A1 is then a high-gain analog loop. That is
the most likely place for ngspice's step to collapse. In the present trip_steer, `cmp` first passes
two inverters and then the hold-off latch, and the latch holds its state from the first edge on,
so a slow `cmp` can no longer turn the ladders back.

A Schmitt output stage in A2 was tried on the block (PMOS pair 1.8/0.13, NMOS pair 0.3/0.13,
feedback devices 0.15/1.0). It cuts the transition at 0.26 mV/us to 20 to 57 ns, but its larger
input load on `y` raises the delay on the 12 mV/us ramp from 57 to 79 ns at ss_cold and from 67 to
91 ns at ss_hot, against A2's budget of 80 ns. It is not in the circuit.

A2 also recovers slowly from a large overdrive. At ff_hot and code 0 a swap drives N2 - N1 to
+26 mV and then to -13 mV, and A2 still reads the wrong side 50 ns after N2 - N1 has crossed back.
The hold-off must outlast this, which is why t_h was raised to 0.49 us or more at every corner.

The block runs used a small deck of A2 with an ideal 1 uA bias sink and ideal input ramps, outside
the project. They are design aids only and are not part of any row.
