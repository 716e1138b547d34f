# Co-simulation of trip_ctrl: bridges, time scale and run time

The cosim bench runs trip_ctrl in Icarus through ngspice's d_cosim beside the transistor trip_top.
The first versions of the deck met four problems, each in the way the logic is connected rather than
in trip_ctrl or trip_top.

**Time scale.** With `timescale 1ns / 1ps` the Icarus side stalled and pd never fell. The ivlng shim
takes one simulation tick to be the time unit, so an image whose precision is finer than its unit
runs at the wrong rate against ngspice. trip_ctrl and the host wrapper now both use `timescale 1ns /
1ns`. Run: a deck of the digital part alone (clock source, bridges and d_cosim, 30 us) in a scratch
folder.

**Clock edges counted twice.** The clock bridge first had in_low = 0.3 dvdd and in_high = 0.7 dvdd.
Between the two the bridge gives an unknown state, and Icarus takes 0 to x and x to 1 as two rising
edges. Some edges were counted twice, and ready rose 55 cycles after pd fell instead of 60. Both
thresholds now sit at half the digital supply, and ready comes exactly 6.0 us after pd falls. Run:
the same scratch deck.

**Operating point awake.** Digital nodes hold 0 through the operating point, because d_cosim does
not run Icarus there. pd and the codes therefore read 0 at the operating point, so trip_top was
solved awake at codes 0 and powered down 2 ns later. With the input at 0.1 uA from time 0 this
operating point failed (gmin and source stepping), ngspice fell back to a transient operating point,
and the wake hold then took more than 3.5 us after the first release and 3.73 us after the code
writes, against 2.12 us otherwise. ihold had reached only 0.51 V 3.5 us after the first release, so
the bias was still low, and a pd pulse of 1.2 us did not clear that state. We have not looked into
which node holds it, because a transient operating point is not a start the product sees (the
startup bench ramps the supply). The host now sends pd and the codes inverted, and the dac bridges
invert them back, so the operating point is solved powered down at codes 63. The input also starts
at 0 and moves to 0.1 uA only once the circuit runs. Run: `signoff sim signoff/trip.toml cosim
--corner tt --samples 0` before and after.

**Run time.** The first deck ran 86 us with three wakes and a clock with 1 ns edges and took 366 s
of CPU at tt. ngspice sets a breakpoint at each corner of a pulse source and cuts its step after
every breakpoint, so the clock alone cost about 280 time points a microsecond where the idle circuit
takes about 10. A triangle clock (two corners a period) takes about 90 a microsecond. Over the first
16 us the three clocks took 89 s (1 ns edges), 82 s (25 ns edges) and 71 s (triangle) at tt. Each
wake and each pd pulse still costs 1500 to 3000 points, so the deck now has one enable, one pd
pulse (beta is written before the enable, while pd is high anyway) and two slow crossings, over
20 us. It takes about 2 minutes of CPU at each corner (see the note on the pd pulse length).

d_cosim prints "XSPICE time is behind vtime" up to twice a run, each time at an edge of out. The
message means that ngspice's time has gone back behind the time Icarus already ran to, as after a
rejected step, by 0.7 ns in the tt run. The run carries on, and 0.7 ns is far below the 100 ns
clock period.
