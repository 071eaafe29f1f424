# jasmine-stim

A constant-current biphasic stimulator channel for a wearable
neurostimulator, on IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim; VDD 3.0-3.6 V,
logic VDDL 1.08-1.32 V, -40 to 85 C). It delivers 1 mA or 100 uA full scale,
set by a 1-10 uA input current, within 2 % untrimmed:

    I = ISET * R1/R2 + Vos/R2      R1 = 20 kOhm; R2 = 200 Ohm (hi) or 2 kOhm (lo)

No reference voltage enters. Accuracy rests on a 1:1 mirror, a ratio of 24
equal rppd units and the residual offset of an auto-zeroed loop amplifier:
a main pair Gm1, a folded-cascode nulling pair Gm2 that holds its correction
differentially on two cap_cmim (Ch), and a Miller second stage. The loop
forces R1's voltage across R2 through an hv NMOS driver and Kelvin-switched
sense taps, and an H-bridge of hv switches reverses the current through the
electrode.

## The pulse

A SystemVerilog sequencer (rtl/jasmine_seq.sv, 1 MHz clock, VDDL) runs one
pulse for each accepted start. p = 1 turns a top switch off and n = 1 turns a
bottom switch on, so all low is safe, and every level shifter's output is low
while VDDL is off.

| state | length | azi azs | drv | p1 p2 n1 n2 | electrode |
|---|---|---|---|---|---|
| short | 1 ms after reset and after every pulse; busy | 1 1 | 0 | 0 0 0 0 | shorted through both tops |
| idle | until start | 1 1 | 0 | 0 0 0 0 | shorted |
| auto-zero | 20 us, azs falls 1 us before azi | 1 1 | 0 | 0 0 0 0 | shorted |
| pre-cathodic | 4 us | 0 0 | 1 | 0 1 1 0 | the driver settles through SP1; E2 floats |
| cathodic | 100 us | 0 0 | 1 | 1 0 1 0 | VDD-SP2-E2-electrode-E1-SN1-driver |
| gap | 6 us | 1 0 | 0 | 1 0 0 0 | E2 held at VDD by SP2; gate parked; correction held |
| pre-anodic | 4 us | 0 0 | 1 | 1 0 0 1 | the driver settles through SP2; E1 floats |
| anodic | 100 us | 0 0 | 1 | 0 1 0 1 | VDD-SP1-E1-electrode-E2-SN2-driver |

The electrode sees 100 us cathodic, 10 us with no current (gap and
pre-anodic state) and 100 us anodic. The pre-phases start each phase with the
driver's current already flowing, so neither terminal is pushed past a rail
and both phases start alike. The bridge's drivers hand over between the tops
make-before-break within a few ns. The nulling loop runs whenever the
amplifier is free (short, idle and auto-zero), and range_in is taken at
start.

```
 IBIAS 10u --> bias_gen --(pb pbc nb nbc)--> core
 ISET 1-10u -> input_mirror --imir--> res_array R1 --vset (20-200 mV)--+
                                                                      | inp
 azs azi ----> levelshift --> loop_amp: Gm1 + Gm2 (held on Ch) + 2nd  |
                              stage <--inn-- sense (Kelvin tap of R2)  |
                                     |out                             |
 drv rng ----> levelshift --> out_driver: series switch -> gate, gate park,
                              hv NMOS driver, force/sense switches per range
                                     | sink          --> R2hi / R2lo (res_array)
 p1 p2 n1 n2 > levelshift --> hbridge: drivers, SP1 SP2 (PMOS tops), SN1 SN2 (NMOS bottoms)
                 E1 o---[ electrode: 1 kOhm + 100 nF, || 1 MOhm ]---o E2
 drawn, each its own layout and configuration: bias_gen, core (loop_amp +
 input_mirror + res_array), out_driver, levelshift, hbridge

 channel (one-channel top) = bias_gen + stimulator + three bias_load sets
 array4 = one bias_gen + four stimulators on one IBIAS, VDD shared
```

## Ports of the channel (cells/channel.sp)

