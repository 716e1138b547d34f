# DNL bench: two approaches that did not work

The first dnl bench found each trip from two operating points just inside it, with a .nodeset to pick
the state. Every op fell back to a transient op after source stepping failed, landed in the wrong
latch state (out high while ladder A was meant to be active), and took seconds each.

The second one ramped the input through the trip for each code at 20 nA/us and took the input at the
output edge. It needed 128 decision flips in one transient of about 0.8 ms, took 5 to 9 minutes a
corner, and some of the flips ran into the step collapse described in the note on ngspice's steps.

The bench now reads the steps of each ladder's sum current, which the specification allows. The input
sits 100 nA inside the active ladder's state, so nothing flips while the codes step, and A1 holds N1
as in the real circuit. N2 - N1 is read at the end of each 2 us code step and turned into the current
in M1 through M1's own curve, which a slow ramp of the input at code 0 measures first in the same run.
The unknown current of code 0 is a common offset that cancels in the steps. Ladder B is selected by
the first decision after a short power-down pulse, under which code a changes.
