* hbridge: the electrode's four switches and their drivers
* The level shifters sit outside: top1, top2 are the p controls shifted to VDD
* (1 turns a top off), bottom1b, bottom2b the n controls' complements (0 turns
* a bottom on). With every control low the tops are on and the bottoms off.
.subckt hbridge vdd vss e1 e2 sink top1 top2 bottom1b bottom2b
* --- top drivers
* Switch order comes from these drivers, all four shifters being equal. The
* first inverter's weak, long pull-up (W/L 0.04) delays the top's turn-on by
* about 5 ns, so a bottom opens before its top closes (break-before-make at a
* phase end); its pull-down is fast.
XDP1A dp1 top1 vdd vdd sg13_hv_pmos w=0.3u l=8u
XDN1A dp1 top1 vss vss sg13_hv_nmos w=1u l=0.45u
XDP2A dp2 top2 vdd vdd sg13_hv_pmos w=0.3u l=8u
XDN2A dp2 top2 vss vss sg13_hv_nmos w=1u l=0.45u
* final inverter: strong pull-down (the SP gate falls in about 1 ns), weak
* pull-up (W/L 0.21, the gate rises over about 18 ns): a top turning on beats
* the other turning off by 4-9 ns at a phase start (make-before-break) on the
* drawn bridge and level shifters, whose wiring slows the turn-on
XDP1B gp1 dp1 vdd vdd sg13_hv_pmos w=0.5u l=2.4u
XDN1B gp1 dp1 vss vss sg13_hv_nmos w=4u l=0.45u
XDP2B gp2 dp2 vdd vdd sg13_hv_pmos w=0.5u l=2.4u
XDN2B gp2 dp2 vss vss sg13_hv_nmos w=4u l=0.45u
* --- bottom drivers
* one inverter from the complement: strong pull-down (fast turn-off), moderate
* pull-up (turn-on within a few ns, 7-10 ns before SP2 opens at the
* pre-cathodic entry)
XDPN1 gn1 bottom1b vdd vdd sg13_hv_pmos w=1.5u l=0.4u
XDNN1 gn1 bottom1b vss vss sg13_hv_nmos w=4u l=0.45u
XDPN2 gn2 bottom2b vdd vdd sg13_hv_pmos w=1.5u l=0.4u
XDNN2 gn2 bottom2b vss vss sg13_hv_nmos w=4u l=0.45u
* --- top switches, bodies at vdd
* W 64u: Ron about 93 Ohm at ss_cold, 93 mV at 1 mA against 150 mV allowed;
* off leakage of SP1 and SN2 into the driver's node 1.3 nA at ff_hot
XSP1 e1 gp1 vdd vdd sg13_hv_pmos w=64u l=0.4u ng=8
XSP2 e2 gp2 vdd vdd sg13_hv_pmos w=64u l=0.4u ng=8
* --- bottom switches, bodies at vss
* W 32u: 47 mV at 1 mA at ss_cold with the source at 0.55 V (compliance)
* against 100 mV allowed
XSN1 e1 gn1 sink vss sg13_hv_nmos w=32u l=0.45u ng=4
XSN2 e2 gn2 sink vss sg13_hv_nmos w=32u l=0.45u ng=4
.ends hbridge
