# DNL from operating points did not work

The first dnl bench found each trip from two operating points just inside it, with a .nodeset to pick
the state. Every op fell back to a transient op after source stepping failed, landed in the wrong
latch state (out high while ladder A was meant to be active), and took several seconds. The bench now
runs one transient. Each code is set while the input sits 0.6 uA beyond the other trip, so switch
charge cannot flip the state, and then the input ramps through the trip at 20 nA/us. The trip is the
input at the output edge. The delay of the edge adds a nearly constant offset, which cancels in the
steps.
