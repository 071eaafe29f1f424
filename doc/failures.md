# Design failures

Each failure met while building the channel: what was seen, its cause, and
the fix (or that it is still open). Figures are from the runs named.

## Phase start pushed the floating electrode terminal above VDD
- Symptom (found by reading the pulse plan, R2-1 in doc/design_review.rst):
  after a 1 mA cathodic phase the electrode's 100 nF holds about 1 V, E2
  positive. At an anodic start with the driver still off (its gate starts
  parked, the loop needs up to 2 us) E1 goes to VDD and E2 towards VDD + 1 V,
  clamped by SP2's drain junction into its well.
- Cause: the phase started with no current in the electrode, so nothing
  dropped across its 1 kOhm.
- Fix: a 4 us pre-phase before each phase, with the sinking half-bridge's top
  and bottom both on: the driver's current settles through that side's own top
  switch while the other terminal floats. At the phase start the other top
  closes and the first opens (make-before-break of the tops, set by the
  bridge's drivers). channel_hi in `signoff run signoff/jasmine.toml`
  (schematic): e_max_v 3.379 V at tt (VDD 3.3 V), 3.078 V at ss_cold (3.0 V),
  3.677 V at ff_hot (3.6 V). Rows electrode_high and electrode_low hold it.

## Short of no fixed length let charge carry into the next pulse
- Symptom (R2-2): a start straight after the
  short, or a reset at the end of a phase, began a pulse with up to 1 V left
  on the electrode.
- Cause: the short lasted only until the next start.
- Fix: rtl/jasmine_seq.sv shorts the electrode for SHORT_CYC = 1000 cycles
  (1 ms, 7.7 time constants of 100 nF x 1.3 kOhm) after every pulse and after
  reset, with busy high and start refused meanwhile; tests/seq checks both.

## Sequencer: a short start pulse could be lost, or accepted too early
- Symptom: sampling start's level with two flip-flops missed a 300 ns start
  at 1 MHz; a start that rose up to two cycles before busy fell was accepted.
- Cause: a level synchroniser sees only pulses longer than a clock period;
  the synchroniser's two-cycle delay reaches into idle.
- Fix: start's rising edge toggles a flag that is synchronised; idle counts
  the synchroniser's two edges before it accepts a start. tests/seq covers
  both (a 300 ns start; a start just before and just after busy falls).

## Loop benches: .nodeset does not hold the auto-zero correction
- Symptom (R2-3): in the held state Ch's nodes
  touch only off switches; .nodeset releases them after a first pass, so the
  operating point would put them where leakage and gmin take them.
- Fix: loop_hi and loop_lo solve the auto-zero state first, then tie g2a and
  g2b through 10 MOhm to sources at those voltages and print how far they
  moved (held_shift_mv, at most 0.003 mV at tt, 85 C) with the delivered
  current before taking the margin.

## Whole-channel deck: no operating point
- Symptom: channel_hi stopped with "Transient op failed, timestep too small".
- Cause: until the sequencer's first clock edge under reset, Icarus's outputs
  are unknown and the bridges put them at mid-rail; the level shifters and
  the bridge have no operating point there.
- Fix: the channel decks start from rest (uic) with supplies and bias
  currents ramping over 1 us, a power-up; the reset and the 20 us short of the
  bench build leave the bias and loop settled before the pulse.

## Compliance deck: a huge capacitor stalled the time step
- Symptom: compliance with the electrode's capacitor set to 1 F (and 1 mF)
  stopped at 6 ns with "timestep too small".
- Fix: the resistive load is the electrode model with its 100 nF shorted by
  1 mOhm.

## Driver: drain current above the sensed source current at high Vds
- Symptom: loop_lo's delivered-current check (held state, 1 kOhm load, so the
  driver's drain sits near VDD) read 0.8-0.9% high at ISET 10 uA and 2.3% at
  ISET 1 uA, at -40 C and 85 C; a probe run at 85 C found 100.68 uA into the
  drain and 99.91 uA out of the source to R2lo.
- Cause: about 0.7% of the drain current leaves through the substrate at
  Vds near 3 V (impact ionisation in the hv NMOS); R2 senses only the source
  current. Longer channels cut it only a little (0.76% at L 0.45 um, 0.61% at
  L 2 um).
- State: closed. The bias came from the loop benches' load, a resistor from
  VDD to the drain, which the channel never applies. The loop benches now load
  the driver as the cathodic phase does, through SP2, the electrode's resistor
  and SN1. SN1, its gate at VDD, holds the drain at about VDD less its
  threshold, so the driver sees 1.6-2.7 V. In loop_lo (`signoff sim
  signoff/jasmine.toml loop_lo --corner C`, schematic, with a probe source at
  the driver's source added to a copy of its deck) the drain current exceeds
  the source current by at most 0.34% at ff_hot, 85 C, ISET 1 uA (Vds 2.66 V),
  and by 0.08% at ISET 10 uA; at tt 0.08% and 0.01%, at ss_cold under 0.02%.
  That is inside the low range's 0.5% leakage line.

## Sampled noise on Ch above its budget line
- Symptom: az_noise estimated 38.8 / 32.9 / 42.9 uV rms sampled at the input
  (tt / ss_cold / ff_hot; .noise, an estimate) against the budget line's
  20 uV (row sampled_noise).
- Cause: the held difference's spectrum was 1/f down to 10 kHz and beyond;
  the folding sinks (8u/2u, 16 um2 each) were its largest source, then the
  PMOS load and Gm1's pair; the nulling loop near 100 kHz integrated it.
- Fix: sinks and loads at 16x their area (32u/8u, same W/L), Gm1's pair at 4x
  (80u/4u), Gm2's tail 2 -> 1 uA and its pair 2u/10u -> 2u/20u (nulling
  crossover 47-61 kHz at tt, loop_az). az_noise (`signoff sim
  signoff/jasmine.toml az_noise`, schematic): 15.4 / 12.7 / 17.6 uV rms
  (17.7 at ff_hot with the later 10 MOhm ties, below). The
  current loop's margin fell from about 90 to 79 deg at ff_hot (loop_hi),
  the folding nodes being heavier.

## First pulse from rest read 0.26% low after the nulling loop was slowed
- Symptom: channel_hi at tt read err_pct 0.257% (997.4 uA) once the nulling
  loop crossed near 50 kHz, while offset (which starts from an operating
  point) read 5 uV.
- Cause: the channel deck starts from rest, Ch at 0 V; the nulling loop held
  in the short and idle, then had only the pulse's 19 us of auto-zero to bring
  g2a up by about 0.9 V: six of its 3 us time constants, 19 mV short on Ch,
  about 0.5 mV at the input. The product's first pulse after power-up would
  do the same.
- Fix: the sequencer runs the nulling loop (azi = azs = 1) in the short and in
  idle, where the amplifier is free; the pulse's auto-zero refreshes it.
  channel_hi at tt: 0.026%.

## Noise bench: an operating point fell back to a transient one
- Symptom: in a CI run, az_noise at ss_cold read 77.6 uV (k_g2 0.165 against
  0.027 at the other corners); its log showed gmin and source stepping
  failed in the held state, and ngspice took a transient operating point.
- Cause: the held nodes were tied through 1 GOhm, 2 ms against Ch: the
  transient operating point ended with them far from their auto-zero values.
- Fix: 10 MOhm ties, as in the loop benches, and the bench prints
  held_shift_mv, held to 1 mV by the row held_noise. az_noise: 15.4 / 12.7 /
  17.7 uV rms (tt / ss_cold / ff_hot).

## Input error ramped with the electrode's voltage at compliance
- Symptom: the offset bench loaded the driver with a fixed 1 kOhm from VDD and
  read a few uV, while in the channel the electrode's capacitor pulls the
  driver's drain down over the phase and the gate ramps. Once the offset
  bench drove the electrode through the bridge, offset_comp (1.2 kOhm +
  100 nF, 2.2 V at the cathodic end, VDD 3.0 V) read 128 uV at the cathodic
  end at ss, 85 C, against the 100 uV stretch line (`signoff sim
  signoff/jasmine.toml offset_comp --corner ss_cold --at temp=85`,
  schematic).
- Cause: at the cathodic end the drain sits at 0.62 V and the source at
  0.24 V, so the 60 um driver runs in triode. Its transconductance falls and
  its output conductance rises, which cuts the current loop's gain just where
  the drain moves most.
- Fix: the driver at W 120 um (out_driver.sp), which keeps it near
  saturation there: 66 uV at the same point. W 180 um and 240 um read 50 and
  44 uV in the same run; 120 um was taken to keep the gate's load and the
  sink's capacitance small.

## Interphase of 14 us at the electrode
- Symptom: channel_hi at ss, 3.0 V, 85 C (review of the first cut) showed
  the cathodic current ending at 156.5 us and the anodic current starting at
  170.5 us.
- Cause: no current reaches the electrode in the 4 us pre-anodic state, so
  it added to the 10 us gap state.
- Fix: the gap state lasts 6 us, so gap and pre-anodic state give 10 us. The
  channel's measurement takes the interval on the electrode current itself
  (figure interphase_us, row interphase).

## Current spike across the floating electrode at the pre-anodic entry
- Symptom: at ff, 3.0 V, 85 C, +410/-302 uA crossed the electrode for about
  10 ns at each pre-anodic entry, while no current was meant to flow.
- Cause: the parked driver holds the sink near 0.4 V in the gap. With all
  four switches open, SN2 closed about 3 ns before SP2 conducted and pulled
  the floating E2 down, and the electrode passed the step on to E1.
- Fix: SP2 stays on through the gap, holding E2 (the positive terminal after
  the cathodic phase) at VDD, so the pre-anodic entry only closes SN2 onto a
  held node. The largest electrode current in the interphase is a figure of
  channel_hi (gap_i_max_ua, row gap_current).

## Vias in series with R1 in the first cut of the core's layout
- Symptom: the first cut of layout/core.py joined R1's units through
  single-cut via stacks up to a routing layer, about 54 Ohm a link.
- Cause: nine links in series add about 490 Ohm to R1's 20 kOhm, 2.4 %,
  which the Kelvin taps at R2 do not remove.
- Fix: R1's links are Metal1 lines beside the pad rows. The hand figure of
  the metal left in series with R1 is in layout/README.md.

## Residual offset higher on the extracted core than on the schematic
- Symptom: the first cut of the layout read 44 uV at tt on the offset bench
  before the bench drove the electrode (schematic 2.8 uV).
- Cause: the held nodes g2a and g2b each ran beside a different net (the
  hold switch's output side and the next routing track), so the hold
  switches' charge and the second stage's swing coupled unequally into Ch.
- Fix: vss shield tracks on both sides of g2a and g2b, a stub order that
  keeps each held node away from its switch's other side, and equal space
  around the two capacitors brought it to 29 uV. The rest of the difference went away with the
  bench's drive of the switches (the note below): with the controls through
  the level shifters, that drawing read 15.9 uV at tt and the schematic
  19.1 uV. The row core_offset holds the extracted core.

## Offset bench read higher than the channel it stands for
- Symptom: with the electrode driven through the bridge, the offset bench
  read -50 uV (cathodic end) and -33 uV (anodic end) at tt on the extracted
  core, while a run of channel_hi that saved vset and sense read +3 and
  +18 uV in the same phases.
- Cause: the bench drove the core's switch controls at VDD levels behind
  1 kOhm with 5 ns edges; in the channel they come from the level shifters.
  The hold switches' charge follows the edges of their gates.
- Fix: benches/offset.inc drives every control from 1.2 V logic through a
  kit buffer and a level shifter, as the channel does. The model bench's
  offset run includes the same bench.

## Loop bench: no operating point with the bridge's level shifters
- Symptom: once the loop benches loaded the driver through the whole
  hbridge, loop_lo's operating point at ss_cold failed and ngspice fell back
  to a transient one; held_lo read 596 mV.
- Cause: the operating point with the four level shifters' latches in the
  circuit did not converge at that corner; their state does not matter to
  the loop, whose switches only need their gates at the on and off levels.
- Fix: hbridge.sp holds its four switches in a subcircuit of their own
  (hbridge_switches), and the loop benches place only that, with the gates
  tied to their on and off levels.

## Model bench: sequencer frozen in a clone with upper-case letters
- Symptom: `bash .ci/run` in a clone under a folder with an upper-case
  letter ended SIGNOFF FAIL. The model bench's channel run logged "Unable to
  open input file", model_agreement and model_error gave no value, and the
  fault r2hi_unit_dropped could catch nothing.
- Cause: the deck that tools/model_bench.py writes named the sequencer's
  build by its absolute path, and ngspice lowercases the whole deck, quoted
  strings included. ngspice only warns when d_cosim cannot open its file and
  runs on with the logic frozen.
- Fix: the deck names the build relative to the run folder, and the bench
  fails on the two warnings of a co-simulator that did not start.

## Loop settling read the phase's end and the hand-over
- Symptom: the first cut of settle_loop_us, taken from the pre-phase's
  start to the phase end, read 104 us on channel_lo at ff_hot, a whole
  phase. With the window ending 0.1 us before the phase end, `make
  crossings` read 4.02 us on channel_hi at ff_hot_3v0 and fs_hot_3v0, above
  the 3 us row, while the driver's current had settled within 0.6 us of the
  pre-phase's start.
- Cause: the edges that end a phase couple into R2's node and move the
  driver's current by 1.1 % of 10 uA there. At the crossings with fast
  NMOS at 3.0 V and 85 C the hand-over of the tops moves it by more than 1 %
  for about 20 ns. Both are the bridge's events, which settle_us already
  judges on the electrode's current.
- Fix: the settling window ends at the hand-over (tools/jasmine_measure.py),
  and a current that has not settled by then reads the whole pre-phase. On
  the same waveforms the crossings read 0.34-0.73 us on the high range and
  0.88-1.81 us on the low range.

## Bridge order bench: no current in SP2 at the short
- Symptom: once hbridge_order judged conduction on the switch currents,
  the break-before-make gap at the short could not be read, because SP2
  carried no current when it closed.
- Cause: at the end of a 100 us anodic phase the electrode's capacitor sits
  near 0 V after the cathodic phase, so closing SP2 moves no charge.
- Fix: the bench's anodic phase runs 110 us, which leaves the electrode at
  -0.1 V and gives SP2 a current at the short.

## Offset of 159 uV on the first compacted core
- Symptom: once nets shared tracks and the channel was folded, the offset
  bench read 159 uV at tt on the extracted core.
- Cause: azs and azsb coupled unequally into the two held nodes and into
  out and vref. Runs of signoff's offset deck on copies of the extracted
  netlist with groups of couplings removed put the whole shift on those
  couplings.
- Fix: the hold switches are drawn as mirror-image pairs with guard stubs
  and kept-out zones, paired stubs run to equal length, and the azs and azsb
  tracks keep away from out and vref. azs now couples 6.85 and 6.87 fF into
  g2a and g2b, and core_offset reads 10.5 uV at tt (layout/core.py and
  doc/core_layout.md).

## Force and sense spurs of R2's bottom on one pad
- Symptom: the test of the Kelvin straps, which reads the GDS, found the
  bottom force spur and the bottom sense spur standing on one shared pad
  extension. LVS could not see it, because both straps carry one port.
- Cause: the compacted array gave each unit's bottom pad a single
  extension that both spurs reached.
- Fix: each spur has its own extension from the unit's pad, and the test
  (tests/test_layout_core.py) holds each sense strap to its own units'
  pads and apart from its force strap.

## Mirror term above its budget line
- Symptom: budget_hi at ss_cold with 10 samples read a 3 sigma mirror term of
  0.67 %, above its 0.6 % line.
- Cause: the main pair's 30u/8u gates. A wider gate only lowers Vov, so
  40u/8u read 0.66 %.
- Fix: 30u/10u gates, 0.55 % at ss_cold (0.50 % at tt, 0.46 % at ff_hot), in
  budget_hi's runs on the schematic. The common-centroid drawing removes
  the gradient error that these runs do not simulate.

## Bias branches up to 7.5 % above their nominal
- Symptom: bias_branches on the schematic read branch errors of 5.6 % (pb),
  4.4 % (pbc) and 6.2 % (nbc) at tt, and 7.5 % (nbc) at ff_hot, against its
  2 % row.
- Cause: every copy ran at another drain voltage than the device it copied.
  The NMOS copies' drains sat near VDD - 1 V against the 0.8 V of the input
  diode, and nbc's PMOS copy drove 2.2 V against the 1 V of pb's diode.
- Fix: the input diode stands under a cascode diode whose gate biases
  cascodes on the NMOS copies, so each copy's unit sits at the input unit's
  Vds. pb's PMOS diode and nbc's copy both stand under pbc cascodes, which
  also holds pb's diode at the Vsd of the core's cascoded copies. The
  branches now read at most 0.06 % (ff_hot), on the schematic and on the
  extracted block alike, and the lines move by 7 mV (pb), 14 mV (pbc) and
  -17 mV (nbc) at tt. The ibias pin rises from 0.82 V to 1.73 V at tt and
  to 1.91 V at ss_cold.

## Tops' make-before-break on the drawn bridge
- Symptom: with the bridge and the level shifters drawn and extracted,
  hbridge_order read bridge_no_overlap 0.44 ns at ss_cold against 0, and
  the tops' make-before-break 0.68 ns (0.98 ns at tt, 6.64 ns on the
  schematics). E1 fell to -0.66 V at the anodic start, and SN1 conducted
  backwards while SP1 came on.
- Cause: the tops' turn-on runs through the level shifter's slow edge and
  the first driver inverter's weak pull-up, and both nodes gained wiring.
  The first drawing ran the drivers' gate and drain links 35 um from the
  vss rail to the vdd bus (7.9 fF on dp1 from the extraction), and the
  level shifter's b track reached the bleeder's drain 80 um away.
- Fix: the drivers have a vdd rail of their own just above them, the first
  inverter's long PMOS and the bleeder are flipped so that their drains lie
  beside the nodes they join, and the final inverter's pull-up is lengthened
  from 1.6 um to 2.4 um, so the tops turn off later. hbridge_order on the
  extracted bridge and level shifters now reads make-before-break 4.12 and
  3.78 ns at ss_cold, 6.12 and 5.78 ns at tt and 8.86 and 8.45 ns at ff_hot
  (cathodic and anodic), break-before-make 9.0 to 10.3 ns, and no overlap
  at any of the three corners.

## Power-up bench without its late-VDDL figures
- Symptom: with every block extracted, powerup gave no value for its four
  rows at any corner: "no such vector as 'snb'" and "v(xb.xd_gate)".
- Cause: the bench named its second channel XB, the name of bias_gen's
  instance inside the channel. Once bias_gen was drawn, signoff took
  v(xb.xbr.gp1) for a net of the flat extracted bias_gen and wrote it as
  v(xb.xbr_gp1), which does not exist; XA's probes were left alone.
- Fix: the two channels are XOFF (VDDL held off) and XLATE (VDDL late),
  names that no block uses inside. All four rows hold at the three corners
  (`signoff sim signoff/jasmine.toml powerup`, every block extracted).

## Four-channel bench: pulses after a cut phase out of balance
- Symptom: the first seq4 bench on the channel benches' build (20-cycle
  short) read charge imbalances of 4.56 %, 3.29 % and 1.34 % on channels 2,
  1 and 3 against the bench's 1 %, all in pulses taken soon after a reset
  (real-number model, params_tt.txt, `bash tests/seq4/run.sh`). The product's
  build (1000-cycle short) met it on every pulse.
