# Four channels on one bias generator

cells/array4.sp holds one bias_gen and four stimulator channels. The
stimulator (cells/stimulator.sp) is the channel without its bias: core,
out_driver, the eight level shifters and the bridge, with pb, pbc, nb and
nbc as ports. The one-channel top cells/channel.sp keeps its name and ports
for the specification's benches. It adds its own bias_gen and one
bias_load (cells/bias_load.sp) of three channels' gates, the gates that the
array's other three stimulators hang on the lines: each device as in the
core, three times as wide in three times the fingers, with its other
terminals at its rail. The corner rows on channel.sp therefore see the
array's gate load on the bias lines. One such instance gave channel_hi's
figures at tt to the fifth digit of three single ones (signoff sim, every
block extracted) and runs 8 % faster.

| port | count | function |
|---|---|---|
| vdd, vss, vddl, ibias | 1 | shared supplies and the one 10 uA bias input |
| iset0, e1_0, e2_0 to iset3, e1_3, e2_3 | 4 | each channel's set current and electrode |
| azs0, azi0, drv0, p1_0, p2_0, n1_0, n2_0, rng0 to the same with 3 | 4 | each channel's controls from its sequencer |

bias_gen feeds only gates, so the lines carry no DC current from the
channels. Its 10 kOhm filters on pb and nb keep the lines' coupling off the
diodes, but they raise the impedance that four channels share, so a kick on
a line is larger and slower. Three runs of array_crosstalk at tt (signoff
sim signoff/array.toml, in copies of the project) judge the choice:

| bias_gen | crosstalk_pct |
|---|---|
| drawn, filters without capacitors (extracted) | 0.0057 % |
| filters removed, drawn again (extracted, 2,293 um2, DRC and LVS clean) | 0.0060 % |
| filters without capacitors (schematic, the other blocks extracted) | 0.0059 % |
| filters with a 20 x 20 um cap_cmim on each line, pb and pbc to vdd, nb and nbc to vss (schematic, the other blocks extracted) | 0.0029 % |

Removing the filters changes nothing that this bench can resolve, and the
capacitors halve the figure, most of which is channel 0's own change from
its first pulse to its second. The capacitors are therefore the fix, but
they are not drawn yet: bias_gen stays as signed off, without them, and its
row and the array's rows stand on that drawing. The array's rows at the
three corners read 0.0042 % to 0.0043 % of crosstalk with the earlier
starts (doc/array_record.md, where the mismatch samples stand as well).

## Benches

Both benches feed VDD through 1 Ohm, load each channel with the bench
electrode (1 kOhm + 100 nF, shunted by 1 MOhm) and drive each channel from
its own jasmine_seq instance. The four instances run in one d_cosim model
(benches/array_seq.sv, built with the bench build's short of 20 cycles),
since Icarus's libvvp runs one simulation per ngspice process. Every analog
block is its extracted layout. tools/array_measure.py measures the
waveforms (tests in tests/test_array_measure.py).

| bench | what it drives | figures | rows |
|---|---|---|---|
| array_together | all four channels pulse together at 1 mA (ISET 10 uA, high range), one pulse | err_pct and imbalance_pct, the worst channel's (jasmine_measure's channel figures, each channel's as err_pct0 to imbalance_pct3); iq_ua, supply current less the four delivered currents, the larger of the idle current before the pulse and the current over the second half of the cathodic phase | array_error, array_imbalance, array_quiescent |
| array_crosstalk | channel 0 pulses twice; the others stay idle through its first pulse. In its second, channel 1 enters its pre-cathodic phase at channel 0's hold (the fall of azs), channel 2 at its hand-over, and channel 3 ends its cathodic phase and starts its pre-anodic phase 70 and 76 us into it | crosstalk_pct, the change of channel 0's cathodic charge (from its pre-phase's start to 1 us after its end) from the first pulse to the second | array_crosstalk |

An edge at the hold is sampled onto Gm2's reference and stays for the
whole phase, and one at the hand-over meets the loop as it takes over the
electrode, so those two instants carry aggressor edges as well as the
middle of the phase. The three aggressors' edges fall in the one disturbed
phase, and the figure holds their sum: a run for each case would add about
600 s of CPU a case to CI. tools/array_measure.py refuses a run that does
not make its case: a channel that switches during the reference, one that
stays idle through the disturbed phase, no pre-phase entry at the hold or
at the hand-over, no phase ended and started inside, and an aggressor whose
phases there do not carry their nominal current within 2 % (a dead channel
or an open electrode would disturb nothing).

A second transient in one deck cannot restart the sequencers, so the
reference case and the disturbed case share one run. The figure therefore
also holds channel 0's own change from its first pulse to its second: with
the other channels never started the same deck read 0.00435 % at tt
(ngspice on signoff's tt deck of array_crosstalk with their starts held
low, every block extracted), against 0.00433 % with them ending and starting
phases in the middle of channel 0's. With the entries at the hold and at the
hand-over added, the bench reads 0.0057 % at tt (signoff sim
signoff/array.toml array_crosstalk, every block extracted), so those two
instants move channel 0's charge by about 0.001 % of it, a hundredth of the
row's limit.

| row | limit | tt |
|---|---|---|
| array_error | <= 2 % | 0.0378 % |
| array_imbalance | <= 1 % | 0.0136 % |
| array_quiescent | <= 350 uA | 303.4 uA |
| array_crosstalk | <= 0.1 % | 0.0057 % |

The rows and the planted fault below sit in their own configuration,
signoff/array.toml, which includes the channel's blocks
(signoff/blocks/channel_cells.toml) and the three corners. Its two runs are
the longest of the sign-off, so `make test` starts it at once on 2 cores
beside the other configurations. The rows run at tt in CI. The figures come from signoff/array.toml in the
CI run of commit 80d8186 (every analog block extracted, the kit's logic
cells as schematics); the four channels read alike, as no mismatch was
drawn. doc/array_record.md, from `make array-record` at commit daca222,
has the earlier crosstalk starts.

## Run times

Wall time of one run at tt, two single-threaded runs side by side (`make array-record`, commit daca222, from each run's deck to its waveform file):

| bench | transient | s |
|---|---|---|
| array_together | 268 us | 299 |
| array_crosstalk | 420 us | 580 |

`make array-record` runs both benches at the three corners, then 10
fixed-seed mismatch samples at tt, and writes doc/array_record.md. Every
row holds at every corner and in every sample there; the worst channel's
error reads 0.51 % at most under mismatch.

## Planted fault

tests/faults/array_bias_tap_crossed.patch crosses channel 2's nb and nbc
taps in array4.sp, so its folding sinks sit on the cascodes' line and its
cascodes on the sinks'. Row array_error refuses it: channel 2's error read
13.5 % at tt (ngspice on signoff's tt deck of array_together with the patch
applied to its array4, every block extracted), the other three channels
0.038 %.
