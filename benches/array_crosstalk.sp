* array_crosstalk: channel 0's cathodic charge with the others idle, then while they switch
.param rhi=1 iset=10u
.include benches/array.inc

* --- starts
* Channel 0 pulses twice (cathodic 56.5-156.5 us and 318.5-418.5 us); the others stay idle
* through the first pulse. In the second, azs falls at 313.5 us (the hold) and the hand-over
* is at 318.5 us. Channel 1 starts 1 us before channel 0, so its pre-cathodic entry falls on
* the hold; channel 2 starts 4 us after, so its entry falls on the hand-over; channel 3 ends
* its cathodic phase 70 us into channel 0's and enters its pre-anodic phase 6 us later.
VSTA0 start_s0 0 PWL(0 0 30u 0 30.001u {vddl} 33u {vddl} 33.001u 0 292u 0 292.001u {vddl} 295u {vddl} 295.001u 0)
VSTA1 start_s1 0 PWL(0 0 291u 0 291.001u {vddl} 294u {vddl} 294.001u 0)
VSTA2 start_s2 0 PWL(0 0 296u 0 296.001u {vddl} 299u {vddl} 299.001u 0)
VSTA3 start_s3 0 PWL(0 0 262u 0 262.001u {vddl} 265u {vddl} 265.001u 0)

* --- nominal current, for the measurement
RNOM nom 0 {20000/(200*rhi + 2000*(1-rhi))}
RSETV setv 0 {iset}

.control
set num_threads=1
let inomv = @rnom[resistance]*@rsetv[resistance]
set inom = "$&inomv"
* one run, ending 1.5 us after channel 0's second cathodic phase
tran 10n 420u 0 50n uic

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
