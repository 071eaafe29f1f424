* channel.inc: one biphasic pulse of the whole channel, the sequencer in the loop
* set by the including deck: rhi, iset, rser, cel, rcel (1 TOhm: none; 1 mOhm: a resistive load)
.include cells/channel.sp
.include benches/seq_drive.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jasmine_seq_bench.vvp"]
.option method=gear reltol=1e-4
* KLU is faster than SPARSE on this matrix; nothing here runs .noise
.option klu
* supplies and bias currents ramp up over the first 1 us
* The run starts from rest (uic): until the sequencer's first clock edge its outputs are
* unknown (mid-rail), which gives no operating point. The bench build's 20 us short after
* reset lets bias and loop settle before the pulse.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vddl 0 PWL(0 0 1u {vddl})
IB vdd ibias PWL(0 0 1u 10u)
RBSH vdd ibias 100Meg
IS iset 0 PWL(0 0 1u {iset})
RSSH iset 0 1G
Xch vdd vddl 0 ibias iset e1 e2 azs azi drv p1 p2 n1 n2 rng channel
* electrode (bench model): rser in series with cel, shunted by 1 MOhm;
* VIE measures the current from E1 into it
VIE e1 e1m 0
RE e1m ec {rser}
CE ec e2 {cel}
RCE ec e2 {rcel}
RES e1m e2 1Meg
* sequencer and its kit buffers
Xseq vddl 0 clk rst_n start range_in azs azi drv p1 p2 n1 n2 rng busy seq_drive
VCLK clk_s 0 PULSE(0 {vddl} 0.5u 1n 1n 499n 1u)
VRST rst_s 0 PWL(0 0 2u 0 2.001u {vddl})
VSTA start_s 0 PWL(0 0 30u 0 30.001u {vddl} 33u {vddl} 33.001u 0)
VRIN range_s 0 {vddl*rhi}
RCLK clk_s clk 1k
RRST rst_s rst_n 1k
RSTA start_s start 1k
RRIN range_s range_in 1k
* nominal current, for the measurement
RNOM nom 0 {20000/(200*rhi + 2000*(1-rhi))}
RSETV setv 0 {iset}
* the supply's value, for the electrode's margins to the rails
RVP vp 0 {vdd}
.save v(e1) v(e2) v(n1) v(n2) v(p1) v(p2) i(vie) i(vdd) i(vddl) v(xch.xs.r2hi) v(xch.xs.r2lo)
.control
set num_threads=1
let inomv = @rnom[resistance]*@rsetv[resistance]
set inom = "$&inomv"
* largest step 50 ns: the current loop crosses at 0.3-1 MHz (loop_hi); the run ends
* 1.5 us into the short, where the imbalance's integral stops
tran 10n 268u 0 50n uic
let idd = -i(vdd)
let iddl = -i(vddl)
let ie = i(vie)
* the driver's current through R2, nominal values; the other range's R2 carries none
let idrv = v(xch.xs.r2hi)/200 + v(xch.xs.r2lo)/2000
let inom = $inom + 0*time
set wr_singlescale
set wr_vecnames
* electrode margin to vdd + 0.3 V, positive when inside; the one to vss - 0.3 V is
* measured from 30 us on by the post step
let e_hi_margin_v = @rvp[resistance] + 0.3 - max(vecmax(v(e1)), vecmax(v(e2)))
print e_hi_margin_v
wrdata channel.dat time ie idrv v(e1) v(e2) v(n1) v(n2) v(p1) v(p2) idd iddl inom
.endc
