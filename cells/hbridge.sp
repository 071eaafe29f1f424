* hbridge: the electrode's four switches, their level shifters and drivers.
*   SP1 vdd->e1, SP2 vdd->e2 (hv PMOS, bodies at vdd);
*   SN1 e1->sink, SN2 e2->sink (hv NMOS, bodies at vss).
*   p1/p2 = 1: top off (gate at vdd); n1/n2 = 1: bottom on (gate at vdd).
*   With vddl off every level shifter gives out low, outb high: SP gates
*   low (tops on, electrode shorted), SN gates low (bottoms off).
*   Switch order comes from the drivers, all four shifters being equal.
*   Delay from the logic edge to the 0.6 V conduction threshold, from
*   hbridge_order at tt / ss_cold / ff_hot:
*     SN off:  outb -> one inverter, strong pull-down     1.2 / 1.7 / 1.1 ns
*     SN on:   outb -> one inverter, moderate pull-up     5.9 / 7.5 / 5.2 ns
*     SP on:   out -> inverter with a slow, long pull-up
*              -> strong pull-down                        8.7 / 9.4 / 8.1 ns
*     SP off:  out -> inverter -> weak pull-up           15.1 / 14.9 / 15.6 ns
*   So a top turning on beats the other top turning off by 5-8 ns
*   (make-before-break of the tops at a phase start); a bottom opens ~7 ns
*   before its top closes (break-before-make at the end of a phase); at a
*   pre-phase entry the bottom closes 7-10 ns before the other top opens.
.subckt hbridge vdd vddl vss e1 e2 sink p1 p2 n1 n2
XLP1 vdd vddl vss p1 lp1 lp1b levelshift
XLP2 vdd vddl vss p2 lp2 lp2b levelshift
XLN1 vdd vddl vss n1 ln1 ln1b levelshift
XLN2 vdd vddl vss n2 ln2 ln2b levelshift
* --- top switches: W 64u at L 0.4u, Ron ~93 Ohm at ss_cold (Vgs -3.0 V):
* 93 mV at 1 mA against 150 mV allowed. Off leakage of SP1 and SN2 into the
* driver's node 1.3 nA at ff_hot (budget 50 nA)
XSP1 e1 gp1 vdd vdd sg13_hv_pmos w=64u l=0.4u ng=8
XSP2 e2 gp2 vdd vdd sg13_hv_pmos w=64u l=0.4u ng=8
* top drivers. First inverter: its weak, long pull-up (W/L 0.04) delays
* the turn-on by ~5 ns, so the bottom opens first; its pull-down is fast.
XDP1A dp1 lp1 vdd vdd sg13_hv_pmos w=0.3u l=8u
XDN1A dp1 lp1 vss vss sg13_hv_nmos w=1u l=0.45u
XDP2A dp2 lp2 vdd vdd sg13_hv_pmos w=0.3u l=8u
XDN2A dp2 lp2 vss vss sg13_hv_nmos w=1u l=0.45u
* final inverter: strong pull-down (the SP gate falls in ~1 ns: fast
* turn-on), weak pull-up (W/L 0.3, the gate rises over ~12 ns: slow
* turn-off; with the conduction threshold 0.6 V below vdd this sets the
* tops' overlap)
XDP1B gp1 dp1 vdd vdd sg13_hv_pmos w=0.5u l=1.6u
XDN1B gp1 dp1 vss vss sg13_hv_nmos w=4u l=0.45u
XDP2B gp2 dp2 vdd vdd sg13_hv_pmos w=0.5u l=1.6u
XDN2B gp2 dp2 vss vss sg13_hv_nmos w=4u l=0.45u
* --- bottom switches: W 32u at L 0.45u, 47 mV at 1 mA at ss_cold with
* the source at 0.55 V (the compliance point) against 100 mV allowed
XSN1 e1 gn1 sink vss sg13_hv_nmos w=32u l=0.45u ng=4
XSN2 e2 gn2 sink vss sg13_hv_nmos w=32u l=0.45u ng=4
* bottom drivers: one inverter from outb; strong pull-down (fast turn-off),
* moderate pull-up (turn-on within a few ns)
XDPN1 gn1 ln1b vdd vdd sg13_hv_pmos w=1.5u l=0.4u
XDNN1 gn1 ln1b vss vss sg13_hv_nmos w=4u l=0.45u
XDPN2 gn2 ln2b vdd vdd sg13_hv_pmos w=1.5u l=0.4u
XDNN2 gn2 ln2b vss vss sg13_hv_nmos w=4u l=0.45u
* estimated wire loads: e1, e2 150 fF each (to the pads), sink 100 fF (to
* the driver, whose own 100 fF is in out_driver)
C_e1 e1 vss 150f
C_e2 e2 vss 150f
C_sink sink vss 100f
.ends hbridge
