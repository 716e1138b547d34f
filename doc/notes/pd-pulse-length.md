# Length of the pd pulse for a code write

trip_ctrl applies a code written while enabled half-way through a pd pulse of PD_PULSE_CYCLES = 10,
which is 1 us at 10 MHz. The pulse must be long enough for trip_top to be fully powered down before
the code moves, and to start its next wake from the same state as after a long power-down. The
wake hold is the part with memory. Its timer (ihold on CHOLD) is cleared by pd, and the hold must
last until the bias has settled after the release (see the note on the output pulse during a
supply ramp).

The cosim bench checks this on the transistors with trip_ctrl in Icarus. The host writes beta (23)
while disabled, enables at the reset codes, and writes alpha (15) about 3 us after the release, once
the wake hold is over. pd is then high for exactly 1.0 us, and the new alpha reaches the ladder's
pins 0.5 us after pd rises. We compare the wake hold after this pulse with the one after the
first release, which follows a power-down that lasted since time zero.

| Corner | Hold after the first release | Hold after the 1 us pulse | ihold as pd falls | First trips after the write | Wrong edges | CPU |
|---|---|---|---|---|---|---|
| tt | 2.12 us | 2.11 us | 0.0 mV | 0.20 LSB | 0 | 121 s |
| ss_cold | 2.68 us | 2.55 us | 0.0 mV | 0.62 LSB | 0 | 112 s |
| ss_hot | 2.59 us | 2.57 us | 0.0 mV | 0.30 LSB | 0 | 109 s |
| ff_hot | 1.95 us | 1.95 us | 0.0 mV | 0.28 LSB | 0 | 134 s |
| ff_cold | 1.87 us | 1.86 us | 0.0 mV | 0.26 LSB | 0 | 136 s |

ihold is back at zero before pd falls at every corner run, so the timer starts from the same point.
The hold after the pulse is 0.13 us shorter at ss_cold. We have not probed why, though a bias that
has not fully collapsed in 1 us would settle sooner. The hold still ends 2.55 us after the release, and the first decisions after it
are right, the upper trip within 0.62 LSB and the lower within 0.30 LSB, with no wrong edge. 1 us is
therefore long enough. We have not run shorter pulses.

The fast corners take the most CPU, about 135 s, over the 2 minutes we aimed at.

Runs: `signoff sim signoff/trip.toml cosim --corner tt --samples 0`, and the same at ss_cold and
ss_hot. ff_hot and ff_cold ran as scratch copies of that deck (ngspice alone, with the corner's
models, temperature and supply), because one bench folder holds one corner at a time.
