# trip_ctrl through the OpenROAD flow

`flow/run.sh` takes `rtl/trip_ctrl.sv` through the stock OpenROAD flow of ihp-sg13g2 and builds
into build/flow. Synthesis reads the RTL with `read_slang` (SYNTH_HDL_FRONTEND = slang), because
the flow's default `read_verilog -sv` knows only part of SystemVerilog. The flow repairs timing at
the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners of the standard cells. After it, the
script times the routed block again in OpenROAD's OpenSTA, one corner at a time, on the final
database with the parasitics that the flow extracted from it and with our own SDC, and
`measure/flow.py` prints the figures. The signoff bench `flow` runs the same script.

## Constraints

The clock is 10 MHz with 0.2 ns of uncertainty. Host inputs and every output get 20 ns, a fifth
of the period, on each side of the block. `strobe`, `trip_out` and `rst_n` are false paths, because
each goes into a two-stage synchroniser inside the block. The codes and pd are timed like the host
outputs, although trip_top only reads them while powered down.

The specification's 5% derate is an on-chip variation derate in the SDC (`set_timing_derate`
early 0.95, late 1.05). With no `-cell_delay`, `-net_delay`, `-clock` or `-data` it applies to
cell and net delays on clock and data paths alike, so a setup check sees a slow launch and a fast
capture and a hold check the reverse. The flow reads the same SDC at every step, so its repair sees
the derate too. Taking the derate out moves the fast corner's hold slack from 0.109 to 0.124 ns,
which shows that it is in force.

## Settings from the kit's traps

| Setting | Value |
|---|---|
| CORNERS | slow fast, with the kit's 1.08 V 125 °C and 1.32 V −40 °C Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um (Liberty's fanout limit is 8) |
| Tracks, Metal1 to Metal5 | 0.48 um in x, 0.42 um in y (flow/make_tracks.tcl) |
| Global routing layer adjustment | 0.3 (flow/fastroute.tcl) |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, no decaps |
| CORE_UTILIZATION, PLACE_DENSITY | 50%, 0.7 |

The flow's own `make lvs` is not used.

## Results

Run `signoff sim signoff/trip.toml flow --corner tt --samples 0` on branch flow, with trip_ctrl.sv
of commit 54d1c6a of branch logic:

| Figure | Slow corner | Fast corner | Bench figure |
|---|---|---|---|
| Worst setup slack (ns) | 58.655 | 59.325 | setup_slack_ns = 58.655 |
| Worst hold slack (ns) | 0.537 | 0.109 | hold_slack_ns = 0.109 |
| Detailed routing violations | | | route_violations = 0 |
| Die area (um²) | | | area_um2 = 15765.3 (125.56 um square) |
| Standard-cell area (um²) | | | cell_area_um2 = 5432.3 (69% of the core) |

The setup slack is large because 10 MHz leaves 100 ns for paths of about 1 ns. Hold is the
tight side. After the clock tree the flow found 46 endpoints with hold misses at the fast corner
(with the uncertainty and the derate) and inserted 60 hold buffers. The die includes about
18.5 um on each side for the power ring (CORE_MARGIN), so the core is 88.6 um square.

The whole bench took 74 s wall and 106 s of CPU (user and system) on this machine, with the
flow on 4 threads (FLOW_CORES).

## Open

- The parasitics come from the kit's one set of RCX rules, so the slow corner is not timed with
  maximum RC nor the fast one with minimum RC.
- The host port's 20 ns budgets are ours. No document gives the host's timing.
- Slew, capacitance and fanout are reported in build/flow/sta_*.log (none was violated in the run
  above), but they are not figures of the bench.
