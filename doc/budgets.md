# Error budgets

The channel's accuracy is a sum of small terms, each set by one block. This
page gives each term's budget line and the bench that measures it. The
limits themselves are the specification's rows; the figures below name the
run that made them.

## High range at 1 mA (row main, hi_error: 2 %)

| term | budget (3 sigma, worst corner) | measured by |
|---|---|---|
| mirror ratio, ISET to R1 | 0.6 % | budget_hi mirror_err_pct |
| R1/R2hi ratio | 0.3 % | budget_hi ratio_err_pct |
| residual offset, 0.3 mV over 200 mV | 0.15 % | offset vos_res_uv |
| finite loop gain and driver output conductance | 0.1 % | budget_hi gain_err_pct |
| leakage of the off switches at 85 C | 0.05 % | hbridge_order leak_na |
| metal in series with R1 (2.15 Ohm, 0.011 %) and in R2's path outside the Kelvin taps (up to 0.015 %) | 0.1 % | hand figure, layout/README.md |
| margin | 0.7 % | |

`signoff sim signoff/jasmine.toml budget_hi --corner C --samples 10` (each
term on its own block, the core's children on their schematics, 10
fixed-seed samples) gave these sigmas:

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| mirror_err_pct | 0.165 % | 0.183 % | 0.152 % |
| ratio_err_pct | 0.057 % | 0.057 % | 0.057 % |
| offset_err_pct | 0.00001 % | 0.00003 % | 0.00004 % |
| gain_err_pct (nominal, not a spread) | 0.0010 % | 0.0009 % | 0.0011 % |

Three sigma of the mirror term reads 0.55 % at ss_cold, within its 0.6 %
line, from ten samples (whose sigma is itself uncertain by about a quarter).
With 8 um gates it read 0.67 %. A wider gate lowers Vov and gained almost
nothing in the same runs (0.66 % at 40u/8u), while 10 um gates raise Vov and
the area together. The drawing puts the mirror in common centroid, which
removes the gradient error that these runs do not simulate (the kit's
mismatch models carry no position). The whole error under mismatch is the
row hi_error and the 100-sample run in doc/mismatch.md. The offset term here is
the operating point's; the transient's residual offset, with charge
injection, droop and the ramp error, is the offset bench's.

## Residual offset (row offset_residual: 0.3 mV; design target 0.1 mV)

| term | budget | measured by |
|---|---|---|
| Gm1's raw offset over the nulling loop's gain | 20 uV | offset_raw (raw offset), loop_az |
| hold switches' charge, held differentially, times Gm2/Gm1 | 60 uV | offset |
| droop over the 210 us from hold to the anodic end at 85 C | 20 uV | offset (anodic end) |
| output change between auto-zero and phase over the amplifier's gain | 20 uV | offset |
| ramp error: the gate's ramp over the phase, over the loop's gain | 100 uV at the compliance point | offset (both phase ends), offset_comp |
| noise sampled onto Ch when azs opens (estimate from .noise) | 20 uV rms | az_noise (row sampled_noise) |

The ramp error comes from the electrode's capacitor, which pulls the
driver's drain down by about 1 V over a 1 mA phase. The loop must then move
the gate, and the amplifier's input moves by that step over its gain. It is
largest at the cathodic end at the compliance point (2.2 V across the
electrode at VDD 3.0 V), where the driver nears triode. The offset bench
drives the nominal electrode through the bridge and reports both phase ends;
offset_comp does the same at the compliance point, held by the stretch row
offset_compliance_stretch at 100 uV.

## Charge imbalance (row charge_imbalance: 1 % of 100 nC)

| term | budget |
|---|---|
| difference between the two phases' start-up charges | 0.3 % |
| phase-end tails | 0.1 % |
| switch order and overlap at the edges | 0.1 % |
| current difference between the phases (electrode voltage 0 to 2 V on the driver) | 0.1 % |
| droop between the phases | 0.05 % |
| switch charge into the electrode | 0.05 % |
| margin | 0.3 % |

channel_hi prints each phase's start-up charge (qstart_cath_nc,
qstart_anod_nc) beside the imbalance, and gap_i_max_ua for the current that
crosses the electrode in the interphase.

## Compliance at VDD 3.0 V (row compliance)

1 mA with 2.2 V across the load leaves 0.8 V for R2 (0.2 V), the force switch
(under 50 mV), SN (under 100 mV), SP (under 150 mV) and the driver, whose gate
the loop may drive to VDD - 0.3 V. hbridge_order prints the switches' drops at
the compliance point (sp_drop_mv, sn_drop_mv).

Each drawn block holds its share on its own extracted netlist at ss_cold,
VDD 3.0 V (`make test` at commit 68e359c, signoff run on its configuration):

| share | budget | row | ss_cold |
|---|---|---|---|
| SP and SN with their wiring | 0.25 V | bridge_drop (hbridge.toml, resistance extracted) | 0.142 V |
| driver and force switch, gate at VDD - 0.3 V, 1 mA into R2hi | 0.50 V with R2hi's 0.20 V | driver_headroom (out_driver.toml) | 0.242 V |
| margin | 0.05 V | | |

The metal of the force path is a hand figure beside each block's script
(layout/README.md): 1.44 Ohm in out_driver and 2.4 Ohm in hbridge, each
sized for 2 mA from SG13G2 process specification, section 2.15.

## Quiescent current at tt (row quiescent: 200 uA)

| block | budget |
|---|---|
| bias_gen | 30 uA |
| input leg | 20 uA |
| loop_amp | 80 uA |
| level shifters and logic | 10 uA |
| margin | 60 uA |
