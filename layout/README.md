# Drawn core

`trip_core.tcl` draws trip_core in Magic from a single unit transistor, the sg13_lv NMOS that the
kit's own generator draws at the unit size of `xschem/unit_cells.py` (UNIT_W by UNIT_L, one finger,
gate contact on top). M1 is one narrower device of the unit's length, drawn by the same generator in
a cell of its own. The script reads UNIT_W, UNIT_L, M1_W and M1_L from that file, so a resized unit
or M1 only needs `make layout` again. The GDS and the .mag files go to build/layout/
and are never committed.

    make layout        # build/layout/trip_core.gds, with a summary at the end of magic.log
    make rules         # our own LU.b and wide-metal spacing check (layout/rules.py)
    make layout-plot   # doc/plots/trip_core_layout.png
    signoff run signoff/trip_core.toml --only drc,lvs

## Floorplan

![trip_core](../doc/plots/trip_core_layout.png)

The live devices sit in an array of 6 rows by 14 columns (78 units, M1 and 5 spare cells at the
present sizes). A ring of dummy units surrounds the array, and a ring of substrate ties surrounds the
dummies. Below the ring is a bank of horizontal Metal2 tracks, one for each net. Every unit brings
its source, gate and drain to its own vertical Metal3 lane, and each lane drops to the track of its
net. A column holds 18 lanes, three for each row, so no two lanes ever share a place and no router
is needed. Every port is labelled on its track at the left edge of the bank, and vss on the ring.

The dummies have all terminals on vss. Ring dummies reach the tie ring on Metal1, and the spare
cells inside the array are wired like live units to a vss track that drops to the ring.

## Placement

The array is cut into quartets, each the four cells (u, v), (−u, −v), (−u, v) and (u, −v) about
the centre. Ladder A takes the first pair of a quartet and ladder B the second, so every element
of either ladder is built from point-symmetric pairs, and ladder B is ladder A mirrored left to
right. Quartets are handed out from the centre outwards in this order:

| Quartets | Contents |
|---|---|
| 1 | the always-on termination switches of A and B, level with each other, and the feed switches Mfa and Mfb, level with each other |
| 8 | the four MSB elements of each ladder (leg 5, its two switches, rung 5), two series branches each, so every element straddles the centre |
| 8 | bits 4 to 1 of each ladder: leg with sum switch, dump switch with rung |
| 2 | bit 0 of each ladder: leg with sum switch, dump switch with termination leg |
| rest | idle-feed switches Mia and Mib, M1 on the first spare cell off the top and bottom rows, then spare cells |

M1's contact column is too short for separate source and drain rows, so both its taps share one row
and its Metal2 bars run only from tap to lane. Off the edge rows those bars stay clear of the
neighbours' full-width bars.

The termination switch is the one unit of a ladder without a point-symmetric partner, so the
centroid of bit 0 with its termination sits a fifth of the switch's offset from the array centre.
The centre quartet keeps that offset to 0.76 um across and 0.22 um up.

Every unit has its own poly and its own gate lane, so the gates on vgl never share a line with the
gates on `on` or `en_*`.

## Matched lines

Each ladder net and its twin in the other ladder (ta and tb, fa and fb, the code lines, the inner
nodes) are padded to one total length of track and lanes, and the lanes that each ladder adds to
the shared sum, dump and vgl lines are equal, because the two ladders are mirror images row for
row. The build log lists every pair.

## Results

From `make layout` and `make rules` on the present sizes (W = 1.2 um, L = 4.8 um, M1 of 4 units),
and `signoff run signoff/trip_core.toml` on commit 65345bc (the core bench is not written yet, so
that run fails on spec only).

| Figure | Value |
|---|---|
| Area (trip_core.area_um2) | 6806 um² |
| Wiring capacitance (trip_core.wiring_fF) | 2648 fF over all nets |
| KLayout DRC, kit deck | clean |
| LVS, Magic and netgen | match |
| Farthest N+ from a substrate tie (LU.b, 20 um) | 9.4 um |
| Feed lines fa and fb | 185.44 um each |
| Ladder tops ta and tb | 253.87 um each |
| Lanes on the sum line (in), ladder A and B | 258.80 um each |
| Lanes on the dump line (vbuf), ladder A and B | 361.84 um each |

The nets with the most capacitance in the extracted netlist (`signoff extract`, coupling counted
on both nets) are vgl (593 fF), vss (313 fF), in (224 fF) and vbuf (207 fF).

The track bank is taller than the array and takes more than half of the area. Packing several
short tracks onto one row would shrink it, at the cost of the one-track-a-net rule that keeps the
script free of routing decisions.

## Limits of the script

The script stops with an error rather than draw a broken cell when the unit is too narrow for
separate source and drain taps (W under about 0.9 um) or too short for six gate lanes over its gate
contact (L under about 3.2 um). Sizes of W = 1.0 to 2.0 um, L = 4.0 to 8.0 um and M1 of 2 to 7 units
were built and passed DRC and LVS.
