# The channel model

model/jasmine_channel.sv is the channel in real numbers, for the
sequencer's bench and for records too long for the transistors. Its ports are
the sequencer's outputs in (azs, azi, drv, p1, p2, n1, n2, rng), the set
current and the supply in as reals (iset, vdd), and the electrode out (ie, e1,
e2). It steps in time with a fixed step and prints the
pulse's figures when the short after an anodic phase begins.

## Equations

The loop forces the voltage that the mirror's copy of ISET makes across R1,
plus the amplifier's offset, across R2. With the loop's DC gain T0 the
driver's current settles to

    I = (ISET * M(ISET) * R1 + Vos(t)) / R2 * T0 / (1 + T0)

where R2 is R2hi while rng = 1 and R2lo otherwise. The mirror's ratio M
carries a constant current at its input (mostly the 1 GOhm shunt of the ISET
pin), so we write M(ISET) = ratio + Ioff / ISET, with ratio and Ioff solved
from the two measured points M(1 uA) and M(10 uA). The driver's current i
reaches I first order at the loop's crossover fc (time constant
1/(2 pi fc)) while drv = 1, and is zero while the gate is parked (drv = 0).

The offset is Vos while the nulling loop runs (azs = 1). It takes one value
in the cathodic route and another in the anodic one (Vos_c, Vos_a), since the
electrode's voltage differs between the phases, and their difference is the
model's charge imbalance. When azs falls from 1 to 0 the correction is held,
and its leakage over Ch moves the offset at a constant rate:

    Vos(t) = Vos_c or Vos_a + droop * (t - t_hold)

Before the first auto-zero the offset is the raw one (Vos_raw). An azs that
leaves an unknown state at reset holds nothing.

The bridge's switches give each state a route. A top that is on (p = 0) holds
its terminal at VDD.

| p1 p2 n1 n2 | route | electrode current |
|---|---|---|
| 0 0 0 0 | short | Cdl discharges through Rs |
| 0 1 1 0, 1 0 0 1 | pre-phase | none: the driver's current runs through one half-bridge |
| 1 0 1 0 | cathodic | -i (E2 to E1) |
| 0 1 0 1 | anodic | +i (E1 to E2) |
| any other | open | none |

In a phase the path of top switch, bottom switch, driver and R2 needs its
headroom Vh at full scale, and we take it as a resistance Rlim = Vh / IFS
below that, so the current is limited to

    i <= (VDD - s * vc) / (Rs + Rlim)

with s = -1 in the cathodic phase and +1 in the anodic one, and vc the
voltage on Cdl. The electrode (Rs in series with Cdl, shunted by Rshunt) is
integrated with the fixed step:

    ie = is + (is * Rs + vc) / Rshunt        dvc/dt = is / Cdl

## Figures

| figure | meaning |
|---|---|
| i_cath_ua, i_anod_ua | mean \|ie\| from phase start + 10 us to phase end (uA) |
| err_pct | those against ISET * 20 kOhm / (200 Ohm or 2 kOhm), the worse phase (%) |
| imbalance_pct | net charge from the pre-cathodic start to the short over the cathodic charge (%) |
| droop_uv_1ms | the droop parameter over 1 ms (uV) |
| vos_end_uv | the model's offset at the pulse end (uV) |

## Parameters and the fit

Each instance reads its parameters at time 0 from the file named by its own
plusarg: the module parameter PARAMS_PLUSARG (default "params") gives the
plusarg's name, so that an array bench can give four channels
+params0=FILE ... +params3=FILE. The file holds one `name value` a line, with '#' comments. A missing file, an
unknown, repeated or missing name, or a value that is not a number ends the
run with $fatal.

| name | meaning | block run (benches/) and figure |
|---|---|---|
| mirror_1u, mirror_10u | M at ISET 1 and 10 uA | model_blocks: input_mirror alone into 20 and 200 mV, its 1 GOhm ISET shunt included |
| r1_ohm, r2hi_ohm, r2lo_ohm | R1, R2hi, R2lo | model_blocks: res_array alone at 10 uA, 1 mA and 100 uA |
| vos_cath_v, vos_anod_v | residual offset (sense - vset) in each phase | model_offset: the cathodic and the anodic phase end after one auto-zero, extracted core, controls through the level shifters |
| vos_raw_v | offset with no correction held | model_blocks: held nodes at Gm2's reference |
| loop_gain | T0 | model_blocks: current loop's gain at 10 Hz |
| crossover_hz | fc | loop_hi: ugf_hz of the case with the least phase margin |
| droop_v_s | drift of the held correction at the input | model_blocks: ka * Ia / Ca + kb * Ib / Cb |
| headroom_hi_v, headroom_lo_v | Vh at full scale | model_blocks: VDD less the load's voltage where the current falls 1 % |
| rs_ohm, cdl_f, rshunt_ohm | electrode | the benches' 1 kOhm, 100 nF, 1 MOhm |
| step_ns | fixed step | 10 ns |

