# Review table

One line for each finding of the plan's design review (DR-1 to DR-11) and of
its second review (R2-1 to R2-4): the bench, test or run that shows it and its
state now. Figures: `signoff run signoff/jasmine.toml` of 2026-12-24, 21:47 UTC
(verdict OPEN), unless a line names another run; all on the schematic.

| finding | what it asks | shown by | state |
|---|---|---|---|
| DR-1 gap held one terminal up while the other floated above VDD | all four switches open in the gap; imbalance over the whole pulse; e_min_v, e_max_v | channel_hi (imbalance from the pre-cathodic start to the short, gap included; rows electrode_high, electrode_low) | met: imbalance 0.014 / 0.012 / 0.020 % (tt / ss_cold / ff_hot); e_max_v 3.380 / 3.078 / 3.678 V, margin to VDD + 0.3 V at least 0.220 V; e_min_v >= 0 V |
| DR-2 gate park held the amplifier output in auto-zero | series switch amp -> gate, only the gate parked; nulling loop from the free output | loop_az in the auto-zero state (drv = 0); offset | met: pm_autozero >= 88.8 deg, crossover 47-61 kHz (tt, -40/85 C); vos_res_uv worst 5.6 uV of 30 samples. The nulling loop also runs in the short and idle (the amplifier is free there) |
| DR-3 cold cathodic start against warm anodic start | both phases start from one state | channel_hi qstart_cath_nc, qstart_anod_nc; channel_lo settle_us | met: start-up charge 0.0102 / 0.0065 nC at tt (schematic); both phases now start from a pre-phase whose current is already settled, settle_us 0.015 us (hi), 0.022 us (lo) |
| DR-4 switch hand-overs at the clock's pace | order and overlap from the bridge's drivers within 50 ns | hbridge_order at every corner (rows bridge_no_overlap, bridge_bbm, bridge_mbb_cathodic, bridge_mbb_anodic, bridge_order); channel_hi e_min_v, e_max_v | met: no top/bottom overlap; break-before-make 7.1-7.7 ns; tops' make-before-break 5.3-7.7 ns; no order violation |
| DR-5 ISET shunt of 100 MOhm | 1 GOhm shunt on ISET in every bench | every deck (RSSH 1G); channel_lo | met: lo_error 0.34 / 0.23 / 0.67 %; the shunt sweep for the datasheet is not built yet |
| DR-6 loop benches had no operating point with the phase current | resistive loads 1 k and 2.2 k, ISET 1 and 10 uA, worst margin | loop_hi, loop_lo (each prints the delivered-current error and held voltages of every case) | met: pm_hi >= 79.1 deg, pm_lo >= 75.6 deg (ff_hot, -40 C) |
| DR-7 R2lo as one unit | R2lo 2 x 2 units | cells/res_array.sp; lo_error; budget_hi ratio term | met: `make mismatch RANGE=lo` (10 samples a corner) reads at most 0.97 / 0.95 / 1.24 % (tt / ss_cold / ff_hot) |
| DR-8 CI time had no budget | bench times on one core in the README; decks end 10 us into the short | README's bench time table; CI wall time | see the README's table |
| DR-9 noise sampled onto Ch | nulling loop near 100 kHz; noise from .noise, labelled an estimate | az_noise at every corner (row sampled_noise, the budget's 20 uV line) | met after a redesign (docs/failures.md): estimate 15.4 / 12.7 / 17.7 uV rms at the input (`signoff sim signoff/jasmine.toml az_noise` at each corner, after its ties were set to 10 MOhm), with the nulling loop at 47-61 kHz |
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
| mirror ratio, ISET to R1 | 0.6 % | 0.163 % | 0.182 % | 0.149 % | 0.026 % |
| R1/R2hi ratio | 0.3 % | 0.060 % | 0.060 % | 0.060 % | 0.000 % |
| offset (held state, auto-zero operating point) | 0.15 % | 0.00002 % | 0.00003 % | 0.00004 % | 0.0001 % |
| finite loop gain (100/T at 10 Hz) | 0.1 % | 0.0015 % | 0.0014 % | 0.0016 % | 0.0012 % |

Three sigma of the mirror term (0.55 % at ss_cold) is inside its 0.6 % line,
and of the ratio term (0.18 %) inside its 0.3 %; the sum of the terms
spreads with sigma 0.16 % at tt, and channel_hi under mismatch reads at most
0.39 % (hi_error). The offset term here is the operating point's; the
transient's residual offset, charge injection and droop included, is the
offset bench's (at most 5.6 uV, 0.003 %). With auto-zero never run
(offset_raw, 10 samples a corner) the offset spreads with sigma 549-607 uV.
