# M1's gate current and the trip offset at ff_hot

M1 sets g1 between N2 and N1 and keeps its gate on vdd, because it has to carry I_MAX/2 at ss_hot
and the ladder rail's 0.2 V of overdrive would give it only about g1·V_ov/2, near 1.6 uA at 15 uS.
Its thin oxide therefore tunnels at ff_hot, and the part of that current that leaves the channel at
N1 adds to the photocurrent, so both trips move down by the same amount. M1 was four core units in
series (23 um² of gate). It is now one sg13_lv NMOS of W = 0.3 um, L = 4.8 um, which has the W/L of
the old chain (1/16) on 1.44 um² of gate. It keeps the unit's length, so it sits in one cell of the
core's array.

## Finding the cause

The whole circuit at ff_hot read +0.4811 and -0.5253 uA at α = β = 1/2 (hyst bench), and at a = b =
0 the upper trip sat so close to zero that `out` rose after a wake (func: 2 wrong edges). To split
the offset among its sources we ran a reduced DC deck outside signoff: trip_bias, trip_vbias,
trip_buf, trip_rail, A1, A2 and the extracted core at ff_hot, with the feed enables and the code
lines driven from ideal sources (one latch state at a time), and the input current swept from -0.7
to +0.7 uA. The trip is the input at which A2's output crosses vdd/2. The same deck matched the
transient (+481.0 nA against +481.1 nA from hyst). Each suspect was then run with a copy of the
kit's model in which gate tunnelling is switched off (swigate = 0), all else unchanged.

| Devices without gate current | Upper, 31/31 (nA) | Lower, 31/31 (nA) | Upper, 0/0 (nA) | Lower, 0/0 (nA) |
|---|---|---|---|---|
| none (as built) | 481.0 | -524.9 | 2.9 | -28.9 |
| M1 | 490.8 | -515.1 | 11.6 | -19.0 |
| feed switches | 483.4 | -523.0 | 3.0 | -28.9 |
| A1's input pair | 481.0 | -524.9 | 2.9 | -28.9 |
| A2's input pair | 481.0 | -524.9 | 2.9 | -28.9 |
| park switch | 481.0 | -524.9 | 2.9 | -28.9 |
| the whole core | 502.1 | -505.5 | 13.1 | -18.8 |
| every device | 499.1 | -502.9 | 13.1 | -18.5 |

Ideal trips are ±500 nA and ±15.6 nA. M1 moves every trip by about 10 nA, the feed switches by
about 2 nA at 31/31, and the amplifiers' input pairs and the park switch by under 0.1 nA. The rest of
the core's share at 31/31 (about 10 nA) is the ladders' own gate current from vgl, which grows with
the code and is close to nothing at 0/0.

## Sizing

The same deck with M1 replaced gave these figures (g1 is the slope of N2 - N1 at the trip):

| M1 | g1 at tt (uS) | g1 at ss_hot (uS) | g1 at ff_hot (uS) | Upper trip at ff_hot, 31/31 (nA) |
|---|---|---|---|---|
| four units of 1.2/4.8 in series | 15.9 | 10.0 | 13.6 | 481.0 |
| one 0.3/4.8 | 15.6 | 9.8 | 13.7 | 489.2 |
| two 0.3/2.4 in series | 15.2 | | 13.4 | 489.1 |
| one 0.2/3.2 | 15.3 | | 13.7 | 489.4 |
| one 0.15/2.4 | 15.2 | | 13.9 | 489.9 |

The residue of about 1.7 nA at 0.3/4.8 scales with the device's width rather than its area, so
smaller devices buy little more. We kept 0.3/4.8 because it shares the unit's length.

M1's range at ss_hot (1.08 V on the gate, N1 at 0.231 V) is 2.71 uA with N2 at vss and 2.61 uA with N2
at 1.0 V, against 2.78 and 2.70 uA for the old chain and 2.5 uA needed.

## Results

| Figure at ff_hot | Before | After | Run |
|---|---|---|---|
| Wrong edges (func) | 2 | 0 | `signoff sim signoff/trip.toml func --corner ff_hot --samples 0` |
| Width error (hyst, % of I_REF) | 0.635 | 0.635 | `... hyst --corner ff_hot` |
| Centre (hyst, % of I_REF) | -2.209 | -1.342 | same |
| Upper and lower trip, 31/31 (nA) | +481.1, -525.3 | +489.8, -516.6 | same |
| Worst trip error, five code pairs (trips, % of I_REF) | 13 | 2.35 | `... trips --corner ff_hot` |

At tt the hyst bench now reads a width error of 0.208% and a centre of -0.137% (trips +499.7 and
-502.4 nA), and func reads no wrong edge. A1's phase margin at ff_cold (loop bench) is 62.8° at its
worst code (63). The drawn core passes DRC and LVS (`make layout`, then `signoff run
signoff/trip_core.toml --only drc,lvs`).

The trips bench after the change, error of each trip at ff_hot in nA:

| Codes a/b | 0/0 | 31/31 | 63/63 | 47/15 | 11/52 |
|---|---|---|---|---|---|
| Upper trip | -3.5 | -9.4 | -9.6 | -9.9 | -11.9 |
| Lower trip | -5.8 | -17.4 | -23.5 | -15.2 | -23.5 |

The trips move up by 8.7 nA, as the DC deck predicted (8.2 nA for the upper trip), and at 0/0 both
are now within 6 nA. The lower trip still sits 16.6 nA low at 31/31 (hyst) and up to 23.5 nA low at
large β, so the trip error row is still missed at ff_hot. The lower trip's error grows with β while
the upper one stays near -10 nA, so most of it scales with ladder B's current. That remainder is the ladders' gate current from
vgl (about 10 nA), the feed switches (about 2 nA) and a few nA that remain with no gate current at all
(A1's systematic offset puts N1 0.33 mV below vbuf at ff_hot, and the sum and dump lines then carry a
small circulating current). Removing the feed switches' gate current as well took the DC lower trip
from -516.8 to -514.9 nA.
