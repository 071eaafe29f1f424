# jasmine-stim

A constant-current biphasic stimulator channel for a wearable
neurostimulator, on IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim; VDD 3.0-3.6 V,
logic VDDL 1.08-1.32 V, -40 to 85 C). It delivers 1 mA or 100 uA full scale,
set by a 1-10 uA input current, within 2% untrimmed:

    I = ISET * R1/R2 + Vos/R2      R1 = 20 kOhm; R2 = 200 Ohm (hi) or 2 kOhm (lo)

No reference voltage enters: accuracy rests on a 1:1 mirror, a resistor ratio
of 24 equal rppd units, and the residual offset of an auto-zeroed loop
amplifier (main pair Gm1, folded-cascode nulling pair Gm2 holding its
correction differentially on two cap_cmim, Miller second stage). A
SystemVerilog sequencer runs each pulse (1 MHz clock):

| state | length | azi azs | drv | p1 p2 n1 n2 | electrode |
|---|---|---|---|---|---|
| short | 1 ms, after reset and after every pulse; busy | 1 1 | 0 | 0 0 0 0 | shorted through both tops |
| idle | until start | 1 1 | 0 | 0 0 0 0 | shorted |
| auto-zero | 20 us, azs falls 1 us before azi | 1 1 | 0 | 0 0 0 0 | shorted |
| pre-cathodic | 4 us | 0 0 | 1 | 0 1 1 0 | driver settles through SP1; E2 floats |
| cathodic | 100 us | 0 0 | 1 | 1 0 1 0 | VDD-SP2-E2-electrode-E1-SN1-driver |
| gap | 10 us | 1 0 | 0 | 1 1 0 0 | floats; gate parked; correction held |
| pre-anodic | 4 us | 0 0 | 1 | 1 0 0 1 | driver settles through SP2; E1 floats |
| anodic | 100 us | 0 0 | 1 | 0 1 0 1 | VDD-SP1-E1-electrode-E2-SN2-driver |

p = 1 turns a top switch off, n = 1 a bottom switch on; all low (and every
level shifter's output with VDDL off) is safe. The pre-phases start each
phase with the driver's current already flowing, so neither terminal is
pushed past a rail and both phases start alike; the bridge's drivers hand
over between the tops make-before-break within a few ns. The nulling loop
runs whenever the amplifier is free (short, idle, auto-zero); range_in is
latched at start.

## Block diagram

```
 IBIAS 10u --> bias_gen --(pb pbc nb nbc)--> every block
 ISET 1-10u -> input_mirror --imir--> res_array R1 --vset (20-200 mV)--+
                                                                      | inp
 azs azi ----> levelshift --> loop_amp: Gm1 + Gm2 (held on Ch) + 2nd  |
                              stage <--inn-- sense (Kelvin tap of R2)  |
                                     |out                             |
 drv rng ----> levelshift --> out_driver: series switch -> gate, gate park,
                              hv NMOS driver, force/sense switches per range
                                     | sink          --> R2hi / R2lo (res_array)
 VDD --- hbridge: SP1 SP2 (PMOS tops), SN1 SN2 (NMOS bottoms), own shifters
                 E1 o---[ electrode: 1 kOhm + 100 nF, || 1 MOhm ]---o E2
 rtl/jasmine_seq.sv (1 MHz, VDDL) -> kit buffers -> azs azi drv p1 p2 n1 n2 rng
 core = loop_amp + input_mirror + res_array (cells/core.sp); channel = all (cells/channel.sp)
```

## Results

Every locked row, from `signoff run signoff/jasmine.toml` on 2026-12-24 (21:47
UTC; the CI run of commit 92b1f91 at 22:15 gave the same figures), all
on the **schematic** (no layout is drawn yet), with estimated wire loads.
Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ff_hot (ff, 3.6 V,
85 C); rows with `at` also run at -40 C and 85 C within each corner. Mismatch
rows: 10 fixed-seed samples a corner, the worst shown.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| main_tt: hi error at 1 mA, tt | <= 2 % | 0.026 % | - | - | met |
| main: hi error at 1 mA | <= 2 % | 0.026 % | 0.022 % | 0.034 % | met |
| hi_error: under mismatch (worst of 10) | <= 2 % | 0.364 % | 0.387 % | 0.352 % | met |
| offset_residual: under mismatch (worst of 10) | <= 300 uV | 3.5 uV | 2.3 uV | 5.6 uV | met |
| lo_error: at 10 uA | <= 5 % | 0.340 % | 0.229 % | 0.674 % | met |
| charge_imbalance | <= 1 % | 0.014 % | 0.012 % | 0.020 % | met |
| compliance: 2.2 V on the load, VDD 3.0 V (worst of -40/85 C) | <= 1 % | 0.023 % | 0.023 % | 0.024 % | met |
| pm_hi (worst of 4 loads/ISET, -40/85 C) | >= 50 deg | 81.3 | 82.8 | 79.1 | met |
| pm_lo (same) | >= 50 deg | 78.1 | 80.3 | 75.6 | met |
| settle_hi | <= 10 us | 0.015 us | 0.014 us | 0.017 us | met |
| settle_lo | <= 10 us | 0.022 us | 0.021 us | 0.023 us | met |
| quiescent (tt only) | <= 200 uA | 100.9 uA | - | - | met |
| pm_autozero (-40/85 C) | >= 50 deg | 88.9 | 89.0 | 88.8 | met |
| model_agreement | <= 0.5 % | not built | | | pending |
| seq_bench, seq_reset | 0 | not built | | | pending |
| flow_setup, flow_hold, flow_violations | >= 0 ns, 0 | not built | | | pending |
| lo_error_stretch (stretch) | <= 2 % | 0.340 % | 0.229 % | 0.674 % | met |
| offset_stretch (stretch, worst of 10) | <= 100 uV | 3.5 uV | 2.3 uV | 5.6 uV | met |

Verdict of that run: SIGNOFF OPEN (everything failing is on the pending list:
the model, seq and flow benches, the core's layout and the four planted
faults are not built yet).

Settling reads a few ns because the pre-phase settles the driver's current
before the phase starts (the electrode sees a settled current). The
project's own rows (electrode margins to the rails, held nodes in the loop
benches, the bridge's switch order, power-up with VDDL off, the sequencer's
RTL bench) are in signoff/jasmine.toml; their figures and the review table
are in [docs/review.md](docs/review.md). What is not met or not built stands
in [signoff/pending](signoff/pending), which CI prints.

