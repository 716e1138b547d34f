# Input noise for the noisy crossing

ngspice's devices are silent in a transient, so the noisy bench adds a noise current of its own at the
input, through the photodiode model beside its 5 pF. Its size comes from the innoise bench, a
`.noise` run of the whole circuit awake at code 31 with 0.3 uA in and `out` low, which is the state
just before an upper crossing.

What A2 sees is the noise of N2 - N1, so innoise integrates that from 100 Hz to 1 GHz. Most of it
lies at 1 to 10 MHz, where A1's loop lifts the noise of its own input pair and of the 5 pF node. We
divide the total by the low-frequency transimpedance from the input current to N2 - N1 (about
1/g1), which gives the input current that would put the same voltage at A2's input. This
overstates the input noise, because at 1 to 10 MHz the transimpedance has fallen by 10 or more, but
it keeps the noisy bench on the safe side.

| Corner | N2 - N1 (uV rms) | Transimpedance (mV/uA) | Input current (nA rms) |
|---|---|---|---|
| tt | 844 | 63 | 13.3 |
| ss_cold | 692 | 52 | 13.4 |
| ss_hot | 880 | 103 | 8.6 |
| ff_hot | 1032 | 74 | 13.9 |
| ff_cold | 856 | 38 | 22.5 |

The noisy deck injects 25 nA rms, Gaussian, with a new value every 100 ns (trrandom, repeatable
with the run's seed), which covers ff_cold. The row noise_covered holds innoise's figure under
25 nA at every corner, so a change that raises the noise shows up there first. Up to 1 MHz alone the
input current is only 1.7 to 2.5 nA rms.

The crossings are at codes 31 and 63, whose hysteresis of 1 and 2 uA is far above the noise, so an
ideal trigger gives exactly one edge a crossing and every further edge counts in noisy_extra_edges.
At code 0 the hysteresis is only 31 nA, and 25 nA rms would make even an ideal trigger chatter.

The table comes from the innoise bench at each corner (`signoff sim signoff/trip.toml innoise
--corner CORNER`), with the transimpedance read from the first point of the `.noise` sweep.
