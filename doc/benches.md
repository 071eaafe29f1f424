# Benches

Each bench is a plain ngspice deck in benches/ (or a command, where a model
or a flow runs), named as in the configurations. signoff supplies the
models, corner, temperature, seed and the blocks' netlists.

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

## The drawn blocks' benches

The drawn blocks' own benches run in their configurations, each on the
block's extracted netlist alone:

| configuration | bench | what it drives | figure | row |
|---|---|---|---|---|
| core.toml | offset | the extracted core with the other blocks as schematics, one auto-zero then the pulse | vos_res_uv | core_offset |
| bias_gen.toml | bias_branches | IBIAS 10 uA, the core's devices and extracted wiring on the lines; each branch read from a replica of the diode that sets its line | branch_err_pct | bias_branches |
| out_driver.toml | driver_headroom | gate at VDD - 0.3 V through the series switch, high range into R2hi's rppd units, sink swept down | vsink_min | driver_headroom |
| hbridge.toml | bridge_drop | 1 mA through one top and one bottom switch, sink at 0.5 V, both polarities, resistance extracted | drop_v | bridge_drop |

## Planted faults

Each is a patch that signoff applies to a copy of the project:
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
layout_ring_open.patch opens the tops' inner guard rings,
layout_outer_ring_missing.patch leaves out the bottoms' outer rings, and
layout_bias_swap.patch and layout_bias_no_dummy.patch break bias_gen's
interleaving and its end dummies, and layout_core_no_dummy.patch drops the
core's mirror's end dummies.

## Run times

Wall time of `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1` for each
bench (one ngspice run at a time, four such commands side by side on this
machine's 8 cores), 2026-12-25, the channel benches and the model at commit
4fbb288 and the others at 2045cc9, whose decks they share. It includes
signoff's own set-up and the blocks' extraction. Every analog block runs as
its extracted layout.

| bench | runs | s |
|---|---|---|
| channel_hi | 1 | 70.8 |
| channel_lo | 1 | 68.6 |
| compliance | 2 (-40 C, 85 C) | 135.1 |
| offset | 1 | 16.6 |
| offset_comp | 2 (-40 C, 85 C) | 28.5 |
| loop_hi | 3 (27 C, -40 C, 85 C; four cases each) | 37.4 |
| loop_lo | 3 (27 C, -40 C, 85 C; four cases each) | 41.4 |
| loop_az | 2 (-40 C, 85 C) | 8.4 |
| az_noise | 1 | 8.6 |
| offset_raw | 1 | 8.1 |
| budget_hi | 1 | 7.4 |
| hbridge_order | 1 | 26.7 |
| powerup | 1 | 16.1 |
| seq_cosim | 1 | 7.9 |
| seq (Icarus, both builds) | 1 | 23.4 |
| seq4 (Icarus, both builds) | 1 | 160.8 |
| model (block runs, fit, model and channel on both ranges) | 1 | 170.1 |
| model_fit (block runs, fit, model on both ranges) | 1 | 42.8 |
| flow (ORFS, its own cores) | 1 | 77.6 |
| flow4 (ORFS, its own cores) | 1 | 143.3 |
| rules | 1 | 1.1 |
| array_together (signoff/array.toml) | 1 | 291.5 |
| array_crosstalk (signoff/array.toml) | 1 | 512.7 |

A whole-channel transient takes about 70 s, above the 60 s that the plan
budgeted before the blocks were drawn: the extracted blocks and the eight
level shifters carry most of its devices, and the 1 MHz clock's edges set
about two thirds of its time points. The offset and bridge-order decks take
a largest step of 200 ns, which gave the same figures as 50 ns in half to
three fifths of the time: the offsets within 0.02 uV at tt and in the first
mismatch sample of ss_cold and of ff_hot, and the bridge's order, overlaps
and drops within 0.01 ps and 0.1 uV at tt.

CI's time: `bash .ci/run` on a fresh clone of commit 80d8186 with an empty
HOME took 1098 s of wall time and 6059 s of CPU time (user plus system, as
.ci/run prints them) on 8 cores. The array's configuration ran on 2 cores
(its rows 545 s, its planted fault 300 s) beside the others on 6
(jasmine.toml's rows 866 s, its faults 106 s). Before the array had a
configuration of its own, the CI run of c7d4ba9 took 2470 s of wall time,
and a fresh clone measured here took 2381 s with 137.5 min of user time.