| port | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 3.0-3.6 V | analog supply and ground |
| vddl | supply | 1.08-1.32 V | logic supply of the level shifters' inputs |
| ibias | input | VDD | 10 uA bias current pushed in (bias_gen); the pin sits at 1.73 V at tt and 1.91 V at ss_cold (bias_branches, schematic) |
| iset | input | VDD | set current, 1-10 uA sunk by the driving DAC, whose output impedance must be at least 1 GOhm |
| e1, e2 | output | VDD | electrode terminals |
| azs, azi | input | VDDL | hold and input-shorting switches of the auto-zero |
| drv | input | VDDL | 1: amplifier drives the driver's gate; 0: gate parked |
| p1, p2 | input | VDDL | 1: top switch SP1 or SP2 off |
| n1, n2 | input | VDDL | 1: bottom switch SN1 or SN2 on |
| rng | input | VDDL | 1: 1 mA range (R2hi), 0: 100 uA range (R2lo) |

The sequencer's ports (clk, rst_n, start, range_in and the outputs above plus
busy) are described at the top of rtl/jasmine_seq.sv.

cells/channel.sp is the one-channel top: a bias_gen, the channel proper
(cells/stimulator.sp, whose ports add the bias lines pb, pbc, nb and nbc)
and three bias_load sets, the gates that three more channels hang on those
lines, so that every row of the channel sees the array's bias loading.
cells/array4.sp places one bias_gen and four stimulators:

| port | count | function |
|---|---|---|
| vdd, vss, vddl, ibias | 1 | shared supplies and the one 10 uA bias input |
| iset0..3, e1_0..3, e2_0..3 | 4 | each channel's set current and electrode |
| azs0..3, azi0..3, drv0..3, p1_0..3, p2_0..3, n1_0..3, n2_0..3, rng0..3 | 4 | each channel's controls, from rtl/jasmine_seq4.sv |

At ISET = 4.7 uA on the high range we get vset = 94 mV across R1, and the loop
forces 94 mV across R2hi's 200 Ohm: 470 uA at the electrode. On the low range
the same ISET gives 47 uA, and `make channel RANGE=lo ISET=4.7u` shows it.

## Results