For the droop, Ia and Ib are the leakage currents into the held nodes g2a and
g2b, read on their 10 MOhm ties in the held state; Ca and Cb are the nodes'
capacitances, from their admittance at 1 MHz; ka and kb are the changes of
sense - vset for 1 mV on each node. The differential hold makes the two terms
nearly cancel, so the droop is small at every corner.

model_blocks and loop_hi place the core's children one by one as schematics,
as the loop benches do, to reach Ch's nodes; model_offset and the
transistor channel run the core's extracted layout. Every other block runs
extracted in all four. The bench `model`
(tools/model_bench.py, a command bench of signoff/jasmine.toml) runs the three
block decks at the corner that signoff gives it, each through its header and
netlist, one ngspice at a time, and fits the parameters with
tools/model_fit.py. It then plays one pulse of rtl/jasmine_seq.sv into the
model in Icarus (model/jasmine_pulse_tb.sv) and runs the transistor channel
beside it, on each range: channel_hi at ISET 10 uA and channel_lo at 1 uA. It
prints the model's figures beside agree_pct and agree_lo_pct. Each is the
larger, over the two phases, of |I_model - I_transistor| in % of its range's
full scale (1 mA or 100 uA), so a model that errs by -0.4 % beside transistors
at +0.4 % reads 0.8 %. Rows model_agreement and model_agreement_lo hold them
to 0.5 %.

Both offsets are fitted from model_offset, which runs the high range, so on
the low range the model's imbalance comes from the high range's offsets over
a tenth of the current. The decks that the bench writes name the sequencer's
build by a path relative to their run folder, because ngspice lowercases the
deck, and the bench fails when ngspice reports that the co-simulator did not
start.

    make model                                            # the typical corner
    signoff sim signoff/jasmine.toml model --corner ss_cold

The parameter file of each run stays in its folder
(build/signoff/jasmine.sim.model/spec/model/CORNER/params_CORNER.txt). Only
model/params_tt.txt is committed, for the sequencer's bench. It is the tt
file of the model bench's runs in `make model-records` at commit 5007c27,
and its first line says so.

