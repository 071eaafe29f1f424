* levelshift: 1.2 V logic (vddl 1.08-1.32 V) to VDD (3.0-3.6 V) levels.
*   out follows in, outb is its complement, both full VDD swing.
*   Latch nodes a and b: b low sets (out high), a low resets (out low).
*   Set:   XMNB, gate at in, pulls b low when in = 1.
*   Reset: XMNA, gate at vddl, source at in, pulls a low when in = 0
*          (vddl up); no vddl-domain inverter is needed.
*   Defined state with vddl off (vddl and in at 0 V): the only pull-down
*   left is XMXA on a (gate b), while the bleeder XMBL pulls b up. b can
*   only rise, a = NOT b, and the one state left is b high, a low: out low,
*   outb high. No state of the latch is held without vddl, so the outputs
*   also fall to low when vddl drops with in high.
*   Defined start while VDD ramps (below ~1 V every device is sub-threshold
*   and the nodes follow their capacitances): b is tied to vdd by XCB and
*   a to vss by XCA, and b's pull-up XMPB is 4x a's (XMPA), so b leads a at
*   any ramp rate. Checked (outside the benches) with ramps of 0.2 us to
*   2 ms at tt, ss_cold and ff_hot: out stays below 0.12 V.
*   Static current: zero with in = 0; with in = 1 the bleeder's current
*   through XMNB, 0.10-0.14 uA.
.subckt levelshift vdd vddl vss in out outb
* set: Vgs = vddl (1.08 V, Vth 0.68 V at ss_cold); W/L 6.7 against the
* weak PMOS XMPB (W/L 0.2 at Vgs = -VDD) wins by ~5x at ss_cold
XMNB b in vss vss sg13_hv_nmos w=3u l=0.45u
* reset: against the weaker XMPA, so smaller; it sinks its transient
* current into the logic cell that drives in
XMNA a vddl in vss sg13_hv_nmos w=2u l=0.45u
* cross-coupled pull-ups, long so that XMNA/XMNB overpower them with only
* the 1.08 V logic level on their gates. XMPB (W/L 0.2) is 4x XMPA (W/L
* 0.05): b wins the race while VDD ramps
XMPA a b vdd vdd sg13_hv_pmos w=0.3u l=6u
XMPB b a vdd vdd sg13_hv_pmos w=0.3u l=1.5u
* a = NOT b with both inputs off: W/L 2.2 against XMPA's 0.05
XMXA a b vss vss sg13_hv_nmos w=1u l=0.45u
* bleeder: pulls b up when nothing holds it low (vddl off). Gate at vddl:
* ~0.35 uA with vddl at 0 (b rises 1 V in < 0.1 us), ~0.12 uA at tt with
* vddl up, the static current of the in = 1 state
XMBL b vddl vdd vdd sg13_hv_pmos w=0.3u l=80u
* start-up capacitors: b to vdd 19 fF (about 4x b's other load), a to vss
* 5 fF; they add ~1 ns to the reset delay
XCB b vdd cap_cmim w=3.6u l=3.6u
XCA a vss cap_cmim w=1.8u l=1.8u
* output inverters, ~10 fF of load each in the bridge's drivers
XOPB out b vdd vdd sg13_hv_pmos w=1u l=0.4u
XONB out b vss vss sg13_hv_nmos w=0.5u l=0.45u
XOPA outb a vdd vdd sg13_hv_pmos w=1u l=0.4u
XONA outb a vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends levelshift
