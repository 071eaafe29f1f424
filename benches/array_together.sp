* array_together: four 1 mA biphasic pulses at once, one bias_gen, VDD through 1 Ohm
.param rhi=1 iset=10u
.include benches/array.inc

* --- starts: every channel at 30 us, as in channel_hi
VSTA0 start_s0 0 PWL(0 0 30u 0 30.001u {vddl} 33u {vddl} 33.001u 0)
VSTA1 start_s1 0 PWL(0 0 30u 0 30.001u {vddl} 33u {vddl} 33.001u 0)
VSTA2 start_s2 0 PWL(0 0 30u 0 30.001u {vddl} 33u {vddl} 33.001u 0)
VSTA3 start_s3 0 PWL(0 0 30u 0 30.001u {vddl} 33u {vddl} 33.001u 0)

* --- nominal current, for the measurement
RNOM nom 0 {20000/(200*rhi + 2000*(1-rhi))}
RSETV setv 0 {iset}

.control
set num_threads=1
let inomv = @rnom[resistance]*@rsetv[resistance]
set inom = "$&inomv"
* largest step 50 ns as in channel.inc; the run ends 1.5 us into the short
tran 10n 268u 0 50n uic

* --- columns of tools/array_measure.py
let idd = -i(vdd)
let iddl = -i(vddl)
let ie0 = i(vie0)
let ie1 = i(vie1)
let ie2 = i(vie2)
let ie3 = i(vie3)
let idrv0 = v(xa.xs0.r2hi)/200 + v(xa.xs0.r2lo)/2000
let idrv1 = v(xa.xs1.r2hi)/200 + v(xa.xs1.r2lo)/2000
let idrv2 = v(xa.xs2.r2hi)/200 + v(xa.xs2.r2lo)/2000
let idrv3 = v(xa.xs3.r2hi)/200 + v(xa.xs3.r2lo)/2000
let inom = $inom + 0*time
set wr_singlescale
set wr_vecnames
wrdata array.dat time ie0 idrv0 v(e1_0) v(e2_0) v(n1_0) v(n2_0) v(p1_0) v(p2_0) ie1 idrv1 v(e1_1) v(e2_1) v(n1_1) v(n2_1) v(p1_1) v(p2_1) ie2 idrv2 v(e1_2) v(e2_2) v(n1_2) v(n2_2) v(p1_2) v(p2_2) ie3 idrv3 v(e1_3) v(e2_3) v(n1_3) v(n2_3) v(p1_3) v(p2_3) idd iddl inom
.endc
.end
