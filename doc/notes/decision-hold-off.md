# Decision hold-off

## Design

A2 decides on microvolts at a slow crossing. The ladder swap that makes the decision stick reaches
A2 only through A1's loop, about C_f/g1 later, and in that time the swap's own switch charge moves
N2 - N1 by a few millivolts in the wrong direction and then rings. A2 follows it back, so the output
gives a runt. trip_steer therefore holds every decision for a time t_h after the edge that made it.

The hold-off has two timer MIMs (11.4 um square, about 0.2 pF each), one for each state of the
decision. The latched decision `cmp_g` selects the timer of its own state: that MIM is charged from
0 V by `ioff`, the 0.26 uA PMOS copy of the bias from trip_bias, while the other MIM is held at 0 V.
An edge of the decision therefore starts a fresh ramp with no reset pulse to time. Each MIM has an
inverter as its detector, and `busy` is high while the running MIM is below its detector's threshold.
The detector's PMOS is wide (3/0.3), which puts the threshold near 0.56 vdd: 0.61 V at ss_cold and
0.75 V at ff_hot. The ramp is fastest at the fast corners (1.43 V/us at ff_hot against 1.12 V/us at
ss_cold, from a larger ioff over a smaller MIM), and the higher threshold there makes up for it.

While `busy` is high, a latch ahead of the decision gate keeps `cmp_g`, so `cmp` can move neither the
XOR gates nor `out`. The latch is one complex gate,
held_n = not (cmp_p and take or cmp_g and (busy or cmp_p)),
where take is the inverse of busy. The last term is the consensus of the other two, so the latch
keeps its state while take and busy change over, in either order.

Once the hold-off ends, the ladders have swapped long ago and N2 - N1 sits at tens of millivolts
past the trip, so A2's output is firm. If the input crossed back during the hold-off, the latch takes
the new value at its end, so the shortest output pulse is t_h and a second crossing within t_h is
delayed by at most t_h.

| Corner | t_h (us) |
|---|---|
| tt | 0.521 to 0.524 |
| ss_cold | 0.529 to 0.533 |
| ss_hot | 0.539 to 0.547 |
| ff_hot | 0.503 |
| ff_cold | 0.487 to 0.490 |

Each range covers the ten edges of the trips bench at that corner (`signoff sim signoff/trip.toml
trips --corner CORNER`).

The limits are 0.25 us and 0.6 us, the second below the shortest pulse that the receiver must pass.
The rows holdoff_shortest and holdoff_longest hold them at every corner, from the timer's `busy`
signal in the trips bench.

t_h was first 0.42 to 0.53 us, with an inverter of the logic sizes as detector. At ff_hot and code 0
that left three extra edges in the trips bench, one hold-off apart. There the swap drives N2 - N1 to
+26 mV, it rings back to -13 mV, crosses to its final side only 0.36 us after the edge, and A2 reads
it about 60 ns later still (see the note on A2's slow decision), so the decision at the end of a
0.42 us hold-off was still the wrong one. With the wider detector PMOS and the MIM trimmed from 12 to
11.4 um, t_h is 0.49 us or more at every corner and those edges are gone.

## Feed switches

At each swap the old circuit turned a feed switch off before its partner turned on, because en_an
was made from en_a. For a few nanoseconds the feed node then floated while its sink pulled on it, and
the falling gate coupled it down: ladder A's feed `ia` dipped to -175 mV at tt and was recharged from
vbuf when en_an came up, which kicked N1 and vbuf together (hyst at tt, up, down, up within 20 ns
near 21.7 us).

Each pair now makes before it breaks. en_a falls only once en_an is high, and en_an falls only once
en_a is high, and likewise for ladder B. In the same run `ia` now stays above 0.10 V. During the
wake hold, `hold` stands in for the partner in these gates, so no enable races its partner when pd
falls, and en_b cannot glitch high at a wake.

## Power-down

pd ties `off_lo` to vdd and, through the XOR that follows the held-low decision, `off_hi` to vss, so
the hold-off is cleared and neither detector input sits between the rails. The wake hold alone
governs the release. The supply bench enters power-down 0.3 us after `out` rises, in the middle of a
hold-off (`off_hi` at 0.48 V at ff_hot). Both timers go to their rails within the pd edge, and pd_na
reads 42.7 nA at ff_hot against 35.6 nA before the change (`signoff sim signoff/trip.toml supply
--corner ff_hot`). The difference is the off reset NMOS of `off_lo` and the detectors' leakage.

## Runs

The first runs of the old circuit that show the runt: `signoff sim signoff/trip.toml hyst --corner tt`
(up, down, up within 20 ns at 21.7 us) and the trips bench at ss_cold, where code 0 oscillates with
a period of about 130 ns from 8.7 to 27 us (114 extra edges). After the change both give one edge a
crossing.
