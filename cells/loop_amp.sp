* loop_amp: auto-zeroed, Miller-compensated two-stage amplifier.
*   Gm1: PMOS pair (inputs down to 20 mV), folded into NMOS cascodes.
*   Gm2: nulling PMOS pair on the same folding nodes, its two inputs held
*        on two matched cap_cmim (Ch): the correction is held differentially,
*        so the hold switches' charge is common mode (eq. 8 of the technique).
*   Second stage: NMOS common source, Miller Cc with zero-cancelling Rz.
* Auto-zero (azi=azs=1): Gm1's inputs shorted at vset; the free output closes
* the nulling loop out -> g2a, g2b samples vref (near the driver's working gate
* voltage, so the output moves little between auto-zero and phase).
* azs falls first (hold), then azi (inputs back to the loop).
* Supply current: Gm1 10 uA, Gm2 1 uA, load 9 uA, 2nd stage 20 uA, vref 5 uA.
* Polarity: out rises when inp rises above inn (the driver is a follower).
* Two parts, so that the nulling loop can be opened at `out` for its
* loop-gain bench: loop_amp_gm (both stages, Gm2's reference) and
* loop_amp_hold (the azs switches and Ch).
.subckt loop_amp vdd vss inp inn out azs azsb azi azib pb pbc nb nbc
Xgm vdd vss inp inn out g2a g2b vref azi azib pb pbc nb nbc loop_amp_gm
Xh vdd vss out vref g2a g2b azs azsb loop_amp_hold
.ends loop_amp

* loop_amp_gm: Gm1, Gm2, folded cascode, Miller second stage, Gm2's vref.
.subckt loop_amp_gm vdd vss inp inn out g2a g2b vref azi azib pb pbc nb nbc
* --- Gm1 tail: 10 uA PMOS unit copy, cascoded so the tail tracks nothing
XMPT1 t1c pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4
XMPT1C tail1 pbc t1c t1c sg13_hv_pmos w=10u l=1u ng=2
* --- Gm1 pair: 80u/4u each (W/L 20), moderate inversion at 5 uA: gm ~95 uS
* for a 3 MHz amplifier with Cc 5 pF; 320 um2 a side for low 1/f noise
* (the noise sampled onto Ch, az_noise); bulk at the common source for
* headroom. M1a takes the (switched) sense input, M1b takes vset.
XM1A fa g1n tail1 tail1 sg13_hv_pmos w=80u l=4u ng=8
XM1B fb inp tail1 tail1 sg13_hv_pmos w=80u l=4u ng=8
* --- input shorting (azi): near ground, NMOS switches suffice; minimum size
* for least charge on the input node
XSAZ g1n azi inp vss sg13_hv_nmos w=1u l=0.45u
XSIN g1n azib inn vss sg13_hv_nmos w=1u l=0.45u
* --- folding sinks: 10 uA, the unit's W/L (4) at 16x its area: their 1/f
* noise current was the largest part of the noise sampled onto Ch (az_noise
* 39 -> 25 uV rms at tt for this change alone). They carry Gm1 5 uA +
* Gm2 0.5 uA + 4.5 uA for the cascode branch.
XMNFA fa nb vss vss sg13_hv_nmos w=32u l=8u ng=2
XMNFB fb nb vss vss sg13_hv_nmos w=32u l=8u ng=2
XMNCA ca nbc fa vss sg13_hv_nmos w=8u l=1u ng=2
XMNCB o1 nbc fb vss sg13_hv_nmos w=8u l=1u ng=2
* --- PMOS low-voltage cascode mirror load, ~4.5 uA a side (unit Vov);
* W/L 4 at 256 um2 for low 1/f noise, as the sinks
XMPLA la ca vdd vdd sg13_hv_pmos w=32u l=8u ng=2
XMPLB lb ca vdd vdd sg13_hv_pmos w=32u l=8u ng=2
XMPLCA ca pbc la la sg13_hv_pmos w=4u l=1u
XMPLCB o1 pbc lb lb sg13_hv_pmos w=4u l=1u
* --- Gm2 nulling pair: 1 uA tail, long narrow devices (W/L 0.1): Gm2/Gm1
* ~1/36 (az_noise k_g2), so the nulling loop crosses near 50 kHz, which
* halves the noise bandwidth sampled onto Ch, and a 6 mV Gm1 offset (3 sigma
* of offset_raw) needs ~220 mV across the Ch pair (linear range ~0.7 V).
XMPT2 tail2 pb vdd vdd sg13_hv_pmos w=2u l=2u
XM2A fa g2a tail2 tail2 sg13_hv_pmos w=2u l=20u
XM2B fb g2b tail2 tail2 sg13_hv_pmos w=2u l=20u
* --- reference for g2b: NMOS diode at 5 uA, ~0.9 V, between the working gate
* voltages of the low (~0.6 V) and high (~1.2 V) range
XMPR vref pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMNR vref vref vss vss sg13_hv_nmos w=2u l=2u
* --- second stage: 20 uA, gm ~190 uS puts its pole far above 3 MHz with the
* driver gate as load; PMOS source from the unit (swing to vdd - 0.25 V)
XM6 out o1 vss vss sg13_hv_nmos w=10u l=1u ng=2
XMP7 out pb vdd vdd sg13_hv_pmos w=40u l=2u ng=8
* --- Miller compensation: Cc 5 pF, Rz ~8 kOhm (~1.5/gm6) moves the RHP zero
XCC ccz out cap_cmim w=57.7u l=57.7u
XRZ o1 ccz vss rppd w=1u l=30u
.ends loop_amp_gm

* loop_amp_hold: samples out onto g2a and vref onto g2b while azs = 1.
.subckt loop_amp_hold vdd vss out vref g2a g2b azs azsb
* --- hold switches (azs): matched transmission gates, minimum size
XSHN1 out azs g2a vss sg13_hv_nmos w=0.5u l=0.45u
XSHP1 out azsb g2a vdd sg13_hv_pmos w=1u l=0.4u
XSHN2 vref azs g2b vss sg13_hv_nmos w=0.5u l=0.45u
XSHP2 vref azsb g2b vdd sg13_hv_pmos w=1u l=0.4u
* --- holding capacitors: 2 pF each (36.5 um square cap_cmim): kT/C 45 uV,
* /36 at the input; leakage droop shared by both plates
XCH1 g2a vss cap_cmim w=36.5u l=36.5u
XCH2 g2b vss cap_cmim w=36.5u l=36.5u
.ends loop_amp_hold
