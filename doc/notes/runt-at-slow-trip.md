# Runt pulse at a slow trip at ff_hot

On the hyst bench's 1 nA/us ramp at ff_hot, `out` rises, falls 13 ns later, and rises again 3 ns after
that, at both trips. In the func bench at ff_hot it chatters at the falling trip of the first
triangle (30 nA/us), and the deck's watchdog stops the run there. At tt, ss_cold and ss_hot the
output switches once in every bench.

At 1 nA/us A2 switches with only microvolts of overdrive. The positive feedback that makes the
decision stick comes from swapping the ladders, and it reaches N2 only through A1's loop, about 80 ns
(C_f over g1). Until then any kick on N2 or N1 (switch charge from the feed steering, A2's own
kickback) can turn A2 back for a moment. ff_hot has the fastest A2 and the smallest g1 margin.

Two ways were open: a small built-in hysteresis in A2's first stage (each mV costs about 14 nA of
width at tt), or a short hold-off in trip_steer that keeps a new decision for a fixed time longer
than the swap. We built the hold-off, together with feed switches that make before they break
(see the note on the decision hold-off). Run: `signoff run signoff/trip.toml` through `.ci/run`,
hyst and func at ff_hot.
