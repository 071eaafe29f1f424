# The channel model

model/jasmine_channel.sv is the channel in real numbers, for the
sequencer's bench and for records too long for the transistors. Its ports are
the sequencer's outputs in (azs, azi, drv, p1, p2, n1, n2, rng) and the
electrode out (ie, e1, e2). It steps in time with a fixed step and prints the
pulse's figures when the short after an anodic phase begins.

## Equations

The loop forces the voltage that the mirror's copy of ISET makes across R1,
plus the amplifier's offset, across R2. With the loop's DC gain T0 the
driver's current settles to

    I = (ISET * M(ISET) * R1 + Vos(t)) / R2 * T0 / (1 + T0)

where R2 is R2hi while rng = 1 and R2lo otherwise. The mirror's ratio M
carries a constant current at its input (mostly the 1 GOhm shunt of the ISET
pin), so we write M(ISET) = ratio + Ioff / ISET, with ratio and Ioff solved
from the two measured points M(1 uA) and M(10 uA). The driver's current i reaches I first
order at the loop's crossover fc (time constant 1/(2 pi fc)) while drv = 1,
and is zero while the gate is parked (drv = 0).

The offset is Vos while the nulling loop runs (azs = 1). When azs falls the
correction is held, and its leakage over Ch moves the offset at a constant rate:

    Vos(t) = Vos + droop * (t - t_hold)

Before the first auto-zero the offset is the raw one (Vos_raw).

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

The model reads its parameters at time 0 from the file named by
+params=FILE, one `name value` a line, with '#' comments. A missing file, an
unknown, repeated or missing name, or a value that is not a number ends the
run with $fatal.

| name | meaning | block run (benches/) and figure |
|---|---|---|
| iset_a | set current | the bench's 10 uA |
| vdd_v | supply | the corner |
| mirror_1u, mirror_10u | M at ISET 1 and 10 uA | model_blocks: input_mirror alone into 20 and 200 mV, its 1 GOhm ISET shunt included |
| r1_ohm, r2hi_ohm, r2lo_ohm | R1, R2hi, R2lo | model_blocks: res_array alone at 10 uA, 1 mA and 100 uA |
| vos_v | residual offset (sense - vset) | model_offset: mean of both phase ends after one auto-zero, extracted core |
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
block decks and channel_hi at the corner that signoff gives it, each through
its header and netlist, fits the parameters with tools/model_fit.py, plays one
pulse of rtl/jasmine_seq.sv into the model in Icarus (model/jasmine_pulse_tb.sv)
and prints the model's figures beside agree_pct, the difference of the two
full-scale errors in % of full scale:

    make model                                            # the typical corner
    signoff sim signoff/jasmine.toml model --corner ss_cold

The parameter file of each run stays in its folder
(build/signoff/jasmine.sim.model/spec/model/CORNER/params_CORNER.txt). Only
model/params_tt.txt is committed, for the sequencer's bench. It was written by
the fit in `signoff sim signoff/jasmine.toml model --corner tt` at commit
179fbee, and its first line says so.

Row model_error holds the model's own full-scale error to 2 %. The planted
fault tests/faults/r2hi_unit_dropped.patch deletes one of R2hi's ten units
from res_array's schematic. The extracted core does not change, but the fit
carries R2hi = 222 Ohm into the model: on a patched copy,
`signoff sim signoff/jasmine.toml model --corner tt` printed err_pct = 9.996
(model) against 0.0356 (transistors, extracted core), and rows model_error and
model_agreement were missed.

## Records

Generated by `make model-records` (tools/model_records.py) at commit f542f37, from the model with the parameter files that the model bench fitted at each corner. Every figure here is the model's. The parameter files' headers read:

- tt: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core), loop_hi (core's children as schematics) at corner tt (VDD 3.3 V); signoff sim signoff/jasmine.toml model --corner tt, commit f542f37 with changes. Do not edit.
- ss_cold: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core), loop_hi (core's children as schematics) at corner ss_cold (VDD 3 V); signoff sim signoff/jasmine.toml model --corner ss_cold, commit f542f37 with changes. Do not edit.
- ff_hot: Generated by tools/model_fit.py from the block runs model_blocks (core's children as schematics), model_offset (extracted core), loop_hi (core's children as schematics) at corner ff_hot (VDD 3.6 V); signoff sim signoff/jasmine.toml model --corner ff_hot, commit f542f37 with changes. Do not edit.

### Agreement

The model bench's own runs: the model's full-scale error (high range, ISET 10 uA) beside that of channel_hi on the extracted core, and agree_pct.

| corner | model err (%) | transistors err (%) | agree_pct |
|---|---|---|---|
| tt | 0.0041 | 0.0356 | 0.0315 |
| ss_cold | 0.0069 | 0.0328 | 0.0259 |
| ff_hot | 0.0010 | 0.0432 | 0.0422 |

### Linearity, high range (R2hi, 1 mA at 10 uA)

Delivered current of the cathodic phase and the error of the worse phase against ISET * R1/R2, one pulse at each ISET.

| ISET (uA) | tt I (uA) | tt err (%) | ss_cold I (uA) | ss_cold err (%) | ff_hot I (uA) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 1 | 100.045 | 0.0448 | 100.069 | 0.0694 | 100.015 | 0.0148 |
| 2 | 200.247 | 0.1235 | 200.238 | 0.1191 | 200.272 | 0.1362 |
| 3 | 300.399 | 0.1329 | 300.365 | 0.1216 | 300.465 | 0.1550 |
| 4 | 400.500 | 0.1249 | 400.449 | 0.1123 | 400.593 | 0.1482 |
| 5 | 500.550 | 0.1100 | 500.491 | 0.0983 | 500.655 | 0.1310 |
| 6 | 600.550 | 0.0916 | 600.491 | 0.0819 | 600.652 | 0.1087 |
| 7 | 700.499 | 0.0712 | 700.449 | 0.0642 | 700.584 | 0.0835 |
| 8 | 800.397 | 0.0496 | 800.365 | 0.0456 | 800.452 | 0.0564 |
| 9 | 900.244 | 0.0272 | 900.238 | 0.0264 | 900.254 | 0.0282 |
| 10 | 1000.040 | 0.0041 | 1000.070 | 0.0069 | 999.990 | 0.0010 |

### Linearity, low range (R2lo, 100 uA at 10 uA)

Delivered current of the cathodic phase and the error of the worse phase against ISET * R1/R2, one pulse at each ISET.

| ISET (uA) | tt I (uA) | tt err (%) | ss_cold I (uA) | ss_cold err (%) | ff_hot I (uA) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 1 | 10.005 | 0.0448 | 10.007 | 0.0694 | 10.002 | 0.0148 |
| 2 | 20.025 | 0.1235 | 20.024 | 0.1191 | 20.027 | 0.1362 |
| 3 | 30.040 | 0.1329 | 30.037 | 0.1216 | 30.047 | 0.1550 |
| 4 | 40.050 | 0.1249 | 40.045 | 0.1123 | 40.059 | 0.1482 |
| 5 | 50.055 | 0.1100 | 50.049 | 0.0983 | 50.066 | 0.1310 |
| 6 | 60.055 | 0.0916 | 60.049 | 0.0819 | 60.065 | 0.1087 |
| 7 | 70.050 | 0.0712 | 70.045 | 0.0642 | 70.058 | 0.0835 |
| 8 | 80.040 | 0.0496 | 80.037 | 0.0456 | 80.045 | 0.0564 |
| 9 | 90.024 | 0.0272 | 90.024 | 0.0264 | 90.025 | 0.0282 |
| 10 | 100.004 | 0.0041 | 100.007 | 0.0069 | 99.999 | 0.0010 |

### Offset with the auto-zero run once

One auto-zero, then a pulse every 100 ms with azs held low (tb model/jasmine_record_tb.sv, step 1000 ns). The offset is the model's input offset at each pulse's end, the error that of the worse phase on the high range at ISET 10 uA.

| since hold (ms) | tt offset (uV) | tt err (%) | ss_cold offset (uV) | ss_cold err (%) | ff_hot offset (uV) | ff_hot err (%) |
|---|---|---|---|---|---|---|
| 0.001 | -41.573 | 0.0041 | -30.824 | 0.0069 | -56.096 | 0.0010 |
| 100.001 | -42.687 | 0.0036 | -31.341 | 0.0067 | -105.415 | 0.0281 |
| 200.001 | -43.801 | 0.0030 | -31.858 | 0.0064 | -154.734 | 0.0552 |
| 300.001 | -44.915 | 0.0025 | -32.376 | 0.0062 | -204.052 | 0.0824 |
| 400.001 | -46.029 | 0.0019 | -32.893 | 0.0059 | -253.371 | 0.1095 |
| 500.001 | -47.142 | 0.0013 | -33.410 | 0.0057 | -302.690 | 0.1366 |
| 600.001 | -48.256 | 0.0008 | -33.927 | 0.0055 | -352.009 | 0.1637 |
| 700.001 | -49.370 | 0.0002 | -34.444 | 0.0052 | -401.327 | 0.1909 |
| 800.001 | -50.484 | 0.0003 | -34.961 | 0.0050 | -450.646 | 0.2180 |
| 900.001 | -51.598 | 0.0009 | -35.478 | 0.0048 | -499.965 | 0.2451 |
| 1000.000 | -52.712 | 0.0014 | -35.995 | 0.0045 | -549.284 | 0.2722 |

### Hold droop over 1 ms

The held correction's drift at the input over 1 ms, from the fitted droop.

| corner | droop (uV in 1 ms) |
|---|---|
| tt | 0.01114 |
| ss_cold | 0.005171 |
| ff_hot | 0.4932 |