The full table, with every figure's source, is the datasheet
([doc/datasheet.md](doc/datasheet.md)); the main figures are repeated here.
They come from `signoff run` on signoff/jasmine.toml and on the drawn
blocks' configurations; the run and commit are named under the table. Every
analog block (bias_gen, the core, out_driver, the level shifters and the
bridge) is drawn and simulated as its **extracted layout** in every channel
bench, the bridge with its wire resistance and the others with their
capacitance. Only the kit's logic cells (the sequencer's buffers) stay
schematics, which is why signoff's notes still say "on the schematic". The
loop benches (loop_hi, loop_lo, loop_az, az_noise, offset_raw, budget_hi)
place the core's children one by one to reach Ch's nodes and therefore run
on the core's schematic, with the extracted core's capacitances on its
internal nodes (benches/loop_loads.inc, written from the extraction by
tools/core_loads.py), and the other blocks extracted.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| main: high-range error at 1 mA | <= 2 % | 0.0377 | 0.0344 | 0.0460 |
| hi_error: the same, worst of 10 mismatch samples | <= 2 % | 0.264 | 0.288 | 0.254 |
| offset_residual: residual offset, worst of 10 samples | <= 300 uV | 17.7 | 22.4 | 15.9 |
| core_offset: residual offset, signoff/core.toml | <= 300 uV | 9.5 | 15.7 | 14.3 |
| lo_error: low-range error at 10 uA | <= 5 % | 0.432 | 0.334 | 0.730 |
| charge_imbalance | <= 1 % | 0.0135 | 0.0109 | 0.0217 |
| compliance: 2.2 V on the load at VDD 3.0 V | <= 1 % | 0.0363 | 0.0348 | 0.0379 |
| pm_hi, pm_lo: current loop's phase margin | >= 50 deg | 79.2, 76.7 | 80.9, 78.9 | 76.8, 74.0 |
| pm_autozero: nulling loop's phase margin | >= 50 deg | 88.9 | 89.0 | 88.7 |
| settle_hi, settle_lo: electrode current from the hand-over | <= 10 us | 0.017, 0.023 | 0.016, 0.022 | 0.019, 0.025 |
| settle_loop_hi, settle_loop_lo: driver current from the pre-phase's start | <= 3 us | 0.50, 1.34 | 0.49, 1.11 | 0.49, 1.57 |
| quiescent | <= 200 uA | 98.4 | - | - |
| model_agreement, model_agreement_lo: model against transistors, worse phase | <= 0.5 % of FS | 0.004, 0.021 | 0.003, 0.013 | 0.010, 0.049 |
| seq_bench, seq_reset | 0 | 0, 0 | - | - |
| flow_setup, flow_hold (slow and fast Liberty corners, 5 % derate) | >= 0 ns | 9.07, 0.111 | - | - |
| flow_violations | 0 | 0 | - | - |
| seq4_bench, seq4_reset: four-channel sequencer around four models | 0 | 0, 0 | - | - |
| flow4_setup, flow4_hold, flow4_violations: routed four-channel sequencer | >= 0 ns, 0 | 8.84, 0.105, 0 | - | - |
| array_error, array_imbalance: four channels together at 1 mA, worst channel | <= 2 %, <= 1 % | 0.0378, 0.0135 | - | - |
| array_quiescent: four channels and their bias_gen | <= 350 uA | 303.4 | - | - |
| array_crosstalk: channel 0's phase charge while the others switch | <= 0.1 % | 0.0043 | - | - |
| latchup_tie_distance, wide_metal_spacing: every drawn block | 0 | 0, 0 | - | - |
| bias_branches: bias line's branch current, signoff/bias_gen.toml | <= 2 % | 0.030 | 0.012 | 0.060 |
| driver_headroom: lowest sink voltage at 1 mA, signoff/out_driver.toml | <= 0.50 V | 0.228 | 0.242 | 0.211 |
| bridge_drop: top and bottom switch with wiring at 1 mA, signoff/hbridge.toml | <= 0.25 V | 0.128 | 0.142 | 0.118 |
| lo_error_stretch (stretch) | <= 2 % | 0.432 | 0.334 | 0.730 |
| offset_stretch (stretch) | <= 100 uV | 17.7 | 22.4 | 15.9 |

