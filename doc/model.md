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
transistor channel run the core's extracted layout. The bench `model`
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
model/params_tt.txt is committed, for the sequencer's bench. It was written by
the fit in `signoff sim signoff/jasmine.toml model --corner tt` at commit
7b09e87, and its first line says so.

Row model_error holds the model's own full-scale error to 2 %. The planted
fault tests/faults/r2hi_unit_dropped.patch deletes one of R2hi's ten units
from res_array's schematic. The extracted core does not change, but the fit
carries R2hi = 222 Ohm into the model. On a patched copy of commit 1cddf26,
`signoff sim signoff/jasmine.toml model --corner tt` printed err_pct = 9.974
(model) against 0.0356 (transistors, extracted core), missed rows model_error
and model_agreement and exited with 1.

## Records

Generated by `make model-records` (tools/model_records.py) at commit 65a81b2, from the model with the parameter files that the model bench fitted at each corner. Every figure here is the model's, except the transistors' errors in the agreement table, which channel_hi gave on the extracted core in the same bench runs. The parameter files' headers read:

- tt: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core, controls through the level shifters), loop_hi (core's children as schematics) at corner tt (VDD 3.3 V); signoff sim signoff/jasmine.toml model --corner tt, commit 7b09e87. Do not edit.
- ss_cold: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core, controls through the level shifters), loop_hi (core's children as schematics) at corner ss_cold (VDD 3 V); signoff sim signoff/jasmine.toml model --corner ss_cold, commit 7b09e87. Do not edit.
- ff_hot: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core, controls through the level shifters), loop_hi (core's children as schematics) at corner ff_hot (VDD 3.6 V); signoff sim signoff/jasmine.toml model --corner ff_hot, commit 7b09e87. Do not edit.

### Agreement

The model bench's own runs: the model's full-scale error (high range, ISET 10 uA) beside that of channel_hi on the extracted core, and agree_pct.

| corner | model err (%) | transistors err (%) | agree_pct |
|---|---|---|---|
| tt | 0.0287 | 0.0356 | 0.0069 |
| ss_cold | 0.0269 | 0.0328 | 0.0059 |
| ff_hot | 0.0299 | 0.0432 | 0.0132 |

### Linearity, high range (R2hi, 1 mA at 10 uA)

Delivered current of the cathodic phase and the error of the worse phase against ISET * R1/R2, one pulse at each ISET.

| ISET (uA) | tt I (uA) | tt err (%) | ss_cold I (uA) | ss_cold err (%) | ff_hot I (uA) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 1 | 100.291 | 0.2909 | 100.269 | 0.2690 | 100.324 | 0.3237 |
| 2 | 200.291 | 0.1453 | 200.269 | 0.1345 | 200.321 | 0.1605 |
| 3 | 300.290 | 0.0967 | 300.269 | 0.0896 | 300.318 | 0.1061 |
| 4 | 400.290 | 0.0724 | 400.269 | 0.0672 | 400.316 | 0.0789 |
| 5 | 500.289 | 0.0579 | 500.269 | 0.0538 | 500.313 | 0.0626 |
| 6 | 600.289 | 0.0482 | 600.269 | 0.0448 | 600.310 | 0.0517 |
| 7 | 700.289 | 0.0412 | 700.269 | 0.0384 | 700.307 | 0.0439 |
| 8 | 800.288 | 0.0360 | 800.269 | 0.0336 | 800.305 | 0.0381 |
| 9 | 900.288 | 0.0320 | 900.269 | 0.0299 | 900.302 | 0.0336 |
| 10 | 1000.290 | 0.0287 | 1000.270 | 0.0269 | 1000.300 | 0.0299 |

### Linearity, low range (R2lo, 100 uA at 10 uA)

Delivered current of the cathodic phase and the error of the worse phase against ISET * R1/R2, one pulse at each ISET.

| ISET (uA) | tt I (uA) | tt err (%) | ss_cold I (uA) | ss_cold err (%) | ff_hot I (uA) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 1 | 10.029 | 0.2909 | 10.027 | 0.2690 | 10.032 | 0.3237 |
| 2 | 20.029 | 0.1453 | 20.027 | 0.1345 | 20.032 | 0.1605 |
| 3 | 30.029 | 0.0967 | 30.027 | 0.0896 | 30.032 | 0.1061 |
| 4 | 40.029 | 0.0724 | 40.027 | 0.0672 | 40.032 | 0.0789 |
| 5 | 50.029 | 0.0579 | 50.027 | 0.0538 | 50.031 | 0.0626 |
| 6 | 60.029 | 0.0482 | 60.027 | 0.0448 | 60.031 | 0.0517 |
| 7 | 70.029 | 0.0412 | 70.027 | 0.0384 | 70.031 | 0.0439 |
| 8 | 80.029 | 0.0360 | 80.027 | 0.0336 | 80.031 | 0.0381 |
| 9 | 90.029 | 0.0320 | 90.027 | 0.0299 | 90.030 | 0.0336 |
| 10 | 100.029 | 0.0287 | 100.027 | 0.0269 | 100.030 | 0.0299 |

### Offset with the auto-zero run once

One auto-zero, then a pulse every 100 ms with azs held low (tb model/jasmine_record_tb.sv, step 1000 ns). The offset is the model's input offset at each pulse's end, the error that of the worse phase on the high range at ISET 10 uA.

| since hold (ms) | tt offset (uV) | tt err (%) | ss_cold offset (uV) | ss_cold err (%) | ff_hot offset (uV) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 0.001 | 7.576 | 0.0287 | 12.602 | 0.0269 | 0.088 | 0.0299 |
| 100.001 | 6.462 | 0.0282 | 12.085 | 0.0266 | -49.231 | 0.0028 |
| 200.001 | 5.348 | 0.0276 | 11.568 | 0.0264 | -98.550 | 0.0243 |
| 300.001 | 4.235 | 0.0271 | 11.050 | 0.0261 | -147.869 | 0.0515 |
| 400.001 | 3.121 | 0.0265 | 10.533 | 0.0259 | -197.187 | 0.0786 |
| 500.001 | 2.007 | 0.0260 | 10.016 | 0.0257 | -246.506 | 0.1057 |
| 600.001 | 0.893 | 0.0254 | 9.499 | 0.0254 | -295.825 | 0.1328 |
| 700.001 | -0.221 | 0.0248 | 8.982 | 0.0252 | -345.144 | 0.1600 |
| 800.001 | -1.335 | 0.0243 | 8.465 | 0.0250 | -394.462 | 0.1871 |
| 900.001 | -2.449 | 0.0237 | 7.948 | 0.0247 | -443.781 | 0.2142 |
| 1000.000 | -3.563 | 0.0232 | 7.431 | 0.0245 | -493.100 | 0.2413 |

### Hold droop over 1 ms

The held correction's drift at the input over 1 ms, from the fitted droop.

| corner | droop (uV in 1 ms) |
|---|---|
| tt | 0.01114 |
| ss_cold | 0.005171 |
| ff_hot | 0.4932 |
