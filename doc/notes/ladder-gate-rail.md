# Ladder gate rail and the 5.8 um2 unit

The core unit is now W = 1.2 um, L = 4.8 um (5.76 um2), and every ladder gate sits on the rail vgl
about 0.5 V above vbuf instead of at vdd. The thin oxide then tunnels far less, so the unit could be
sized for matching rather than for gate current. This note covers the rail, the code switch drivers,
the ladder replica in trip_bias and what the runs gave.

## The rail

trip_rail is two core units in series, gates and top drain on vgl, bottom source on vbuf, fed about
1.8 uA from trip_bias. It is the ladder's own device biased as a diode, so vgl follows the units'
threshold and body effect over process and temperature. One unit at 1 uA gave only 0.39 V at tt. Two
units at 1.8 uA put vgl where the architecture wants it, and settle faster than three units at 1 uA,
which we tried first (see the note on the rail's start). MPULL ties vgl to vss in power-down, when
irail is off.

| Corner | vbuf (V) | vgl (V) | vgl - vbuf (V) | Rail current (uA) | vgl within 50 mV / 10 mV after pd falls (us) |
|---|---|---|---|---|---|
| tt | 0.271 | 0.808 | 0.537 | 1.77 | 0.53 / 1.33 |
| ss_cold | 0.207 | 0.763 | 0.556 | 1.67 | 0.64 / 1.10 |
| ss_hot | 0.232 | 0.826 | 0.594 | 1.83 | 0.79 / 0.99 |
| ff_hot | 0.336 | 0.854 | 0.518 | 1.82 | 0.73 / 0.91 |
| ff_cold | 0.315 | 0.805 | 0.489 | 1.77 | 0.45 / 1.04 |

The figures come from a wake of the whole circuit (trip_top with the hyst bench's fixtures, α = β =
1/2, I_IN = +0.45 uA, pd released at 4 us), run outside signoff with a 0 V source in series with the
rail to read its current. out stayed low at every corner. The rail charges the gates of both ladders,
about 4 pF in all, from its own current, and vgl overshoots by up to 35 mV (tt) while the bias starts.
It is within 10 mV of its level well inside the wake hold at every corner, so there is no MIM on vgl.

The rail's current comes from a mirror of its own in trip_bias. A PMOS diode at a quarter of the output
width is fed by six 1u/2u NMOS on nbias, a copy of the feed sink at about half its current. The first
cut took irail from pbias, and that made the wake slow.

## Code switch drivers

Each code bit in trip_steer is still received on vdd by the two NOR gates with pd, as before. Their
outputs are now internal (for example sa5_logic and da5_logic), and each drives one more NOR gate with
pd whose pull-up network runs from vgl, with its n-well on vgl as well. Those gates drive the switch
gates (sa*, da*, sb*, db*), so a conducting switch sees exactly the rail, like the legs and rungs, and
the composite of every branch stays one unit. The inputs swing from vss to vdd, which keeps the rail's
PMOS hard off or hard on. In power-down vgl is at vss and the pd NMOS hold every switch gate low.
Codes change only in power-down, so none of these gates switches while the rail is up.

## Ladder replica

The reference branch of trip_bias drops I_REF through a copy of ladder A's path, so that the reference
transistor sees the V_DS of the feed sink at a trip. With sum and dump at one potential and every gate
on vgl, a ladder seen from its top is exactly one unit on vgl. The replica is therefore MREP1, a core
unit on vgl (the net irail inside trip_bias), over MREP2, a core unit on pdb standing in for the feed
switch on en_a. The two old 0.2u/1.6u devices on pdb had set the sink 18% high or 5% low.

## M1

M1 stays four units in series with gates on pdb. A block run of the chain with both ends at an
estimate of V'_BIAS (0.30 V at tt, 0.20 V at ss_hot) gave g1 = 15.2 uS at tt, 10.6 uS at ss_hot and
13.1 uS at ff_hot, and three units would give 20.3 uS at tt. With N2 at vss and N1 at 0.20 V, M1
carries 2.46 uA at ss_hot, just short of the 2.5 uA asked for [11]. The whole circuit's vbuf at
ss_hot is 0.231 V, which gives a little more. The sine20k bench prints n2_min for this case.

## Results

Worst |DNL| of the core alone (core bench, schematic, sum and dump held at one potential, 1 LSB =
1/64 of the measured feed), `signoff sim signoff/trip_core.toml core`:

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Worst DNL, no mismatch (LSB) | 0.016 | 0.002 | 0.006 | 0.095 | 0.035 |

Over 30 mismatch samples at tt (`--samples 30`) the worst DNL of either ladder has a median of
0.165 LSB and a maximum of 0.308 LSB. Mean plus three sigma is 0.343 LSB, against 0.5 LSB and the
architecture's estimate of about 0.38 LSB. The first 0.32 um2 unit had a median of 0.74 LSB and a
maximum of 1.58 LSB (design review, finding 16).

Trips of the whole circuit on the hyst bench (first edge at each trip, `signoff sim
signoff/trip.toml hyst --corner C`). tt and ff_hot ran with the rail as it is now, ss_hot and ff_cold
with the first three-unit rail at 1 uA, whose vgl sat 10 to 40 mV lower.

| Corner | Upper trip (uA) | Lower trip (uA) | Width error (%) | Feed sink V_DS before the trip (mV) |
|---|---|---|---|---|
| tt | +0.4986 | -0.5035 | +0.21 | 222 |
| ss_hot | +0.5015 | -0.5001 | +0.15 | 163 |
| ff_hot | +0.4811 | -0.5253 | +0.64 | 278 |
| ff_cold | +0.4955 | -0.5088 | +0.43 | 275 |

The ff_hot trips were +0.482 and -0.520 uA with the old unit, and they are +0.4811 and -0.5253 uA
now, so the centre still sits about 22 nA low. The ladders no longer cause most of it. M1's four units
(23 um2) and the feed switches keep vdd on their gates, and at ff_hot their gate current reaches N1
and the ladder tops directly. The core bench shows it as about 8 nA less current into ladder A's sum
line at code 0 and 13 nA more out of ladder B's, against a ladder DNL of only 0.095 LSB. It moves
both trips the same way and leaves the width within +0.64%.

Wake with the rail as it is now (`signoff sim signoff/trip.toml wake --corner C`):

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| release_us (locked cases) | 2.11 | 2.45 | 2.41 | 1.87 | 1.90 |
| near_release_us (0.9 of a trip) | 2.51 | 1.86 | 2.90 | 2.52 | 2.01 |

Each trip still comes with the runt of finding 15 (three edges within 25 ns), which trip_steer and
trip_a2 are being changed for. The table reads the first edge. The locked width figure reads the
runt's second edge as the lower trip and prints -100% until that lands.