- Cause: a reset that cuts a phase leaves the phase's charge on the
  electrode's Cdl, up to 1 V at 1 mA. The short after reset of that build
  lasts 22 us against Rs*Cdl = 100 us, so the next pulse starts on the
  charged electrode and its cathodic phase runs out of compliance. The
  sequencer is not at fault: the product's 1 ms short removes the charge.
- Fix: the bench judges every cycle's states of every pulse, but not the
  current of a pulse taken within 1 ms (ten Rs*Cdl) of a reset that cut a
  cathodic, gap, pre-anodic or anodic state of its channel. The product's
  build judges all its pulses' currents (no pulse falls in that window), and
  the other build prints how many it left out.

## Four sequencers in one ngspice run
- Symptom: a deck with two seq_drive instances, each its own d_cosim on the
  bench build, printed "This VVP simulation has already run and can not be
  reused" twice and ran with both sequencers frozen. A second `tran` in one
  deck with one instance failed the same way.
- Cause: the Icarus shim loads libvvp once per process, and libvvp runs
  one simulation.
- Fix: benches/array_seq.sv places four jasmine_seq instances on one clock
  in one VVP build (build/rtl/array_seq_bench.vvp, the bench build's short
  of 20 cycles), each with its own start, range_in and outputs, and the
  array benches run it as one d_cosim. array_crosstalk runs its reference
  and its disturbed case in one transient: channel 0 pulses twice, the
  other channels idle through the first pulse.

## The model's low range off by 6 % at ss_cold
- Symptom: with the bridge's switches in double rings, model_agreement_lo
  read 0.643 % at ss_cold against its 0.5 %, where it had read 0.013 %. The
  fit took mirror_1u = 0.939 from model_blocks (1.002 before), and the
  model's low range read 6 % low.
- Cause: model_blocks read the mirror at 1 uA from an operating point
  solved afresh after its sources were altered. With the new bridge
  netlist, gmin and source stepping failed there, and ngspice's transient
  fallback returned an unsettled mirror. signoff notes such a fallback but
  takes the figure.
- Fix: the mirror's copy goes into R1's nominal 20 kOhm, and the 1 uA
  point is read at the end of a DC sweep down from 10 uA, each point solved
  from the last. mirror_1u reads 1.00211 at ss_cold and 1.00252 at tt
  again (signoff sim signoff/jasmine.toml model_fit at each corner), the
  values of the runs before the change.
