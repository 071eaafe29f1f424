* hbridge_order: switch order of the H-bridge through one pulse, driven by the core and out_driver
* Every control comes from 1.2 V logic through a kit buffer and a level shifter, as in the
* channel; the order is judged on the switches' currents (tools/jasmine_measure.py bridge).
.param iset=10u
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/core.sp
.option method=gear reltol=1e-4
* KLU is faster than SPARSE on this matrix; nothing here runs .noise
.option klu
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
IB vdd ibias 10u
RBSH vdd ibias 100Meg
IS iset 0 {iset}
RSSH iset 0 1G
Xb vdd 0 ibias pb pbc nb nbc bias_gen
Xc vdd 0 iset sense amp r2hi r2lo azs_h azsb_h azi_h azib_h pb pbc nb nbc core
Xd vdd 0 amp sink r2hi r2lo sense drv_h drvb_h rng_h rngb_h out_driver
XLp1 vdd vddl 0 p1 p1_h p1b_h levelshift
XLp2 vdd vddl 0 p2 p2_h p2b_h levelshift
XLn1 vdd vddl 0 n1 n1_h n1b_h levelshift
XLn2 vdd vddl 0 n2 n2_h n2b_h levelshift
Xbr vdd 0 e1 e2 sink p1_h p2_h n1b_h n2b_h hbridge
XLazs vdd vddl 0 azs azs_h azsb_h levelshift
XLazi vdd vddl 0 azi azi_h azib_h levelshift
XLdrv vdd vddl 0 drv drv_h drvb_h levelshift
XLrng vdd vddl 0 rng rng_h rngb_h levelshift

* --- electrode model, current from e1 measured through VIE
VIE e1 ea 0
RE ea eb 1k
CE eb e2 100n
RSH ea e2 1Meg

* --- the pulse (us): auto-zero 0-20 (azs to 19), pre-cathodic 20-24, cathodic 24-124,
* gap 124-130, pre-anodic 130-134, anodic 134-244, short 244-250; 1.2 V levels, 1 ns
* edges, through kit buffers
* The anodic phase is 10 us longer than the cathodic: the electrode ends it at -0.1 V,
* so SP2 carries about 0.1 mA when it closes at the short, and its closing shows on its
* current.
VAZS azss 0 PWL(0 {vddl} 19u {vddl} 19.001u 0 244u 0 244.001u {vddl})
VAZI azis 0 PWL(0 {vddl} 20u {vddl} 20.001u 0 124u 0 124.001u {vddl} 130u {vddl} 130.001u 0
+ 244u 0 244.001u {vddl})
VDRV drvs 0 PWL(0 0 20u 0 20.001u {vddl} 124u {vddl} 124.001u 0 130u 0 130.001u {vddl}
+ 244u {vddl} 244.001u 0)
VRNG rngs 0 {vddl}
VP1 p1s 0 PWL(0 0 24u 0 24.001u {vddl} 134u {vddl} 134.001u 0)
VP2 p2s 0 PWL(0 0 20u 0 20.001u {vddl} 24u {vddl} 24.001u 0 134u 0 134.001u {vddl}
+ 244u {vddl} 244.001u 0)
VN1 n1s 0 PWL(0 0 20u 0 20.001u {vddl} 124u {vddl} 124.001u 0)
VN2 n2s 0 PWL(0 0 130u 0 130.001u {vddl} 244u {vddl} 244.001u 0)
XBAZS azs azss vddl 0 sg13g2_buf_1
XBAZI azi azis vddl 0 sg13g2_buf_1
XBDRV drv drvs vddl 0 sg13g2_buf_1
XBRNG rng rngs vddl 0 sg13g2_buf_1
XBP1 p1 p1s vddl 0 sg13g2_buf_1
XBP2 p2 p2s vddl 0 sg13g2_buf_1
XBN1 n1 n1s vddl 0 sg13g2_buf_1
XBN2 n2 n2s vddl 0 sg13g2_buf_1
* nominal current ISET * R1/R2, for the measurement
RNOM nom 0 {iset*100}

* --- the switches' channel currents, for the order figures
* The extracted bridge has each switch as its fingers, under numbered names, so
* a replica of each switch sits at its gate's and the ports' voltages, copied
* by ideal sources that load nothing. Its current is the switch's but for the
* wiring between the ports and the fingers, a few mV at 1 mA (bridge_drop).
ERSP1G rsp1g 0 xbr.gp1 0 1
ERSP2G rsp2g 0 xbr.gp2 0 1
ERSN1G rsn1g 0 xbr.gn1 0 1
ERSN2G rsn2g 0 xbr.gn2 0 1
ERE1 re1 0 e1 0 1
ERE2 re2 0 e2 0 1
ERVDD rvdd 0 vdd 0 1
ERSINK rsink 0 sink 0 1
XRSP1 re1 rsp1g rvdd rvdd sg13_hv_pmos w=64u l=0.4u ng=8
XRSP2 re2 rsp2g rvdd rvdd sg13_hv_pmos w=64u l=0.4u ng=8
XRSN1 re1 rsn1g rsink 0 sg13_hv_nmos w=32u l=0.45u ng=4
XRSN2 re2 rsn2g rsink 0 sg13_hv_nmos w=32u l=0.45u ng=4

