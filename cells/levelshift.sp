* levelshift: 1.2 V logic to VDD, out follows in, outb its complement
* With vddl off no latch state is held: the bleeder pulls b up and out goes
* low, the safe level of every control. XCB and XCA set the same state while
* VDD ramps, when every device is still below threshold.
.subckt levelshift vdd vddl vss in out outb
* set (b low), Vgs = vddl: W/L 6.7 beats XMPB by ~5x at ss_cold
XMNB b in vss vss sg13_hv_nmos w=3u l=0.45u
* reset (a low) through the logic cell that drives in, no vddl inverter
XMNA a vddl in vss sg13_hv_nmos w=2u l=0.45u
* cross-coupled pull-ups, long enough to lose to a 1.08 V gate; XMPB is
* 4x XMPA, so b wins the race while VDD ramps
XMPA a b vdd vdd sg13_hv_pmos w=0.3u l=6u
XMPB b a vdd vdd sg13_hv_pmos w=0.3u l=1.5u
* a = NOT b with both inputs off
XMXA a b vss vss sg13_hv_nmos w=1u l=0.45u
* bleeder: ~0.35 uA with vddl off, ~0.12 uA with vddl up (the static
* current of the in = 1 state)
XMBL b vddl vdd vdd sg13_hv_pmos w=0.3u l=80u
* start-up capacitors, 4x b's other load; ~1 ns on the reset delay
XCB b vdd cap_cmim w=3.6u l=3.6u
XCA a vss cap_cmim w=1.8u l=1.8u
* output inverters, ~10 fF of load each in the bridge's drivers
XOPB out b vdd vdd sg13_hv_pmos w=1u l=0.4u
XONB out b vss vss sg13_hv_nmos w=0.5u l=0.45u
XOPA outb a vdd vdd sg13_hv_pmos w=1u l=0.4u
XONA outb a vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends levelshift
