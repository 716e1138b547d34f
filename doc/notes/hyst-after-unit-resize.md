# hyst finds no trips after the unit resize

With the core unit at 1.2 um by 4.8 um and ladder gates on vgl (commit 5093915), the hyst bench at
tt reads a width error of -100% and a centre of 40.8% of I_REF. The output does switch, but the
post-processing finds no trip pair. Ladder A's feed sink node (xdut.xsplit.ia) swings from
-0.176 V to 0.606 V, and the bench's sink headroom figure comes out negative.

The same happens with the schematic core and with the extracted core, so the drawn layout is not
the cause:

| Run (`signoff sim ... hyst --corner tt --samples 0`) | width_err_pct | centre_pct | sink_vds_mv |
|---|---|---|---|
| schematic core (signoff/trip.toml of 5093915) | -100 | 40.772 | -175.5 |
| extracted core (signoff/trip.toml with the core's layout, commit 65345bc) | -100 | 40.774 | -10.5 |

The sink going below ground suggests that the ladder's input drop at the new unit size is larger
than the sink's headroom, but this was not investigated further here. The whole circuit is being
resized, and the fix belongs to that work.