Row model_error holds the model's own full-scale error to 2 %. The planted
fault tests/faults/r2hi_unit_dropped.patch deletes one of R2hi's ten units
from res_array's schematic. The extracted core does not change, but the fit
carries R2hi = 222 Ohm into the model. In the CI run of commit d24f7b5
(`signoff run signoff/jasmine.toml`, the fault's run at tt) the patched copy
printed err_pct = 9.978 (model) against 0.0347 (transistors, extracted core)
and agree_pct = 10.01, so rows model_error and model_agreement were missed.
agree_lo_pct stayed at 0.021, since the low range runs on R2lo.

## Records

Generated by `make model-records` (tools/model_records.py) at commit 5007c27, from the model with the parameter files that the model bench fitted at each corner. Every figure here is the model's, except the transistors' currents and imbalance in the agreement table, which channel_hi and channel_lo gave on the extracted core in the same bench runs. The parameter files' headers read:

- tt: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core, controls through the level shifters), loop_hi (core's children as schematics) at corner tt (VDD 3.3 V); signoff sim signoff/jasmine.toml model --corner tt, commit 5007c27. Do not edit.
- ss_cold: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core, controls through the level shifters), loop_hi (core's children as schematics) at corner ss_cold (VDD 3 V); signoff sim signoff/jasmine.toml model --corner ss_cold, commit 5007c27. Do not edit.
- ff_hot: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core, controls through the level shifters), loop_hi (core's children as schematics) at corner ff_hot (VDD 3.6 V); signoff sim signoff/jasmine.toml model --corner ff_hot, commit 5007c27. Do not edit.

### Agreement

The model bench's own runs: each phase's current of the model beside that of the transistor channel, on the high range at ISET 10 uA (channel_hi) and the low range at ISET 1 uA (channel_lo), the agreement (the larger difference of the two phases, in % of the range's full scale, agree_pct and agree_lo_pct) and the charge imbalance of each.

| corner | range | model cathodic (uA) | model anodic (uA) | transistors cathodic (uA) | transistors anodic (uA) | agreement (%) | model imbalance (%) | transistors imbalance (%) |
|---|---|---|---|---|---|---|---|---|
| tt | hi | 1000.24 | 1000.32 | 1000.27 | 1000.35 | 0.0030 | 0.0085 | 0.0141 |
| tt | lo | 10.0219 | 10.0303 | 10.0426 | 10.0426 | 0.0207 | 0.0844 | 0.0023 |
| ss_cold | hi | 1000.22 | 1000.3 | 1000.25 | 1000.32 | 0.0030 | 0.0089 | 0.0119 |
| ss_cold | lo | 10.0193 | 10.0282 | 10.0325 | 10.0325 | 0.0132 | 0.0886 | 0.0029 |
| ff_hot | hi | 1000.24 | 1000.32 | 1000.28 | 1000.42 | 0.0100 | 0.0082 | 0.0219 |
| ff_hot | lo | 10.0246 | 10.0328 | 10.0729 | 10.0731 | 0.0483 | 0.0815 | 0.0012 |

### Linearity, high range (R2hi, 1 mA at 10 uA)

Delivered current of the cathodic phase and the error of the worse phase against ISET * R1/R2, one pulse at each ISET.

| ISET (uA) | tt I (uA) | tt err (%) | ss_cold I (uA) | ss_cold err (%) | ff_hot I (uA) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 1 | 100.219 | 0.3034 | 100.193 | 0.2823 | 100.246 | 0.3275 |
| 2 | 200.221 | 0.1527 | 200.196 | 0.1423 | 200.245 | 0.1636 |
| 3 | 300.223 | 0.1025 | 300.198 | 0.0957 | 300.245 | 0.1089 |
| 4 | 400.225 | 0.0774 | 400.201 | 0.0724 | 400.245 | 0.0816 |
| 5 | 500.227 | 0.0623 | 500.203 | 0.0584 | 500.244 | 0.0652 |
| 6 | 600.229 | 0.0523 | 600.205 | 0.0490 | 600.244 | 0.0543 |
| 7 | 700.231 | 0.0451 | 700.208 | 0.0424 | 700.244 | 0.0465 |
| 8 | 800.233 | 0.0397 | 800.210 | 0.0374 | 800.243 | 0.0406 |
| 9 | 900.235 | 0.0355 | 900.213 | 0.0335 | 900.243 | 0.0361 |
| 10 | 1000.240 | 0.0322 | 1000.220 | 0.0304 | 1000.240 | 0.0324 |

### Linearity, low range (R2lo, 100 uA at 10 uA)

Delivered current of the cathodic phase and the error of the worse phase against ISET * R1/R2, one pulse at each ISET.

| ISET (uA) | tt I (uA) | tt err (%) | ss_cold I (uA) | ss_cold err (%) | ff_hot I (uA) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 1 | 10.022 | 0.3034 | 10.019 | 0.2823 | 10.025 | 0.3275 |
| 2 | 20.022 | 0.1527 | 20.020 | 0.1423 | 20.024 | 0.1636 |
| 3 | 30.022 | 0.1025 | 30.020 | 0.0957 | 30.024 | 0.1089 |
| 4 | 40.023 | 0.0774 | 40.020 | 0.0724 | 40.025 | 0.0816 |
| 5 | 50.023 | 0.0623 | 50.020 | 0.0584 | 50.024 | 0.0652 |
| 6 | 60.023 | 0.0523 | 60.020 | 0.0490 | 60.024 | 0.0543 |
| 7 | 70.023 | 0.0451 | 70.021 | 0.0424 | 70.024 | 0.0465 |
| 8 | 80.023 | 0.0397 | 80.021 | 0.0374 | 80.024 | 0.0406 |
| 9 | 90.023 | 0.0355 | 90.021 | 0.0335 | 90.024 | 0.0361 |
| 10 | 100.024 | 0.0322 | 100.022 | 0.0304 | 100.024 | 0.0324 |

### Offset with the auto-zero run once

One auto-zero, then a pulse every 100 ms with azs held low (tb model/jasmine_record_tb.sv, step 1000 ns). The offset is the model's input offset at each pulse's end, the error that of the worse phase on the high range at ISET 10 uA.

| since hold (ms) | tt offset (uV) | tt err (%) | ss_cold offset (uV) | ss_cold err (%) | ff_hot offset (uV) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 0.001 | 10.477 | 0.0322 | 15.924 | 0.0304 | 2.826 | 0.0324 |
| 100.001 | 9.363 | 0.0316 | 15.407 | 0.0302 | -46.492 | 0.0053 |
| 200.001 | 8.249 | 0.0311 | 14.890 | 0.0299 | -95.811 | 0.0300 |
| 300.001 | 7.135 | 0.0305 | 14.373 | 0.0297 | -145.130 | 0.0571 |
| 400.001 | 6.021 | 0.0300 | 13.856 | 0.0294 | -194.449 | 0.0842 |
| 500.001 | 4.907 | 0.0294 | 13.338 | 0.0292 | -243.767 | 0.1114 |
| 600.001 | 3.793 | 0.0289 | 12.821 | 0.0290 | -293.086 | 0.1385 |
| 700.001 | 2.679 | 0.0283 | 12.304 | 0.0287 | -342.405 | 0.1656 |
| 800.001 | 1.565 | 0.0277 | 11.787 | 0.0285 | -391.724 | 0.1927 |
| 900.001 | 0.451 | 0.0272 | 11.270 | 0.0282 | -441.042 | 0.2199 |
| 1000.000 | -0.663 | 0.0266 | 10.753 | 0.0280 | -490.361 | 0.2470 |

### Hold droop over 1 ms

The held correction's drift at the input over 1 ms, from the fitted droop.

| corner | droop (uV in 1 ms) |
|---|---|
| tt | 0.01114 |
| ss_cold | 0.005171 |
| ff_hot | 0.4932 |
