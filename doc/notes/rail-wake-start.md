# Slow rail at a wake with irail taken from pbias

In the first cut trip_bias made irail with a PMOS on pbias, like the other bias outputs. The wake
bench at tt then missed our own near-trip case: with I_IN = +0.45 uA at α = 1/2, out went high right
after the wake hold, and near_release_us read no value (release 3.05 us for the four locked cases).
Run: `signoff sim signoff/trip.toml wake --corner tt`.

The start-up formed a slow loop. The replica in the reference branch is a unit on vgl, so while vgl
is low it blocks I_REF. The reference then carries no current and its drain-matching amplifier pulls
the ladder B copy down with it, which holds pbias weak. irail, taken from pbias, was then only a
fraction of its 1 uA, and vgl took about 2 us to reach its level. Meanwhile nbias sat at 0.76 V, the
feed sink pulled far more than I_REF from N1, and A1 was still recovering from that when the hold let
go.

irail now comes from a mirror of its own, fed by a copy of the sink on nbias. At a wake nbias is high
exactly while the replica blocks, so this copy charges the rail fast, and it settles to its share
once I_REF flows. vgl now reaches 0.745 V 1 us after the wake at tt (0.43 V before), and the same run
gives release_us = 2.09 us and near_release_us = 2.70 us.

That was enough at tt but not at ff_hot, where the same near-trip case still latched high
(`signoff sim signoff/trip.toml wake --corner ff_hot`, near_release_us with no value). A wake of the
whole circuit at ff_hot with I_IN = +0.40 uA showed why: N2 - N1 read 0.5 mV when the hold ended and
6.1 mV once settled, about 70 nA of error, while vgl was still creeping up its last 30 mV on the 1 uA
of the three-unit rail. The rail is now two units at 1.8 uA. It reaches its level within 1 us of the
wake at ff_hot, and the same wake reads 7.7 mV at the end of the hold against 5.9 mV settled.