From the CI run of commit c7d4ba9 (`bash .ci/run` on a fresh clone under a
folder named Array-CI, with an empty HOME, 2026-12-25): SIGNOFF PASS on
signoff/jasmine.toml (51 rows at their corners and mismatch samples, and the
five planted faults), on signoff/core.toml (DRC, LVS, extraction,
core_offset and the planted layout fault), on signoff/out_driver.toml (with
its planted layout fault), on signoff/hbridge.toml and on
signoff/bias_gen.toml. The array's rows run at tt alone. `make
array-record` runs them at the three corners and under 10 fixed-seed
mismatch samples at tt, and doc/array_record.md holds its table (worst
sample: array_error 0.511 %, array_quiescent 308 uA). Rows with `at` run at -40 C and 85 C within each
corner. The loop benches' figures (pm_hi, pm_lo, pm_autozero) come from the
core's children as schematics with the extracted core's wire loads and the
other blocks extracted; the other channel figures from every block
extracted; the three block rows from each block's extracted netlist alone.

| drawn block | configuration | area (um2) | its own row |
|---|---|---|---|
| core (loop_amp, input_mirror, res_array) | signoff/core.toml | 29,757 | core_offset |
| bias_gen | signoff/bias_gen.toml | 3,145 | bias_branches |
| out_driver | signoff/out_driver.toml | 1,219 | driver_headroom |
| hbridge | signoff/hbridge.toml | 3,686 | bridge_drop |
| levelshift (eight in a channel) | signoff/hbridge.toml | 1,736 | |

The areas are signoff's figures from the same CI run. The channel's blocks
add up to 51,700 um2 before the wiring between them, of which the eight
level shifters take 13,900 um2. Pictures of each layout are in the datasheet.

Design notes and the rest of the figures are in doc/: the budgets
(doc/budgets.md), the crossings of the corners (doc/crossings.md), the
100-sample mismatch runs (doc/mismatch.md), the core's layout
(doc/core_layout.md), the sequencer's routed block (doc/flow.md), the
real-number model and its records (doc/model.md), the design failures and
their fixes (doc/failures.md) and the review table (doc/design_review.rst).
What is not met or not built stands in [signoff/pending](signoff/pending),
which CI prints.

## Requirements

- `signoff`, the project's sign-off command (installed under /opt/signoff,
  `signoff help`). Only its last line **SIGNOFF PASS** is signed off; SIGNOFF
  OPEN means that everything failing is on the pending list.
- ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit 0.3.0 under
  `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD, Yosys and
  KLayout (the sequencer's flow), KLayout's Python module in `$PYTHON_EXE`
  (the layout) and in python3 with numpy (the measurements). pytest comes
  into build/venv from requirements.txt.

## Set up a fresh machine and run

    bash .ci/run                               # installs what is missing, then `make test`
    make channel RANGE=hi ISET=10u CORNER=tt   # one pulse of the whole channel

`make test` is the test command: the blocks' layouts and extraction, the
project's pytest tests, then `signoff run` on every configuration in
signoff/ (array, jasmine, bias_gen, core, hbridge, out_driver), each ending
with signoff's verdict. On a machine of 6 cores or more the array's
configuration, whose two runs are the longest, takes 2 cores beside the
others, which run one after another on the rest; each lane prints its
reports when it ends. On fewer cores every configuration runs in turn on
all of them. `bash .ci/run` prints its wall time and its CPU time (user plus
system) at the end. The commit behind the runs is written quietly beside them
(build/signoff/record.json), and `make datasheet` refuses runs of another
commit or of a tree with changes.

| target | what it does |
|---|---|
| `make channel RANGE=hi\|lo ISET=1u..10u CORNER=tt\|ss\|ff` | one pulse (`signoff sim`; ss and ff are ss_cold and ff_hot); prints the delivered current of each phase, error, settling, imbalance, interphase |
| `make mismatch RANGE=hi\|lo SAMPLES=N [CORNER=..] [ISET=..]` | the fixed-seed mismatch set, three corners unless CORNER is given |
| `make array-record` | the array benches at the three corners and under 10 fixed-seed mismatch samples at tt, written to doc/array_record.md (outside CI) |
| `make mismatch-record` | 100 samples of the high-range error and the residual offset, written to doc/mismatch.md (outside CI) |
| `make crossings` | the shortest benches at the crossings of the corners, written to doc/crossings_table.md (outside CI) |
| `make layout`, `make layout-png` | draw every block that has a script in layout/ (build/gds/BLOCK.gds) and its picture (doc/BLOCK_layout.png) |
| `make rules` | LU.b and wide-metal spacing on each block's GDS (tools/layout_rules.py) |
| `make extract` | the extracted netlist of every cell of every block configuration (`signoff extract`, build/extracted/) |
| `make loads` | benches/loop_loads.inc, the extracted core's capacitances on the nodes that the loop benches place as schematics (tools/core_loads.py); a test fails when the committed file differs from the extraction |
| `make post` | the core's offset row on the extracted core, and channel_hi and channel_lo with every block extracted, at the three corners, written to doc/post_layout_table.md |
| `make flow` | the sequencer through the kit's stock OpenROAD flow (flow/run.sh, in build/flow/run); prints the routed block's slacks at the slow and fast corners and its violations |
| `make model` | the model bench at tt (`signoff sim`): block runs, fit, one pulse of the real-number model and channel_hi beside it; prints the model's figures and agree_pct |
| `make model-records` | the model bench at the three corners, then linearity, the offset with the auto-zero run once and the hold droop from the model, written to doc/model.md (outside CI) |
| `make seq` | the sequencer's self-checking bench around the channel model, with its reset test (`signoff sim`) |
| `make seq4`, `make flow4` | the four-channel sequencer's self-checking bench around four channel models (`signoff sim`), and its flow run (build/flow/seq4) |
| `make datasheet` | doc/datasheet.md and its plots, from the signoff runs that `make test` left in build/signoff and the recorded tables in doc/; it checks both before it simulates and names the missing step |

## Files

| path | contents | edit |
|---|---|---|
| cells/ | one block a file (bias_gen, input_mirror, res_array, loop_amp, out_driver, levelshift, hbridge), the parents core.sp, stimulator.sp, channel.sp and array4.sp, and bias_load.sp (one channel's gates on the bias lines) | yes |
| layout/ | one script a drawn block (core.py, bias_gen.py, out_driver.py, levelshift.py, hbridge.py), drawn with the kit's PCells; layout/README.md has the hand figures of the metal in each block's 1 mA path | yes |
| rtl/jasmine_seq.sv, jasmine_seq4.sv | the sequencer and the four-channel sequencer (four instances on one clock); tests/seq and tests/seq4 hold their self-checking benches | yes |
| flow/ | the sequencer's ORFS configuration, SDC, run script and timing script, and flow/seq4 for the four-channel sequencer; doc/flow.md describes the routed blocks | yes |
| model/ | the real-number channel (jasmine_channel.sv), its pulse and record testbenches, and params_tt.txt, written by the fit (tools/model_fit.py) | params_tt.txt by the model bench |
| benches/ | ngspice decks named as the benches below; *.inc hold what several share | yes |
| tools/ | the waveform measurement, the layout rules, the table scripts | yes |
| tests/ | pytest tests; their inputs in tests/cases/, planted faults in tests/faults/ | yes |
| signoff/jasmine.toml | the channel's sign-off configuration: benches, own rows, faults | yes |
| signoff/array.toml | the four-channel array's configuration: its two benches, rows at tt and planted fault | yes |
| signoff/blocks/channel_cells.toml | the channel's drawn blocks and their layouts, included by jasmine.toml and array.toml | yes |
| signoff/core.toml, bias_gen.toml, out_driver.toml, hbridge.toml | each drawn block's configuration: DRC, LVS, extraction and its own row; signoff/blocks/corners.toml holds the corners that the last three and array.toml share | yes |
| signoff/*.limits.toml | copies of the locked limits | never by hand |
| signoff/pending | what is not met or not built, a row each | yes |
| runs/crossings.toml | the extra corners of `make crossings` | yes |
| doc/ | design documents; *_table.md and mismatch.md are generated by make targets | generated parts by their target |
| build/ | everything generated: GDS, runs, venv | never committed |

## Benches

| bench | what it drives | figures | rows | blocks exercised |
|---|---|---|---|---|
| channel_hi | whole channel, range hi, ISET 10 uA, electrode model, sequencer through d_cosim | err_pct, i_cath_ua, i_anod_ua, settle_us, settle_loop_us, imbalance_pct, iq_ua, interphase_us, gap_i_max_ua, e margins, qstart | main_tt, main, hi_error, charge_imbalance, settle_hi, settle_loop_hi, quiescent, interphase, gap_current, electrode_high, electrode_low | all |
| channel_lo | the same, range lo, ISET 1 uA | err_pct, settle_us, settle_loop_us | lo_error, settle_lo, settle_loop_lo, lo_error_stretch | all |
| compliance | the same into 2.2 kOhm at VDD 3.0 V | err_pct | compliance | all |
| offset | core, driver and bridge into the electrode, controls through kit buffers and level shifters, one auto-zero then the pulse | vos_cath_uv, vos_anod_uv, vos_res_uv | offset_residual, offset_stretch, core_offset | core, out_driver, hbridge |
| offset_comp | the same with 2.2 V across a 1.2 kOhm + 100 nF electrode at 3.0 V | vos_res_uv | offset_compliance_stretch | core, out_driver, hbridge |
| loop_hi, loop_lo | current loop's gain at the driver gate, held state, loaded through the bridge with its shifted controls at their cathodic levels | pm_deg, ugf_hz, held_shift_mv | pm_hi, pm_lo, held_hi, held_lo | loop_amp, bias_gen, out_driver, hbridge |
| loop_az | nulling loop's gain in auto-zero | pm_deg | pm_autozero | loop_amp |
| az_noise | noise sampled onto Ch (estimate from .noise) | vn_in_uv, k_g2, held_shift_mv | sampled_noise, held_noise | loop_amp |
| offset_raw | input offset with auto-zero never run (no row) | vos_raw_uv | | loop_amp |
| budget_hi | the high range's error split into its budget terms (no row) | mirror, ratio, offset and gain terms | | input_mirror, res_array, loop_amp |
| hbridge_order | the bridge through one pulse, driven by the core and out_driver with its controls through kit buffers and level shifters; a switch conducts above 1 % of the phase current | overlaps, order, drops, leakage | bridge_* | hbridge, levelshift, out_driver, core |
| powerup | the channel with VDDL off and VDDL late | gate levels, driver current | powerup_* | levelshift, hbridge, out_driver |
| seq_cosim | the sequencer in d_cosim at its buffered outputs (no row) | state lengths, range, start handling | | sequencer |
| flow | the sequencer through ORFS on sg13g2_stdcell, then OpenSTA at the slow and fast Liberty corners | setup_slack_ns, hold_slack_ns, violations, per-corner slacks, cell count and area | flow_setup, flow_hold, flow_violations | sequencer |
| model | command (tools/model_bench.py): block runs model_blocks, model_offset and loop_hi at the corner, the fit, then on each range one pulse of the real-number model with the sequencer in Icarus beside channel_hi (ISET 10 uA) or channel_lo (1 uA) on the extracted core, one ngspice at a time | agree_pct, agree_lo_pct, err_pct, i_cath_ua, i_anod_ua, imbalance_pct, droop_uv_1ms (model), the transistors' currents | model_agreement, model_agreement_lo | core, bias_gen, out_driver, levelshift, hbridge |
| model_fit | command (tools/model_bench.py --model-only): the model bench's block runs, fit and model pulses, without the transistor channels | err_pct, imbalance_pct, droop_uv_1ms and the low range's (model) | model_error | core, bias_gen, out_driver, levelshift, hbridge |
| rules | tools/layout_rules.py on every drawn block's GDS | lu_b_violations, wide_space_violations | latchup_tie_distance, wide_metal_spacing | every block's layout |
| seq | the sequencer driving the real-number model in Icarus, typical corner's parameters, both builds of the short | checks, failures, unknown_outputs | seq_bench, seq_reset | sequencer, model |
| array_together | array4, four channels pulsing together at 1 mA (ISET 10 uA), VDD through 1 Ohm, each electrode the bench model, four sequencers in one d_cosim (benches/array_seq.sv) | err_pct, imbalance_pct, iq_ua (worst channel) | array_error, array_imbalance, array_quiescent | array4 |
| array_crosstalk | the same, channel 0 pulsing twice at 1 mA, first with the others idle, then while each other channel ends and starts a phase | crosstalk_pct | array_crosstalk | array4 |
| seq4 | the four-channel sequencer driving four models at their own ISET in Icarus: all four together, staggered into each other's states, at random, and reset in every state, both builds of the short | checks, failures, unknown_outputs | seq4_bench, seq4_reset | four-channel sequencer, model |
| flow4 | the four-channel sequencer through the same flow (flow/run.sh --config flow/seq4/config.mk) | setup_slack_ns, hold_slack_ns, violations | flow4_setup, flow4_hold, flow4_violations | four-channel sequencer |

The drawn blocks' own benches run in their configurations, each on the
block's extracted netlist alone:

| configuration | bench | what it drives | figure | row |
|---|---|---|---|---|
| core.toml | offset | the extracted core with the other blocks as schematics, one auto-zero then the pulse | vos_res_uv | core_offset |
| bias_gen.toml | bias_branches | IBIAS 10 uA, the core's devices and extracted wiring on the lines; each branch read from a replica of the diode that sets its line | branch_err_pct | bias_branches |
| out_driver.toml | driver_headroom | gate at VDD - 0.3 V through the series switch, high range into R2hi's rppd units, sink swept down | vsink_min | driver_headroom |
| hbridge.toml | bridge_drop | 1 mA through one top and one bottom switch, sink at 0.5 V, both polarities, resistance extracted | drop_v | bridge_drop |

Planted faults, each a patch applied to a copy by signoff:
tests/faults/miller_cap_decimal.patch (row pm_hi must fail),
tests/faults/r2hi_unit_dropped.patch (row model_error, on the short
model_fit bench, must fail),
tests/faults/seq_gap_length.patch (row seq_bench must fail),
tests/faults/seq4_start_crossed.patch (row seq4_bench must fail: two
channels take each other's start),
tests/faults/array_bias_tap_crossed.patch (in signoff/array.toml, row
array_error must fail: one
channel's sinks and cascodes on each other's bias lines),
tests/faults/layout_gm1_row.patch (LVS of the core must fail) and
tests/faults/layout_driver_sense_gate.patch (LVS of out_driver must fail:
the high range's sense switch on the other range's control). The drawing's
tests apply the others to copies of the scripts, and each must fail its
check: layout_centroid_swap.patch swaps two units of the resistor array,
layout_driver_kelvin_join.patch joins a force and a sense piece of r2hi,
layout_ring_open.patch opens the tops' guard rings, and
layout_bias_swap.patch and layout_bias_no_dummy.patch break bias_gen's
interleaving and its end dummies.

## Bench run times

Wall time of `signoff sim signoff/jasmine.toml BENCH --corner tt --samples 0
-j 1` for each bench (one ngspice run at a time, four such commands side by
side on this machine's 8 cores), 2026-12-25 at commit eb02462. It includes
signoff's own set-up and the core's extraction. The budgets are a
whole-channel transient of at most 60 s on one core, offset at most 15 s and
loop runs at most 5 s.

| bench | runs | s |
|---|---|---|
| channel_hi | 1 | 50.8 |
| channel_lo | 1 | 50.0 |
| compliance | 2 (-40 C, 85 C) | 96.3 |
| offset | 1 | 18.8 |
| offset_comp | 2 (-40 C, 85 C) | 38.8 |
| loop_hi | 2 (four cases each) | 7.7 |
| loop_lo | 2 (four cases each) | 7.8 |
| loop_az | 2 | 1.7 |
| az_noise | 1 | 1.6 |
| offset_raw | 1 | 1.3 |
| budget_hi | 1 | 1.6 |
| hbridge_order | 1 | 27.4 |
| powerup | 1 | 10.2 |
| seq_cosim | 1 | 8.4 |
| seq (Icarus, both builds) | 1 | 17.8 |
| model (block runs, fit, model and channel on both ranges) | 1 | 101.6 |
| flow (ORFS, its own cores) | 1 | 64.8 |
| rules | 1 | 1.0 |

The offset bench drives the electrode through the bridge and its controls
through the level shifters, and takes about 19 s, above its 15 s budget.
hbridge_order now runs the core and out_driver as well and takes 27 s, and
the model bench runs its two channel transients one after the other.

These times were taken before the other blocks were drawn. With every block
extracted a whole-channel transient takes about 70 s at tt (channel_hi in
the CI run of 8bd1d35, beside the other benches).

CI wall time: 2470 s for `bash .ci/run` on a fresh clone of commit c7d4ba9
with an empty HOME (five signoff runs, the pytest tests and the installs),
while another worker's simulations took two of the machine's 8 cores. Of
that, jasmine.toml's rows took 1727 s and its faults 625 s: array_crosstalk
(one run of about 580 s) started late in the rows and array_together runs
again under its planted fault. The CI run of 8bd1d35, before the array,
took 1367 s, and that of d24f7b5, with only the core drawn, 676 s.
