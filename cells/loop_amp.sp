* loop_amp: auto-zeroed two-stage loop amplifier
* Two parts, so that the loop_az bench can open the nulling loop at out.
.subckt loop_amp vdd vss inp inn out azs azsb azi azib pb pbc nb nbc
Xgm vdd vss inp inn out g2a g2b vref azi azib pb pbc nb nbc loop_amp_gm
Xh vdd vss out vref g2a g2b azs azsb loop_amp_hold
.ends loop_amp

* loop_amp_gm: Gm1, Gm2, folded cascode, Miller second stage, Gm2's reference
.subckt loop_amp_gm vdd vss inp inn out g2a g2b vref azi azib pb pbc nb nbc
* --- Gm1 tail, 10 uA PMOS unit copy, cascoded
XMPT1 t1c pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4
XMPT1C tail1 pbc t1c t1c sg13_hv_pmos w=10u l=1u ng=2
* --- Gm1 pair, W/L 20 in moderate inversion at 5 uA: gm 55-71 uS over the
* corners, 1.8-2.3 MHz of gain-bandwidth with Cc 5 pF (operating point of
* loop_hi's held state, schematic); 320 um2 a side for the 1/f noise sampled
* onto Ch; bulk at the common source for headroom down to 20 mV inputs
XM1A fa g1n tail1 tail1 sg13_hv_pmos w=80u l=4u ng=8
XM1B fb inp tail1 tail1 sg13_hv_pmos w=80u l=4u ng=8
* --- input shorting (azi), minimum NMOS near ground for least charge
XSAZ g1n azi inp vss sg13_hv_nmos w=1u l=0.45u
XSIN g1n azib inn vss sg13_hv_nmos w=1u l=0.45u
* --- folding sinks, 10 uA: Gm1 5 uA, Gm2 0.5 uA, cascode branch 4.5 uA;
* the unit's W/L at 16x its area, since their 1/f noise dominated what
* the hold samples onto Ch
XMNFA fa nb vss vss sg13_hv_nmos w=32u l=8u ng=2
XMNFB fb nb vss vss sg13_hv_nmos w=32u l=8u ng=2
XMNCA ca nbc fa vss sg13_hv_nmos w=8u l=1u ng=2
XMNCB o1 nbc fb vss sg13_hv_nmos w=8u l=1u ng=2
* --- low-voltage cascode mirror load, 4.5 uA a side, 256 um2 for 1/f noise
XMPLA la ca vdd vdd sg13_hv_pmos w=32u l=8u ng=2
XMPLB lb ca vdd vdd sg13_hv_pmos w=32u l=8u ng=2
XMPLCA ca pbc la la sg13_hv_pmos w=4u l=1u
XMPLCB o1 pbc lb lb sg13_hv_pmos w=4u l=1u
* --- Gm2 nulling pair, 1 uA tail, W/L 0.1: Gm2/Gm1 ~1/36 puts the nulling
* loop at 41-71 kHz (loop_az, schematic), and a raw offset of 1.8 mV (3
* sigma at ff_hot, offset_raw's 10 samples a corner, schematic) needs ~65 mV
* across the Ch pair, inside its ~0.7 V linear range
XMPT2 tail2 pb vdd vdd sg13_hv_pmos w=2u l=2u
XM2A fa g2a tail2 tail2 sg13_hv_pmos w=2u l=20u
XM2B fb g2b tail2 tail2 sg13_hv_pmos w=2u l=20u
* --- reference for g2b, NMOS diode at 5 uA: 0.86-1.0 V over the corners,
* within the driver's working gate voltages, 0.42 V at 10 uA on the low range
* to 1.21 V at 1 mA on the high one (operating points of loop_lo's and
* loop_hi's held states, schematic)
XMPR vref pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMNR vref vref vss vss sg13_hv_nmos w=2u l=2u
* --- second stage, 20 uA: gm 173-206 uS puts its pole far above the
* current loop's crossing (0.34-1.6 MHz in loop_hi and loop_lo, schematic)
* with the driver gate as load; PMOS source swings to vdd - 0.25 V
XM6 out o1 vss vss sg13_hv_nmos w=10u l=1u ng=2
XMP7 out pb vdd vdd sg13_hv_pmos w=40u l=2u ng=8
* --- Miller compensation: Cc 5 pF, Rz ~8 kOhm (~1.5/gm6) moves the RHP zero
XCC ccz out cap_cmim w=57.7u l=57.7u
XRZ o1 ccz vss rppd w=1u l=30u
.ends loop_amp_gm

* loop_amp_hold: hold switches and Ch
.subckt loop_amp_hold vdd vss out vref g2a g2b azs azsb
* --- hold switches, matched minimum transmission gates
XSHN1 out azs g2a vss sg13_hv_nmos w=0.5u l=0.45u
XSHP1 out azsb g2a vdd sg13_hv_pmos w=1u l=0.4u
XSHN2 vref azs g2b vss sg13_hv_nmos w=0.5u l=0.45u
XSHP2 vref azsb g2b vdd sg13_hv_pmos w=1u l=0.4u
* --- holding capacitors, 2 pF each: kT/C 45 uV, /36 at the input; held
* differentially, so the switches' charge and the droop are common mode
XCH1 g2a vss cap_cmim w=36.5u l=36.5u
XCH2 g2b vss cap_cmim w=36.5u l=36.5u
.ends loop_amp_hold