* --- static bridge in the cathodic state, sink at 0.55 V (compliance)
* 0-50 us no current: leakage of SP1 and SN2 into sink, read at VSK; from
* 50 us 1 mA through SP2 and SN1, their drops at the compliance point
VHI hi 0 {vddl}
XSP1 sp1 hi vddl 0 sg13g2_buf_1
XSP2 sp2 0 vddl 0 sg13g2_buf_1
XSN1 sn1 hi vddl 0 sg13g2_buf_1
XSN2 sn2 0 vddl 0 sg13g2_buf_1
XLSP1 vdd vddl 0 sp1 sp1_h sp1b_h levelshift
XLSP2 vdd vddl 0 sp2 sp2_h sp2b_h levelshift
XLSN1 vdd vddl 0 sn1 sn1_h sn1b_h levelshift
XLSN2 vdd vddl 0 sn2 sn2_h sn2b_h levelshift
XL vdd 0 el e2l skl sp1_h sp2_h sn1b_h sn2b_h hbridge
VSK skl 0 0.55
IE2 e2l 0 PWL(0 0 50u 0 51u 1m)
IEL vdd el PWL(0 0 50u 0 51u 1m)

* --- one level shifter alone, on its own supply for its current
VDDS vdds 0 {vdd}
VLS lss 0 PWL(0 0 50u 0 50.001u {vddl} 150u {vddl} 150.001u 0)
XBLS lsi lss vddl 0 sg13g2_buf_1
XLS vdds vddl 0 lsi lso lsob levelshift
CLSO lso 0 10f
CLSOB lsob 0 10f

.save v(vdd) v(vddl) v(vdds) v(e1) v(e2) v(n1) v(n2) v(p1) v(p2) v(xbr.gp2)
+ i(vie) i(vsk) v(el) v(e2l) v(lsi) v(lso) v(lsob) i(vdds)
+ @n.xrsp1.nsg13_hv_pmos[ids] @n.xrsp2.nsg13_hv_pmos[ids]
+ @n.xrsn1.nsg13_hv_nmos[ids] @n.xrsn2.nsg13_hv_nmos[ids]
.control
set num_threads=1
let inomv = @rnom[resistance]
set inom = "$&inomv"
* largest step 200 ns: every edge is a control's breakpoint, and a 50 ns step
* gave the same order, overlap and drop figures and took 1.7 times as long
tran 1n 250u 0 200n

* switch currents and controls for the order figures
let isp1 = @n.xrsp1.nsg13_hv_pmos[ids]
let isp2 = @n.xrsp2.nsg13_hv_pmos[ids]
let isn1 = @n.xrsn1.nsg13_hv_nmos[ids]
let isn2 = @n.xrsn2.nsg13_hv_nmos[ids]
let inom = $inom + 0*time
set wr_singlescale
set wr_vecnames
wrdata bridge.dat time isp1 isp2 isn1 isn2 v(n1) v(n2) v(p1) v(p2) inom

meas tran e1_min min v(e1)
meas tran e1_max max v(e1)
meas tran e2_min min v(e2)
meas tran e2_max max v(e2)
let e_min_v = (e1_min + e2_min - abs(e1_min - e2_min))/2
let e_max_v = (e1_max + e2_max + abs(e1_max - e2_max))/2

* electrode current over each phase's last 10 us, anodic positive
meas tran ic avg i(vie) from=114u to=124u
meas tran ia avg i(vie) from=234u to=244u
let i_cath_ma = -1e3*ic
let i_anod_ma = 1e3*ia

* gap: SP2 held on, and the electrode current from 0.5 us after the cathodic end
let sp2 = v(vdd) - v(xbr.gp2)
meas tran sp2_gap_min_v min sp2 from=124u to=130u
let iea = abs(i(vie))
meas tran gap_i_pk max iea from=124.5u to=134u
let gap_i_max_ua = 1e6*gap_i_pk

* static bridge: drops and leakage
let vsp = v(vdd) - v(e2l)
let vsn = v(el) - 0.55
meas tran dsp avg vsp from=60u to=100u
meas tran dsn avg vsn from=60u to=100u
let sp_drop_mv = 1e3*dsp
let sn_drop_mv = 1e3*dsn
meas tran il avg i(vsk) from=30u to=50u
let leak_na = abs(1e9*il)

* level shifter: slowest of its four delays, and its static current
meas tran vlv find v(vddl) at=10u
meas tran vdv find v(vdds) at=10u
let hl = vlv/2
let hv = vdv/2
meas tran tli_r when v(lsi)=hl rise=1
meas tran tli_f when v(lsi)=hl fall=1
meas tran tlo_r when v(lso)=hv rise=1
meas tran tlo_f when v(lso)=hv fall=1
meas tran tlob_f when v(lsob)=hv fall=1
meas tran tlob_r when v(lsob)=hv rise=1
let d0 = tlo_r - tli_r
let d1 = tlob_f - tli_r
let d2 = tlo_f - tli_f
let d3 = tlob_r - tli_f
let d01 = (d0 + d1 + abs(d0 - d1))/2
let d23 = (d2 + d3 + abs(d2 - d3))/2
let ls_delay_ns = 1e9*(d01 + d23 + abs(d01 - d23))/2
meas tran iq1 avg i(vdds) from=60u to=100u
meas tran iq0 avg i(vdds) from=160u to=200u
let ls_iq_na = 1e9*(abs(iq1) + abs(iq0) + abs(abs(iq1) - abs(iq0)))/2
print e_min_v e_max_v i_cath_ma i_anod_ma sp_drop_mv sn_drop_mv leak_na
print sp2_gap_min_v gap_i_max_ua ls_delay_ns ls_iq_na
.endc
.end
