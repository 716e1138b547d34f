# Code steps while running disturb the rail

The dnl bench steps each ladder through its codes while the circuit runs, 2 us a code. With the switch
gates driven from vgl, the first step of ladder A at tt (code 0 to 1, 54 us into the run) selected
ladder B although the input sat 100 nA inside ladder A's state, and the post then stopped with "code
1: N2 - N1 of 25.37 mV is outside the calibration". Run: `signoff sim signoff/trip.toml dnl --corner
tt`, with in, n2, vgl, vbuf, sa0, da0 and k0 saved around the step in a copy of the deck.

At the step da0 falls in about 2 ns and sa0 rises over about 10 ns. The charge of sa0's gate (one
unit, about 65 fC) comes from the rail, so vgl drops 16 mV, and every conducting ladder unit gives up
channel charge to its dump and sum lines. vbuf dropped 10 mV, A1 pulled N1 after it through M1, and
N2 - N1 went from +7 mV to -22 mV within 20 ns. That is more than the 7 mV that held the decision. A
step of bit 5 moves four units and would disturb the rail about four times as much.

In the product codes change only in power-down, as the architecture requires, so this cannot happen
there. The dnl bench now changes only the idle ladder's code, which carries no current, with the input
parked 2 uA beyond the active trip. An idle code change still kicks vgl, vbuf and N1, and at tt it
still turned the decision at some changes with the input up to 1.65 uA beyond the active trip (see
the note on the dnl bench), but at no change with 2 uA at any corner.
