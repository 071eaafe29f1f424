* hbridge_order: switch order of the H-bridge through one biphasic pulse
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/levelshift.sp
.include cells/hbridge.sp
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
* --- controls through kit buffers, 1 ns edges
* short 0-2 us, pre-cathodic 2-6, cathodic 6-106 (full length, so the electrode
* carries its charge into the anodic phase), gap 106-112, pre-anodic 112-116,
* anodic 116-216, short 216-221
VP1 p1s 0 PWL(0 0 6u 0 6.001u {vddl} 116u {vddl} 116.001u 0)
VP2 p2s 0 PWL(0 0 2u 0 2.001u {vddl} 6u {vddl} 6.001u 0 116u 0 116.001u {vddl}
+ 216u {vddl} 216.001u 0)
VN1 n1s 0 PWL(0 0 2u 0 2.001u {vddl} 106u {vddl} 106.001u 0)
VN2 n2s 0 PWL(0 0 112u 0 112.001u {vddl} 216u {vddl} 216.001u 0)
XBP1 p1 p1s vddl 0 sg13g2_buf_1
XBP2 p2 p2s vddl 0 sg13g2_buf_1
XBN1 n1 n1s vddl 0 sg13g2_buf_1
XBN2 n2 n2s vddl 0 sg13g2_buf_1
XB vdd vddl 0 e1 e2 sink p1 p2 n1 n2 hbridge
* --- electrode model, current from e1 measured through VIE
VIE e1 ea 0
RE ea eb 1k
CE eb e2 100n
RSH ea e2 1Meg
* --- bench current sink, about 1 mA
* an hv NMOS over 300 Ohm, its gate driven through 100 kOhm into 1 pF: a ramp
* of about 0.1 us, like the channel's driver leaving its park
VG gs 0 PWL(0 0 2u 0 2.001u 1.65 106u 1.65 106.001u 0 112u 0 112.001u 1.65
+ 216u 1.65 216.001u 0)
RG gs g 100k
CG g 0 1p
XMS sink g src 0 sg13_hv_nmos w=40u l=1u ng=4
VIS src srm 0
RS srm 0 300
* --- static bridge in the cathodic state, sink at 0.55 V (compliance)
* 0-50 us no current: leakage of SP1 and SN2 into sink, read at VSK; from
* 50 us 1 mA through SP2 and SN1, their drops at the compliance point
VHI hi 0 {vddl}
XLP1 lp1 hi vddl 0 sg13g2_buf_1
XLP2 lp2 0 vddl 0 sg13g2_buf_1
XLN1 ln1 hi vddl 0 sg13g2_buf_1
XLN2 ln2 0 vddl 0 sg13g2_buf_1
XL vdd vddl 0 el e2l skl lp1 lp2 ln1 ln2 hbridge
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
.save v(vdd) v(vddl) v(vdds) v(e1) v(e2) v(sink) v(xb.gp1) v(xb.gp2) v(xb.gn1) v(xb.gn2)
+ i(vie) i(vsk) v(el) v(e2l) v(lsi) v(lso) v(lsob) i(vdds)
.control
set num_threads=1
tran 0.1n 221u 0 500n
let lo1 = (v(e1) + v(sink) - abs(v(e1) - v(sink)))/2
let lo2 = (v(e2) + v(sink) - abs(v(e2) - v(sink)))/2
let sp1 = v(vdd) - v(xb.gp1)
let sp2 = v(vdd) - v(xb.gp2)
let sn1 = v(xb.gn1) - lo1
let sn2 = v(xb.gn2) - lo2
let on_sp1 = sp1 gt 0.6
let on_sp2 = sp2 gt 0.6
let on_sn1 = sn1 gt 0.6
let on_sn2 = sn2 gt 0.6
let hb1 = on_sp1 * on_sn1
let hb2 = on_sp2 * on_sn2
* Conduction is judged at the gates: a top conducts while vdd - v(gp) > 0.6 V,
* a bottom while v(gn) - min(v(e), v(sink)) > 0.6 V.
* Half-bridge overlaps in the 300 ns after each edge. The pre-phase entries
* (2 us hb1, 112 us hb2) overlap by design, and that overlap ends at the
* phase starts (6 us hb1, 116 us hb2), so those four are left out.
meas tran ov_a integ hb2 from=2u to=2.3u
meas tran ov_b integ hb2 from=6u to=6.3u
meas tran ov_c integ hb1 from=106u to=106.3u
meas tran ov_d integ hb2 from=106u to=106.3u
meas tran ov_e integ hb1 from=112u to=112.3u
meas tran ov_f integ hb1 from=116u to=116.3u
meas tran ov_g integ hb1 from=216u to=216.3u
meas tran ov_h integ hb2 from=216u to=216.3u
* worst of the eight: pairwise maxima, so a failed measure voids the figure
let ov_ab = (ov_a + ov_b + abs(ov_a - ov_b))/2
let ov_cd = (ov_c + ov_d + abs(ov_c - ov_d))/2
let ov_ef = (ov_e + ov_f + abs(ov_e - ov_f))/2
let ov_gh = (ov_g + ov_h + abs(ov_g - ov_h))/2
let ov_ad = (ov_ab + ov_cd + abs(ov_ab - ov_cd))/2
let ov_eh = (ov_ef + ov_gh + abs(ov_ef - ov_gh))/2
let tb_overlap_ns = 1e9*(ov_ad + ov_eh + abs(ov_ad - ov_eh))/2
* crossings of the 0.6 V conduction threshold after the edges
* mbb: the tops' make-before-break overlap at a phase start (negative would
* leave a terminal floating); bbm: SN2 off to SP2 on at the short;
* order_viol_ns: how much later SN1 closes than SP2 opens at the pre-cathodic
* entry (0 when in order)
meas tran t_sp2_off_pc when sp2=0.6 fall=1 td=2u
meas tran t_sn1_on_pc when sn1=0.6 rise=1 td=2u
meas tran t_sp2_on_c when sp2=0.6 rise=1 td=6u
meas tran t_sp1_off_c when sp1=0.6 fall=1 td=6u
meas tran t_sp1_on_a when sp1=0.6 rise=1 td=116u
meas tran t_sp2_off_a when sp2=0.6 fall=1 td=116u
meas tran t_sn2_off_s when sn2=0.6 fall=1 td=216u
meas tran t_sp2_on_s when sp2=0.6 rise=1 td=216u
let mbb_cath_ns = 1e9*(t_sp1_off_c - t_sp2_on_c)
let mbb_anod_ns = 1e9*(t_sp2_off_a - t_sp1_on_a)
let bbm_gap_ns = 1e9*(t_sp2_on_s - t_sn2_off_s)
let late = 1e9*(t_sn1_on_pc - t_sp2_off_pc)
let order_viol_ns = (late + abs(late))/2
meas tran e1_min min v(e1)
meas tran e1_max max v(e1)
meas tran e2_min min v(e2)
meas tran e2_max max v(e2)
let e_min_v = (e1_min + e2_min - abs(e1_min - e2_min))/2
let e_max_v = (e1_max + e2_max + abs(e1_max - e2_max))/2
* electrode current over each phase's last 10 us, anodic positive
meas tran ic avg i(vie) from=96u to=106u
meas tran ia avg i(vie) from=206u to=216u
let i_cath_ma = -1e3*ic
let i_anod_ma = 1e3*ia
* gap: SP2 held on, and the electrode current from 0.5 us after the cathodic end
meas tran sp2_gap_min_v min sp2 from=106u to=116u
let iea = abs(i(vie))
meas tran gap_i_pk max iea from=106.5u to=116u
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
print tb_overlap_ns bbm_gap_ns mbb_cath_ns mbb_anod_ns order_viol_ns
print e_min_v e_max_v i_cath_ma i_anod_ma sp_drop_mv sn_drop_mv leak_na
print sp2_gap_min_v gap_i_max_ua ls_delay_ns ls_iq_na
.endc
.end
