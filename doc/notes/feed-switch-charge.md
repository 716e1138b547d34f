# Feed switch charge at the ladder swap

With the feed switches grown to the 5.76 um2 unit, the falling edge of en_a kicks ia below vss for a
few ns at every upper trip (to -123 mV at tt, -94 mV at ss_hot, -180 mV at ff_hot and -152 mV at
ff_cold). Mfa's channel charge goes into ia before Mia, on en_an, closes. en_a falls about 0.6 ns
before out rises, so the hyst bench's sink_vds_mv, the least ia from 5 us after the wake to the first
rising edge of out, reads the kick and not the headroom. Run: `signoff sim signoff/trip.toml hyst
--corner C` at tt, ss_hot, ff_hot and ff_cold, with feed_sink_headroom missed at each (-139 to
-186 mV).

Up to 50 ns before the edge ia holds 217 mV at tt, 163 mV at ss_hot, 273 mV at ff_hot and 275 mV at
ff_cold, well above the 100 mV that the sink needs. The kick only forward-biases the sink's drain
junction by a fraction of a diode drop, and its charge ends in vbuf once Mia conducts, so the trip is
not moved.

This is not mended here. The figure's window is measure/post.py's, and the edge order comes from the
enable gates in trip_steer. Ending the window a few ns before the swap, or closing Mia before Mfa
opens, would take the kick out of the figure. The unit itself is sized for matching and stays.
