# The sequencer's routed block

The sequencer (rtl/jasmine_seq.sv) is synthesised by Yosys (read_slang) and
placed and routed by the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`,
platform ihp-sg13g2, sg13g2_stdcell at 1.2 V). `make flow` runs
flow/run.sh, which runs the flow in build/flow/run with flow/config.mk and
flow/jasmine_seq.sdc, then times the routed block with OpenSTA at the slow and
fast Liberty corners, one corner in each session (flow/sta.tcl), and prints
the figures through tools/flow_report.py. The bench flow in
signoff/jasmine.toml runs the same script for the rows flow_setup, flow_hold
and flow_violations.

![routed sequencer](flow.png)

The picture shows the whole die with its power ring and stripes, the metal
fill and the placed cells in the middle. It was made by
`bash flow/run.sh --png doc/flow.png` at commit 8814eaa.

## Results

All figures below come from `signoff sim signoff/jasmine.toml flow` at
commit 8814eaa on the 8-core machine. The run of `bash flow/run.sh --png`
that made the picture printed the same figures.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | row |
|---|---|---|---|
| worst setup slack | 9.070 ns | 9.607 ns | flow_setup: 9.070 ns, met |
| worst hold slack | 0.265 ns | 0.111 ns | flow_hold: 0.111 ns, met |

| count | value |
|---|---|
| routing DRC violations | 0 |
| antenna violations | 0 |
| KLayout DRC violations, density rules aside | 0 |
| violations (row flow_violations, met) | 0 |
| KLayout density violations, counted apart | 13 |

Every setup path has about 1000 ns to spare except those under a 10 ns
bound (see the constraints below), so the worst setup slack is the output
budget's 10 ns less the clock's latency and busy's delay to its port. The worst hold paths are
the synchronisers' stage-to-stage paths (range_sync, rst_sync, start_sync),
which the flow repaired to its hold margin of 0.1 ns at the fast corner.

The block holds 182 cells of 3072 um2 on a core of 9435 um2 (33%), in a die
of 140 x 140 um. The core is this large because the platform's power ring
needs about 100 um of core. The flow itself took 76 to 88 s on 8 cores in
three runs on the shared machine, and the whole bench about 90 s. Bound to 2
cores (`taskset -c 0,1 bash flow/run.sh`), the flow took 83 s and printed the
same figures.

| cells | count |
|---|---|
| flip-flops (sg13g2_dfrbpq_1) | 35 |
| logic gates | 100 |
| inverters | 13 |
| buffers from timing repair | 19 |
| clock buffers and inverters | 15 |

The 35 flip-flops are the state (8, because Yosys recodes the state machine
one-hot), the count (10), the registered outputs and busy (9), the
synchronisers (7) and start's edge flag (1).

## Constraints

| item | constraint |
|---|---|
| clk | 1000 ns (1 MHz) |
| start | its own clock of 1000 ns, asynchronous to clk |
| start_flag to start_sync[0] | at most 10 ns, clock latency ignored, no hold check |
| rst_sync[1] to start_flag's clear | at most 10 ns, clock latency ignored, no removal check |
| rst_n, range_in | input delay of 990 ns on clk (10 ns to the first stage), no hold or removal check |
| outputs | output delay of 990 ns on clk (valid within 10 ns of the edge), 0 ns for hold, 20 fF each |
| inputs | driven by sg13g2_buf_4 |
| derate | 0.95 early and 1.05 late, on cells and nets |

start is caught by its rising edge: start clocks start_flag, which toggles,
and the toggle is synchronised into clk's domain by start_sync (three stages,
the last for the change detector). We therefore give start a clock of its
own, asynchronous to clk, and bound both crossings instead of cutting them.
The flag reaches the synchroniser's first stage within 10 ns, and the
internal reset reaches the flag's clear within 10 ns. Neither crossing has a
hold or removal check, because the two clocks have no fixed phase. The flag's
clear is released during the short after reset, when every start is refused,
so a start edge that meets the release is harmlessly lost.

rst_n and range_in have no fixed phase to clk either and are synchronised
(rst_sync, range_sync). Their budgets only keep the wire to the first stage
short. The outputs drive the level shifters of the bridge and the amplifier,
whose switches hand over within a few tens of ns, so each output must follow
the clock edge within 10 ns.

range_in is sampled by range_sync on the same clock edge that first sees
start's flag, and the state machine takes it two edges later. range_in must
therefore settle before start rises. A change within the clock period before
the start edge may or may not be taken.

## Flow settings

| setting | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both Liberty corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | the kit's slow_1p08V_125C and fast_1p32V_m40C | |
| LIB_FILES (synthesis) | the kit's typ_1p20V_25C | |
| DIE_AREA, CORE_AREA | 0 0 140 140, 20 20 120 120 | room for the power ring |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree too |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break M1.b |
| USE_FILL | 1 | metal fill, as in the platform's example |
| OR_SEED | 7 | |
| NUM_CORES | from nproc | |

run.sh sets OMP_WAIT_POLICY=PASSIVE. With spinning OpenMP threads, global
placement of this block took 40 s on the busy machine instead of under one.

The timing reads the flow's final database (6_final.odb) and its SPEF
(6_final.spef), extracted by OpenRCX with the platform's rules. Those rules
hold one set of parasitics, so both corners are timed with the same SPEF.

## Violations

tools/flow_report.py reads three reports of the run:

- reports/.../5_route_drc.rpt, the detailed router's violations. Their count
  must agree with detailedroute__route__drc_errors in logs/.../5_2_route.json.
- detailedroute__antenna__violating__nets in logs/.../5_2_route.json, from the
  router's last check_antennas (the one that writes drt_antennas.log).
- reports/.../6_drc.lyrdb, KLayout's DRC of the final GDS with the platform's
  sg13g2_minimal deck (`make drc`).

A missing report, an unread line or a disagreement fails the run. The
minimal deck also holds the kit's rules on global density and fill coverage
(AFil, GFil, Mn.j/k, MnFil, TMn.c/d, LBE.i). They judge a chip after its
fill, and this block cannot meet them on its own, because the flow fills
metal only (no Activ or GatPoly). Their 13 items (every one a density rule)
are printed as drc_density_violations and not counted in violations. They
belong to the check of the whole chip after its fill.

## The four-channel sequencer

rtl/jasmine_seq4.sv (four jasmine_seq instances on one clock and one reset)
goes through the same flow with flow/seq4/config.mk, which includes
flow/config.mk and changes only the design, its sources, its SDC
(flow/seq4/jasmine_seq4.sdc) and the floorplan. `make flow4` runs
`bash flow/run.sh --config flow/seq4/config.mk --work build/flow/seq4`, and
the bench flow4 in signoff/jasmine.toml runs the same command for the rows
flow4_setup, flow4_hold and flow4_violations. run.sh reads the design's name
and SDC from the configuration it is given, and tools/flow_report.py reads
that design's reports (`--design`).

The SDC repeats jasmine_seq's constraints for every channel. Each start is a
clock of its own (start0 to start3), asynchronous to clk and to the others,
and both crossings of every channel keep their 10 ns bound: start_flag to
start_sync[0], and the internal reset to start_flag's clear.

All figures below come from `signoff sim signoff/jasmine.toml flow4` on the
flow's files of commit ec382a4, bound to two cores, which printed the same figures as a run
of `bash flow/run.sh --config flow/seq4/config.mk --work build/flow/seq4`
beside it.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | row |
|---|---|---|---|
| worst setup slack | 8.843 ns | 9.514 ns | flow4_setup: 8.843 ns, met |
| worst hold slack | 0.252 ns | 0.105 ns | flow4_hold: 0.105 ns, met |

| count | value |
|---|---|
| routing DRC violations | 0 |
| antenna violations | 0 |
| KLayout DRC violations, density rules aside | 0 |
| violations (row flow4_violations, met) | 0 |
| KLayout density violations, counted apart | 11 |

The worst setup path runs from the reset synchroniser to a channel's
start_flag clear, under its 10 ns bound. The block holds 726 cells of
12717 um2 on a core of 24772 um2 (51%), in a die of 200 x 200 um. Its 134
flip-flops are four channels' 35 less 6: the four channels' reset
synchronisers (rst_sync, two stages each) are equal, and Yosys merges them
into one. The flow took 130 s on two cores, and the bench
2 min 41 s under signoff, which ran the flow on one core (159 s).