## Requirements

- `signoff`, the project's sign-off command (installed under /opt/signoff,
  `signoff help`). **Only its last line SIGNOFF PASS is signed off**; OPEN
  means that everything failing is on the pending list.
- ngspice 45 with d_cosim and Icarus Verilog (ivlng), the IHP SG13G2 kit
  0.3.0 under `$PDK_ROOT`, Python 3 with numpy; pytest for the tests.

## Set up a fresh machine and run

    .ci/run                                # installs what is missing, then `make test`
    make channel RANGE=hi ISET=10u CORNER=tt

`make test` is the test command: the measurement's pytest tests, then
`signoff run signoff/jasmine.toml` (which also runs the sequencer's Icarus
bench). `make channel RANGE=hi|lo ISET=1u..10u CORNER=tt|ss|ff` runs one pulse
of the whole channel (`signoff sim`, ss and ff naming ss_cold and ff_hot) and
prints the delivered current of each phase (i_cath_ua, i_anod_ua), error,
settling and imbalance; `make mismatch RANGE=hi|lo` runs the fixed-seed
mismatch set at the three corners. `make layout` draws the core
(build/gds/core.gds, `make layout-png` also redraws doc/core_layout.png),
`make extract` writes its extracted netlist and `make post` runs offset and
channel_hi on it at the three corners; [doc/core_layout.md](doc/core_layout.md)
has the core's DRC, LVS and post-layout figures. `make model seq flow
datasheet` stop with 'not built yet'.

## Files

- cells/: one block a file (bias_gen, input_mirror, res_array, loop_amp,
  out_driver, levelshift, hbridge) and the parents core.sp, channel.sp.
- rtl/jasmine_seq.sv: the sequencer; tests/seq: its self-checking bench.
- benches/: ngspice decks named as the rows name them (channel.inc and
  loop_parts.inc hold what several share), plus offset_raw,
  az_noise, budget_hi, hbridge_order, powerup and seq_cosim.
- layout/core.py: the core's layout (klayout.db and the kit's PCells);
  layout/README.md: the metal resistance of its 1 mA path, by hand.
- signoff/core.toml: the drawn core's configuration (DRC, LVS, extraction,
  core_offset, the planted layout fault in tests/faults/).
- tools/jasmine_measure.py: the channel's waveform measurement (numpy);
  tests in tests/, their inputs in tests/cases/.
- tools/layout_rules.py: LU.b and the wide-metal spacing measured on a GDS
  (`python3 tools/layout_rules.py GDS [CELL]`, klayout.db).
- docs/failures.md: design failures, cause and fix; docs/review.md: the
  review table.

## Bench run times (DR-8)

One ngspice run of each bench on one core (`ngspice -b` on signoff's deck of
that run, nothing else running), 2026-12-24; the architecture's budgets are a
whole-channel transient <= 60 s, offset <= 15 s, loop runs <= 5 s.

| bench | run timed | s |
|---|---|---|
| channel_hi | tt | 41.9 |
| channel_lo | tt | 47.7 |
| compliance | tt, -40 C, 3.0 V | 58.8 |
| offset | tt, sample 1 | 4.8 |
| loop_hi | tt, 85 C (four cases) | 3.9 |
| loop_lo | tt, 85 C (four cases) | 3.3 |
| loop_az | tt, 85 C | 1.1 |
| az_noise | tt | 1.5 |
| hbridge_order | tt | 7.2 |
| powerup | tt | 2.6 |
| seq_cosim (no row) | tt | 11.4 |
| budget_hi (no row) | ff_hot, sample 1 | 1.6 |
| offset_raw (no row) | ff_hot, sample 1 | 1.0 |
| seq_rtl (Icarus, both builds) | - | 0.2 |

A whole `signoff run signoff/jasmine.toml` makes 105 ngspice runs (and the Icarus bench) and took
4 min 9 s of wall time (31 min 43 s of CPU) on this machine's cores.

CI wall time: 265 s for `.ci/run` on a fresh clone of commit 92b1f91 with an
empty HOME, 2026-12-24 22:15 UTC (254 s of it signoff's spec check, its
ngspice runs spread over this machine's cores); verdict SIGNOFF OPEN, with
the same figures as the table above.
