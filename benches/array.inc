* array.inc: the array on its bench supply, four electrodes and four sequencers
* set by the including deck: each channel's start source (VSTA0-VSTA3 on start_s0-start_s3),
* the run and its figures. The run starts from rest (uic), as channel.inc's does.
.include cells/array4.sp
.model array_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/array_seq_bench.vvp"]
.option method=gear reltol=1e-4
* KLU is faster than SPARSE on the four channels' matrix; nothing here runs .noise
.option klu

* --- supplies and bias currents, ramped up over the first 1 us; VDD through 1 Ohm,
* which the four channels share
VDD vdds 0 PWL(0 0 1u {vdd})
RVDD vdds vdd 1
VDDL vddl 0 PWL(0 0 1u {vddl})
IB vdd ibias PWL(0 0 1u 10u)
RBSH vdd ibias 100Meg
IS0 iset0 0 PWL(0 0 1u {iset})
RSSH0 iset0 0 1G
IS1 iset1 0 PWL(0 0 1u {iset})
RSSH1 iset1 0 1G
IS2 iset2 0 PWL(0 0 1u {iset})
RSSH2 iset2 0 1G
IS3 iset3 0 PWL(0 0 1u {iset})
RSSH3 iset3 0 1G

* --- the array
Xa vdd 0 vddl ibias
+ iset0 e1_0 e2_0 azs0 azi0 drv0 p1_0 p2_0 n1_0 n2_0 rng0
+ iset1 e1_1 e2_1 azs1 azi1 drv1 p1_1 p2_1 n1_1 n2_1 rng1
+ iset2 e1_2 e2_2 azs2 azi2 drv2 p1_2 p2_2 n1_2 n2_2 rng2
+ iset3 e1_3 e2_3 azs3 azi3 drv3 p1_3 p2_3 n1_3 n2_3 rng3
+ array4

* --- electrodes (bench model): 1 kOhm in series with 100 nF, shunted by 1 MOhm; VIEk
* measures the current from E1 into each
VIE0 e1_0 e1m0 0
RE0 e1m0 ec0 1k
CE0 ec0 e2_0 100n
RES0 e1m0 e2_0 1Meg
VIE1 e1_1 e1m1 0
RE1 e1m1 ec1 1k
CE1 ec1 e2_1 100n
RES1 e1m1 e2_1 1Meg
VIE2 e1_2 e1m2 0
RE2 e1m2 ec2 1k
CE2 ec2 e2_2 100n
RES2 e1m2 e2_2 1Meg
VIE3 e1_3 e1m3 0
RE3 e1m3 ec3 1k
CE3 ec3 e2_3 100n
RES3 e1m3 e2_3 1Meg

* --- four sequencers in one d_cosim (benches/array_seq.sv), the bench build of the
* short; inputs at vddl/2, outputs through the kit's smallest buffer as in seq_drive.inc
VCLK clk_s 0 PULSE(0 {vddl} 0.5u 1n 1n 499n 1u)
VRST rst_s 0 PWL(0 0 2u 0 2.001u {vddl})
RCLK clk_s clk 1k
RRST rst_s rst_n 1k

VRIN0 range_s0 0 {vddl*rhi}
RRIN0 range_s0 range_in0 1k
RSTA0 start_s0 start0 1k
VRIN1 range_s1 0 {vddl*rhi}
RRIN1 range_s1 range_in1 1k
RSTA1 start_s1 start1 1k
VRIN2 range_s2 0 {vddl*rhi}
RRIN2 range_s2 range_in2 1k
RSTA2 start_s2 start2 1k
VRIN3 range_s3 0 {vddl*rhi}
RRIN3 range_s3 range_in3 1k
RSTA3 start_s3 start3 1k

aseq_in [%vd(clk 0) %vd(rst_n 0) %vd(start0 0) %vd(range_in0 0) %vd(start1 0) %vd(range_in1 0) %vd(start2 0) %vd(range_in2 0) %vd(start3 0) %vd(range_in3 0)]
+ [d_clk d_rst_n d_start0 d_range_in0 d_start1 d_range_in1 d_start2 d_range_in2 d_start3 d_range_in3] array_adc
.model array_adc adc_bridge in_low={vddl/2} in_high={vddl/2}

aseq [d_clk d_rst_n d_start0 d_range_in0 d_start1 d_range_in1 d_start2 d_range_in2 d_start3 d_range_in3]
+ [d_azs0 d_azi0 d_drv0 d_p1_0 d_p2_0 d_n1_0 d_n2_0 d_rng0 d_busy0 d_azs1 d_azi1 d_drv1 d_p1_1 d_p2_1 d_n1_1 d_n2_1 d_rng1 d_busy1
+ d_azs2 d_azi2 d_drv2 d_p1_2 d_p2_2 d_n1_2 d_n2_2 d_rng2 d_busy2 d_azs3 d_azi3 d_drv3 d_p1_3 d_p2_3 d_n1_3 d_n2_3 d_rng3 d_busy3] array_rtl

