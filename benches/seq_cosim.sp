seq_cosim: the sequencer in co-simulation, measured at its buffered outputs
* Expected (us): reset_short_us 21.3, start_lat_us 2.4, az_us 20, azs_lead_us 1, prec_us 4,
* cath_us 100, gap_us 6, prea_us 4, anod_us 100, interphase_us 10; rng_taken 1, rng_moved 0,
* pulse_count 1 (the start at 200.1 us falls in the anodic phase and is dropped); mid_ns a few ns.

.param vddl=1.2
.include benches/seq_drive.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jasmine_seq_bench.vvp"]

Vddl vddl 0 {vddl}

* Logic sources: 1 ns edges, 1 kOhm source resistance, 50 fF of pin and wire.
Vclk clk_s 0 PULSE(0 {vddl} 0.5u 1n 1n 0.499u 1u)
Rclk clk_s clk 1k
Cclk clk 0 50f
Vrst rst_s 0 PWL(0 0 2.2u 0 2.201u {vddl})
Rrst rst_s rst_n 1k
Crst rst_n 0 50f
Vstart start_s 0 PWL(0 0 30.1u 0 30.101u {vddl} 30.4u {vddl} 30.401u 0
+ 200.1u 0 200.101u {vddl} 200.4u {vddl} 200.401u 0)
Rstart start_s start 1k
Cstart start 0 50f
Vrange range_s 0 PWL(0 0 5u 0 5.001u {vddl} 100u {vddl} 100.001u 0 160u 0 160.001u {vddl}
+ 220u {vddl} 220.001u 0)
Rrange range_s range_in 1k
Crange range_in 0 50f

Xseq vddl 0 clk rst_n start range_in azs azi drv p1 p2 n1 n2 rng busy seq_drive

* Each output loaded as by a level shifter's input and its wire.
Cazs azs 0 20f
Cazi azi 0 20f
Cdrv drv 0 20f
Cp1 p1 0 20f
Cp2 p2 0 20f
Cn1 n1 0 20f
Cn2 n2 0 20f
Crng rng 0 20f
Cbusy busy 0 20f

.save v(vddl) v(rst_n) v(start) v(azs) v(azi) v(drv) v(p1) v(p2) v(n1) v(n2) v(rng) v(busy)

.control
set num_threads=1
tran 2n 277u 0 50n
let th = 0.5 * v(vddl)[0]
let lo = 0.1 * v(vddl)[0]
let hi = 0.9 * v(vddl)[0]
* Two controls high at once, each pair in one state only
let prec = (v(p2) gt th) * (v(n1) gt th)
let cath = (v(p1) gt th) * (v(n1) gt th)
let gap = (v(p1) gt th) * (v(azi) gt th)
let prea = (v(p1) gt th) * (v(n2) gt th)
let anod = (v(p2) gt th) * (v(n2) gt th)
meas tran t_rst when v(rst_n)=th rise=1
meas tran t_idle when v(busy)=th fall=1
meas tran t_start when v(start)=th rise=1
meas tran t_busy when v(busy)=th rise=1 td=10u
meas tran t_azi_off when v(azi)=th fall=1
meas tran t_azs_off when v(azs)=th fall=1
meas tran t_prec_on when prec=0.5 rise=1
meas tran t_prec_off when prec=0.5 fall=1
meas tran t_cath_on when cath=0.5 rise=1
meas tran t_cath_off when cath=0.5 fall=1
meas tran t_gap_on when gap=0.5 rise=1
meas tran t_gap_off when gap=0.5 fall=1
meas tran t_prea_on when prea=0.5 rise=1
meas tran t_prea_off when prea=0.5 fall=1
meas tran t_anod_on when anod=0.5 rise=1
meas tran t_anod_off when anod=0.5 fall=1
* Before the first clock edge Icarus has reported no output: all read the digital nodes' start, 0.
meas tran early_v max v(busy) from=0 to=0.45u
meas tran rng_hi max v(rng) from=34u to=277u
meas tran rng_lo min v(rng) from=34u to=277u
meas tran rng_mid find v(rng) at=100u
* Pulses run: time spent in pre-cathodic over its 4 us (azi and azs are high in the short and
* idle too, where the nulling loop runs, so auto-zero is counted from acceptance).
meas tran prec_n integ prec from=30u to=277u
* Time that any output spends between 10% and 90% of vddl.
let mid = ((v(azs) gt lo) * (v(azs) lt hi)) + ((v(azi) gt lo) * (v(azi) lt hi))
let mid = mid + ((v(drv) gt lo) * (v(drv) lt hi)) + ((v(p1) gt lo) * (v(p1) lt hi))
let mid = mid + ((v(p2) gt lo) * (v(p2) lt hi)) + ((v(n1) gt lo) * (v(n1) lt hi))
let mid = mid + ((v(n2) gt lo) * (v(n2) lt hi)) + ((v(rng) gt lo) * (v(rng) lt hi))
let mid = mid + ((v(busy) gt lo) * (v(busy) lt hi))
meas tran mid_s integ mid from=0.6u to=277u
let reset_short_us = (t_idle - t_rst) * 1e6
let start_lat_us = (t_busy - t_start) * 1e6
let az_us = (t_azi_off - t_busy) * 1e6
let azs_lead_us = (t_azi_off - t_azs_off) * 1e6
let prec_us = (t_prec_off - t_prec_on) * 1e6
let cath_us = (t_cath_off - t_cath_on) * 1e6
let gap_us = (t_gap_off - t_gap_on) * 1e6
let prea_us = (t_prea_off - t_prea_on) * 1e6
let anod_us = (t_anod_off - t_anod_on) * 1e6
let interphase_us = (t_anod_on - t_cath_off) * 1e6
let rng_taken = rng_mid gt th
let rng_moved = (rng_hi - rng_lo) gt th
let pulse_count = floor(prec_n / 4e-6 + 0.5)
let mid_ns = mid_s * 1e9
print reset_short_us start_lat_us az_us azs_lead_us prec_us cath_us gap_us prea_us anod_us
print interphase_us
print rng_taken rng_moved pulse_count mid_ns
.endc
.end
