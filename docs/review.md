# Review table

One line for each finding of the plan's design review (DR-1 to DR-11) and of
its second review (R2-1 to R2-4): the bench, test or run that shows it and its
state now. Figures: `signoff run signoff/jasmine.toml` of 2026-12-24 unless a
line names another run; all on the schematic.

| finding | what it asks | shown by | state |
|---|---|---|---|
| DR-1 gap held one terminal up while the other floated above VDD | all four switches open in the gap; imbalance over the whole pulse; e_min_v, e_max_v | channel_hi (imbalance from the pre-cathodic start to the short, gap included; rows electrode_high, electrode_low) | met: imbalance 0.011 / 0.009 / 0.017 % (tt / ss_cold / ff_hot); e_max_v 3.379 / 3.078 / 3.677 V, margin to VDD + 0.3 V at least 0.221 V; e_min_v >= 0 V |
| DR-2 gate park held the amplifier output in auto-zero | series switch amp -> gate, only the gate parked; nulling loop from the free output | loop_az in the auto-zero state (drv = 0); offset | met: pm_autozero >= 89.5 deg, crossover 92-120 kHz (tt, -40/85 C); vos_res_uv worst 11.9 uV of 30 samples |
| DR-3 cold cathodic start against warm anodic start | both phases start from one state | channel_hi qstart_cath_nc, qstart_anod_nc; channel_lo settle_us | met: start-up charge 0.0103 / 0.0066 nC at tt (schematic); both phases now start from a pre-phase whose current is already settled, settle_us 0.015 us (hi), 0.022 us (lo) |
| DR-4 switch hand-overs at the clock's pace | order and overlap from the bridge's drivers within 50 ns | hbridge_order at every corner (rows bridge_no_overlap, bridge_bbm, bridge_mbb_cathodic, bridge_mbb_anodic, bridge_order); channel_hi e_min_v, e_max_v | met: no top/bottom overlap; break-before-make 7.1-7.7 ns; tops' make-before-break 5.3-7.7 ns; no order violation |
| DR-5 ISET shunt of 100 MOhm | 1 GOhm shunt on ISET in every bench | every deck (RSSH 1G); channel_lo | met: lo_error 0.33 / 0.23 / 0.67 %; the shunt sweep for the datasheet is not built yet |
| DR-6 loop benches had no operating point with the phase current | resistive loads 1 k and 2.2 k, ISET 1 and 10 uA, worst margin | loop_hi, loop_lo (each prints the delivered-current error and held voltages of every case) | met: pm_hi >= 89.5 deg, pm_lo >= 89.2 deg |
| DR-7 R2lo as one unit | R2lo 2 x 2 units | cells/res_array.sp; lo_error; budget_hi ratio term | met on the nominal lo_error; `make mismatch RANGE=lo` not run yet |
| DR-8 CI time had no budget | bench times on one core in the README; decks end 10 us into the short | README's bench time table; CI wall time | met: channel decks 44-65 s, offset 4.7 s, loop runs 0.8-2.8 s each (one core, tt) |
| DR-9 noise sampled onto Ch | nulling loop near 100 kHz; noise from .noise, labelled an estimate | az_noise (`signoff sim signoff/jasmine.toml az_noise`) | open, in signoff/pending (row sampled_noise): estimate 38.8 / 32.9 / 42.9 uV rms at the input (tt / ss_cold / ff_hot) against the 20 uV budget line; 3 sigma still inside the 300 uV row |
| DR-10 range select bypassed the sequencer | range_in latched at start | tests/seq (range_in toggled mid-pulse), seq_rtl rows; seq_cosim (range_in toggled at 100, 160, 220 us) | met: 0 failures of 6805 checks (1000-cycle short) and 925 (20-cycle); seq_cosim rng stays 1.2 V at every probe |
| DR-11 losing VDDL leaves the bridge undefined | every shifter low with VDDL off; low is safe | powerup (VDDL off; VDDL 50 us late), rows powerup_* | met: SN and SP gates below 33 nV, no driver current (<= 4e-5 uA); the electrode's own 1 V discharges through the tops (ie_max 756-778 uA); the missing-clock watchdog is not built |
| R2-1 anodic start pushes E2 towards VDD + 1 V | start each phase with the sinking half-bridge's switches both on; a row on e_max_v and e_min_v | pre-phases (rtl/jasmine_seq.sv, cells/hbridge.sp); rows electrode_high, electrode_low on channel_hi | fixed: see DR-1's figures |
| R2-2 short of no minimum length | fixed short of about 1 ms after every pulse and after reset, busy high | rtl/jasmine_seq.sv SHORT_CYC = 1000; tests/seq cases (start during the short after a pulse and after reset refused, busy high for the whole short) | fixed |
| R2-3 loop benches' .nodeset does not hold Ch | tie held nodes through ~10 MOhm to their auto-zero values; check held voltages and current | benches/loop.inc; rows held_hi, held_lo | fixed: held nodes move at most 0.027 mV (ff_hot) |
| R2-4 offset bench stops before the anodic phase | run cathodic, gap and anodic; report the larger end | benches/offset.sp | already handled: the bench runs both phases and the gap and reports the larger of the two phase ends |

## The high range's error split into its budget terms

`signoff sim signoff/jasmine.toml budget_hi --corner C --samples 10`
(schematic, each term on its own block, 10 fixed-seed samples; sigma of the
samples, and the nominal run's value):

| term | budget | tt sigma | ss_cold sigma | ff_hot sigma | tt nominal |
|---|---|---|---|---|---|
| mirror ratio, ISET to R1 | 0.6 % | 0.178 % | 0.199 % | 0.163 % | 0.026 % |
| R1/R2hi ratio | 0.3 % | 0.045 % | 0.045 % | 0.045 % | 0.000 % |
| offset (held state, auto-zero operating point) | 0.15 % | 0.00004 % | 0.00005 % | 0.00016 % | 0.0002 % |
| finite loop gain (100/T at 10 Hz) | 0.1 % | 0.0012 % | 0.0011 % | 0.0014 % | 0.0013 % |

Three sigma of the mirror term (0.53 % at tt) is inside its 0.6 % line; the
sum of the terms spreads with sigma 0.20 % at tt, and channel_hi under
mismatch reads at most 0.39 % (hi_error). The offset term here is the
operating point's; the transient's residual offset, charge injection and
droop included, is the offset bench's (at most 11.9 uV, 0.006 %).