aseq_out [d_azs0 d_azi0 d_drv0 d_p1_0 d_p2_0 d_n1_0 d_n2_0 d_rng0 d_busy0 d_azs1 d_azi1 d_drv1 d_p1_1 d_p2_1 d_n1_1 d_n2_1 d_rng1 d_busy1
+ d_azs2 d_azi2 d_drv2 d_p1_2 d_p2_2 d_n1_2 d_n2_2 d_rng2 d_busy2 d_azs3 d_azi3 d_drv3 d_p1_3 d_p2_3 d_n1_3 d_n2_3 d_rng3 d_busy3]
+ [a_azs0 a_azi0 a_drv0 a_p1_0 a_p2_0 a_n1_0 a_n2_0 a_rng0 a_busy0 a_azs1 a_azi1 a_drv1 a_p1_1 a_p2_1 a_n1_1 a_n2_1 a_rng1 a_busy1
+ a_azs2 a_azi2 a_drv2 a_p1_2 a_p2_2 a_n1_2 a_n2_2 a_rng2 a_busy2 a_azs3 a_azi3 a_drv3 a_p1_3 a_p2_3 a_n1_3 a_n2_3 a_rng3 a_busy3] array_dac
.model array_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n

xb_azs0 azs0 a_azs0 vddl 0 sg13g2_buf_1
xb_azi0 azi0 a_azi0 vddl 0 sg13g2_buf_1
xb_drv0 drv0 a_drv0 vddl 0 sg13g2_buf_1
xb_p1_0 p1_0 a_p1_0 vddl 0 sg13g2_buf_1
xb_p2_0 p2_0 a_p2_0 vddl 0 sg13g2_buf_1
xb_n1_0 n1_0 a_n1_0 vddl 0 sg13g2_buf_1
xb_n2_0 n2_0 a_n2_0 vddl 0 sg13g2_buf_1
xb_rng0 rng0 a_rng0 vddl 0 sg13g2_buf_1
xb_busy0 busy0 a_busy0 vddl 0 sg13g2_buf_1
xb_azs1 azs1 a_azs1 vddl 0 sg13g2_buf_1
xb_azi1 azi1 a_azi1 vddl 0 sg13g2_buf_1
xb_drv1 drv1 a_drv1 vddl 0 sg13g2_buf_1
xb_p1_1 p1_1 a_p1_1 vddl 0 sg13g2_buf_1
xb_p2_1 p2_1 a_p2_1 vddl 0 sg13g2_buf_1
xb_n1_1 n1_1 a_n1_1 vddl 0 sg13g2_buf_1
xb_n2_1 n2_1 a_n2_1 vddl 0 sg13g2_buf_1
xb_rng1 rng1 a_rng1 vddl 0 sg13g2_buf_1
xb_busy1 busy1 a_busy1 vddl 0 sg13g2_buf_1
xb_azs2 azs2 a_azs2 vddl 0 sg13g2_buf_1
xb_azi2 azi2 a_azi2 vddl 0 sg13g2_buf_1
xb_drv2 drv2 a_drv2 vddl 0 sg13g2_buf_1
xb_p1_2 p1_2 a_p1_2 vddl 0 sg13g2_buf_1
xb_p2_2 p2_2 a_p2_2 vddl 0 sg13g2_buf_1
xb_n1_2 n1_2 a_n1_2 vddl 0 sg13g2_buf_1
xb_n2_2 n2_2 a_n2_2 vddl 0 sg13g2_buf_1
xb_rng2 rng2 a_rng2 vddl 0 sg13g2_buf_1
xb_busy2 busy2 a_busy2 vddl 0 sg13g2_buf_1
xb_azs3 azs3 a_azs3 vddl 0 sg13g2_buf_1
xb_azi3 azi3 a_azi3 vddl 0 sg13g2_buf_1
xb_drv3 drv3 a_drv3 vddl 0 sg13g2_buf_1
xb_p1_3 p1_3 a_p1_3 vddl 0 sg13g2_buf_1
xb_p2_3 p2_3 a_p2_3 vddl 0 sg13g2_buf_1
xb_n1_3 n1_3 a_n1_3 vddl 0 sg13g2_buf_1
xb_n2_3 n2_3 a_n2_3 vddl 0 sg13g2_buf_1
xb_rng3 rng3 a_rng3 vddl 0 sg13g2_buf_1
xb_busy3 busy3 a_busy3 vddl 0 sg13g2_buf_1

* --- saved nodes
.save i(vdd) i(vddl) i(vie0) v(e1_0) v(e2_0) v(n1_0) v(n2_0) v(p1_0) v(p2_0) v(xa.xs0.r2hi) v(xa.xs0.r2lo) i(vie1) v(e1_1) v(e2_1) v(n1_1) v(n2_1) v(p1_1) v(p2_1) v(xa.xs1.r2hi) v(xa.xs1.r2lo)
.save i(vie2) v(e1_2) v(e2_2) v(n1_2) v(n2_2) v(p1_2) v(p2_2) v(xa.xs2.r2hi) v(xa.xs2.r2lo) i(vie3) v(e1_3) v(e2_3) v(n1_3) v(n2_3) v(p1_3) v(p2_3) v(xa.xs3.r2hi) v(xa.xs3.r2lo)
