# The ladders' gate current on N1, and its replica

At ff_hot both trips sat low by 5 to 16 nA, growing with the codes, after M1's own gate current had
been taken out (see the note on M1's gate current). What is left is the thin-oxide tunnelling of the
74 ladder units on vgl. A unit tunnels from its gate into its channel, about 0.18 nA at ff_hot with
0.5 V from gate to channel, and the share that leaves the ladders by their sum lines lands on N1
whichever ladder is active. So it adds to the photocurrent and moves both trips down by the same
amount. The same unit tunnels 0.066 nA at ff_cold, 0.028 nA at tt and under 0.01 nA at the slow
corners, so only ff_hot misses the trip-error row.

We split the hyst and trips errors at ff_hot into feed gain and offset with ammeters in series with
the two feed mirrors (a scratch copy of the hyst deck). Ladder A's sink ran 0.64 % high and ladder B's
source 0.75 % high, which accounts for the growth of the lower trip's error with β but not for the
common part. The common part, the current into N1, came to about 4.5 nA at codes 0/0, 13 nA at
31/31 and 16 nA at 63/63.

## What was tried

| Attempt | ff_hot result | Other effect | Kept |
|---|---|---|---|
| Twelve core units on vgl as a replica, their drain and source on a long NMOS diode mirrored 1:1 into N1 | hyst centre -1.342 % to +0.133 % | wakesmall at ff_hot holds out low, but releases in 6.6 and 8.0 us against 5: the replica's 0.8 pF of channel charges through a diode carrying nanoamps, so its current settles over about 10 us after each wake | no |
| Half the rail current (0.9 uA), so vgl sits lower and tunnels less | hyst centre -0.766 %, startup_trips 0.95 LSB | wakesmall at ff_hot: out rises in both cases, because vgl settles too late for the wake hold | no |
| One small device with its gate on pdb as the replica (trip_leak) | hyst centre -0.058 %, startup_trips 0.56 LSB (0.6/6 um) | wakesmall at ff_hot releases in 2.5 and 2.7 us; leak settles within 1 us of a wake | yes |

The first two came from scratch copies of the last CI run's decks with the change typed in, the last
from the same decks and then from `signoff sim signoff/trip.toml hyst --corner ff_hot --samples 0` on
the committed block.

## trip_leak

The replica is one sg13_lv NMOS of 0.6 by 6.5 um with its gate on pdb, so it is off in power-down,
and its drain and source on a node `leak` that a 0.3/10 um diode holds near 0.1 V. A second 0.3/10 um
device mirrors the diode's current out of N1. With about 1.2 V from gate to channel it tunnels about a
hundred times more per um² than a ladder unit at vgl, so 3.9 um² stand for the ladders' share and the
node carries only about 45 fF, which is what lets it settle within a microsecond. The price is that
its current follows vdd, where the ladders' does not. At the locked corners this does no harm, since
the fast corners run at 1.32 V and the slow ones tunnel little. At ff and 85 °C with 1.08 V (a crossing
outside the locked corners) the replica gives 0.42 of its ff_hot current in the circuit while a
ladder unit keeps 0.95 of its own, so about 10 nA is left on N1 at 63/63. The fresh review of the
change ran the trips, wakesmall and startup decks at that crossing (scratch copies of the ff_hot
decks with the corner lines changed, on trip_leak as it stands): worst trip error
1.055 % of I_REF, wake_small_code 3.72 us and startup_trips 0.57 LSB, all within their rows.

There is no clamp on `leak`. One gated by `hold` (a 0.3/0.13 NMOS to vss, on in power-down and
through the wake hold) was tried, to keep the replica's channel charge at pdb's rise (about 45 fC)
out of the mirror. It took wakesmall at ss_hot from 4.15 to 3.55 us, but in the CI run of b5917ca it
failed twice: `leak` then had to recharge from vss on the tunnelling current
alone after the hold, so wakesmall at tt released in 5.63 us against 5 (4.69 us at ff_cold), and the
noisy bench at ss_cold stopped at the wake (timestep too small at 2 us). Scratch copies of those
decks with the clamp's gate on vss ran through (noisy at ss_cold) and released in 3.80 us at tt and
2.67 us at ff_cold, so the clamp was taken out again. Without it the tail of that charge sinks a few
nA from N1 for some microseconds after a wake (towards out low, the state after a wake), and
power-down entry drives `leak` below vss for a few microseconds, which forward-biases its junctions
to the substrate but draws nothing from vdd.

The replica's current is sized between the ladders' current at 0/0 and at 63/63 (12 to 14 nA at
ff_hot), so the trips at low codes now sit slightly high and those at high codes slightly low. Its
mismatch (7.1 % of 12.9 nA at ff_hot and 0.14 nA at tt, over 30 seeds of the block alone in the
review) is small against the centre-shift row. The diode sits at only 60 to 110 mV, so the sink
runs 2 to 24 % above the replica over the corners. The residue on N1 runs from about -8 nA at 0/0 to
+3 nA at 63/63 at ff_hot, and stays under 2 nA at tt and the slow corners.
