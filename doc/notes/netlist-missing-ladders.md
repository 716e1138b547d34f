# Ladders missing from the core netlist

The first whole-circuit run showed the active feed node at a rail and the trigger toggling with no
input. xschem had written trip_core with the line "xla - trip_mocd IS MISSING" in place of each
ladder and still exited 0, because trip_mocd.sym is a project symbol and xschem only searched the
kit's library path and the folder it was started from.

The Makefile now appends the project's xschem folder to XSCHEM_LIBRARY_PATH, and a netlist that
contains "IS MISSING" fails the build.
