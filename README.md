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
electrode. A SystemVerilog sequencer runs each pulse: 20 us of auto-zero,
100 us cathodic, 10 us of interphase, 100 us anodic, then the electrode
shorted (doc/pulse.md).

## Block diagram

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

 channel (one-channel top) = bias_gen + stimulator + bias_load (three channels' gates)
 array4 = one bias_gen + four stimulators on one IBIAS, VDD shared
```

## Results

The main rows, worst at each corner over its temperatures and mismatch
samples. Every analog block runs as its **extracted layout** (the bridge
with its wire resistance, the others with their capacitance); the loop
benches place the core's children as schematics with the extracted core's
wire loads. The full table, with every row's source, the drawn blocks and
their pictures, is the datasheet ([doc/datasheet.md](doc/datasheet.md)).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| main: high-range error at 1 mA | <= 2 % | 0.0377 | 0.0344 | 0.0459 |
| hi_error: the same, worst of 10 mismatch samples | <= 2 % | 0.264 | 0.288 | 0.254 |
| offset_residual: residual offset, worst of 10 samples | <= 300 uV | 17.7 | 22.5 | 15.9 |
| lo_error: low-range error at 10 uA | <= 5 % | 0.432 | 0.334 | 0.730 |
| charge_imbalance | <= 1 % | 0.0136 | 0.0110 | 0.0218 |
| compliance: 2.2 V on the load at VDD 3.0 V | <= 1 % | 0.0363 | 0.0348 | 0.0379 |
| pm_hi, pm_lo: current loop's phase margin | >= 50 deg | 79.2, 76.7 | 80.9, 78.9 | 76.8, 74.0 |
| settle_hi, settle_lo: electrode current from the hand-over | <= 10 us | 0.017, 0.023 | 0.016, 0.023 | 0.019, 0.025 |
| quiescent | <= 200 uA | 98.4 | - | - |
| model_agreement: model against transistors | <= 0.5 % of FS | 0.004 | 0.003 | 0.010 |
| array_error, array_imbalance: four channels together at 1 mA | <= 2 %, <= 1 % | 0.0378, 0.0136 | - | - |
| array_quiescent, array_crosstalk | <= 350 uA, <= 0.1 % | 303.4, 0.0057 | - | - |

From the CI run of commit 80d8186 (`bash .ci/run` on a fresh clone under a
folder named Final-CI, with an empty HOME, 2026-12-25): SIGNOFF PASS on all
six configurations: signoff/jasmine.toml (47 rows at their corners and
mismatch samples, and four planted faults), signoff/array.toml (the array's
four rows at tt and its planted fault), and the drawn blocks' own
(bias_gen, core, hbridge, out_driver). The run took 1098 s of wall time and
6059 s of CPU time on this machine's 8 cores.

| drawn block | configuration | area (um2) | its own row |
|---|---|---|---|
| core (loop_amp, input_mirror, res_array) | signoff/core.toml | 29,757 | core_offset |
| bias_gen | signoff/bias_gen.toml | 3,145 | bias_branches |
| out_driver | signoff/out_driver.toml | 1,219 | driver_headroom |
| hbridge | signoff/hbridge.toml | 5,660 | bridge_drop |
| levelshift (eight in a channel) | signoff/hbridge.toml | 1,736 | |

The channel's blocks add up to 53,700 um2 before the wiring between them,
of which the eight level shifters take 13,900 um2.

## Set up a fresh machine and run

    bash .ci/run                               # installs what is missing, then `make test`
    make channel RANGE=hi ISET=10u CORNER=tt   # one pulse of the whole channel

`make test` is the test command (about 20 minutes and 100 minutes of CPU
time on 8 cores): the blocks' layouts and extraction, the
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

## Requirements

- `signoff`, the project's sign-off command (installed under /opt/signoff,
  `signoff help`). Only its last line **SIGNOFF PASS** is signed off; SIGNOFF
  OPEN means that everything failing is on the pending list.
- ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit 0.3.0 under
  `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD, Yosys and
  KLayout (the sequencer's flow), KLayout's Python module in `$PYTHON_EXE`
  (the layout) and in python3 with numpy (the measurements). pytest comes
  into build/venv from requirements.txt.

## Make targets

`make` alone lists the targets (`make help`), and `make clean` removes
build/. Every target that simulates first checks the tools and the kit
(tools/check_tools.sh) and names a missing or mismatched one once. `make
channel` and `make array` write their runs into build/runs/, where a failed
run leaves the last good one in place.

| target | what it does |
|---|---|
| `make channel RANGE=hi\|lo ISET=1u..10u CORNER=tt\|ss\|ff` | one pulse (`signoff sim`; ss and ff are ss_cold and ff_hot); prints the delivered current of each phase, error, settling, imbalance, interphase |
| `make mismatch RANGE=hi\|lo SAMPLES=N [CORNER=..] [ISET=..]` | the fixed-seed mismatch set, three corners unless CORNER is given |
| `make array CORNER=tt\|ss\|ff` | the four channels pulsing together (array_together) at one corner |
| `make block BLOCK=bias_gen\|core\|hbridge\|out_driver` | a drawn block's own configuration: DRC, LVS, extraction and its row |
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
| `make datasheet` | doc/datasheet.md and its plots, from the signoff runs that `make test` left in build/signoff (about 20 minutes on 8 cores) and the recorded tables in doc/; it checks both before it simulates and names the missing step |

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
and one bias_load of three channels' gates, the gates that three more
channels hang on those lines, so that every row of the channel sees the
array's bias loading.
cells/array4.sp places one bias_gen and four stimulators:

| port | count | function |
|---|---|---|
| vdd, vss, vddl, ibias | 1 | shared supplies and the one 10 uA bias input |
| iset0..3, e1_0..3, e2_0..3 | 4 | each channel's set current and electrode |
| azs0..3, azi0..3, drv0..3, p1_0..3, p2_0..3, n1_0..3, n2_0..3, rng0..3 | 4 | each channel's controls, from rtl/jasmine_seq4.sv |

At ISET = 4.7 uA on the high range we get vset = 94 mV across R1, and the loop
forces 94 mV across R2hi's 200 Ohm: 470 uA at the electrode. On the low range
the same ISET gives 47 uA, and `make channel RANGE=lo ISET=4.7u` shows it.

## Files

| path | contents | edit |
|---|---|---|
| cells/ | one block a file (bias_gen, input_mirror, res_array, loop_amp, out_driver, levelshift, hbridge), the parents core.sp, stimulator.sp, channel.sp and array4.sp, and bias_load.sp (n channels' gates on the bias lines) | yes |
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
| doc/ | design documents (the pulse's states in doc/pulse.md, the benches, planted faults and run times in doc/benches.md); *_table.md and mismatch.md are generated by make targets | generated parts by their target |
| build/ | everything generated: GDS, runs, venv | never committed |

## Design documents

The pulse's states (doc/pulse.md), the benches, the planted faults and the
run times (doc/benches.md), the budgets (doc/budgets.md), the crossings of
the corners (doc/crossings.md), the 100-sample mismatch runs
(doc/mismatch.md), the four-channel array (doc/array.md), the core's layout
(doc/core_layout.md), the sequencer's routed block (doc/flow.md), the
real-number model and its records (doc/model.md), the design failures and
their fixes (doc/failures.md) and the review table (doc/design_review.rst).
What is not met or not built stands in [signoff/pending](signoff/pending),
which CI prints.
