Design review
=============

The plan was reviewed before any circuit was drawn (DR-1 to DR-11), a second
time on its pulse sequence (R2-1 to R2-4), the first cut of the whole
channel was reviewed on the schematic (FC-1 to FC-8), and the signed-off
channel was reviewed with its drawn core (SC-1 to SC-16, a row for each
failing case; the summary of that review groups SC-11 to SC-14 as its SC-4,
SC-6 to SC-8 as its SC-5, and calls SC-5 its SC-6), and the plan of the
array was reviewed before it was built (BS-1 and BS-3 here), and the drawn
path with the array was reviewed once signed off (AR-1 to AR-9; the rows
below cover the findings worked on so far). Each finding is listed
with its failing case, its severity, the fix (or the reason for none) and the
bench, row or test that covers it. The figures themselves live in the README's
results table and in the runs that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-1
     - A 1 mA cathodic phase leaves about 1 V on the 100 nF, E2 positive. A gap
       that holds E1 at VDD pushes E2 to about VDD + 0.85 V, and SP2's junction
       discharges 1-3.5 % of the phase charge outside the measured windows.
     - high
     - The terminal that is held in the gap is the positive one (E2, through
       SP2), and the imbalance is the net electrode charge from the
       pre-cathodic start to the short.
     - channel_hi at every corner: rows charge_imbalance, electrode_high,
       electrode_low
   * - DR-2
     - The gate park held the amplifier output during auto-zero, so Ch stored
       the park level instead of the null.
     - high
     - A series switch from the amplifier to the driver gate; only the gate is
       parked, and the nulling loop runs from the free amplifier output.
     - loop_az (row pm_autozero); offset (rows offset_residual, core_offset)
   * - DR-3
     - The cathodic phase started from a parked gate and the anodic one from a
       settled loop: 0.3-1.5 nC of start-up charge in one phase only.
     - medium
     - Both phases start from a 4 us pre-phase in which the driver's current
       already flows, so their start-up charges cancel.
     - channel_hi figures qstart_cath_nc and qstart_anod_nc; rows
       charge_imbalance, settle_hi, settle_lo
   * - DR-4
     - Hand-overs at the clock's pace: a 1 us make-before-break shorts the
       charged electrode, a break-before-make rails the gate.
     - high
     - Order and overlap are set by the bridge's drivers within 50 ns; the
       sequencer changes the bits of a state on one edge.
     - hbridge_order at every corner: rows bridge_no_overlap, bridge_bbm,
       bridge_mbb_cathodic, bridge_mbb_anodic, bridge_order
   * - DR-5
     - A 100 MOhm ISET shunt adds 20-30 nA at 1 uA, 2-3 % on the low range.
     - medium
     - The ISET source has a 1 GOhm shunt, stated in the datasheet as the
       driving DAC's output impedance.
     - Every channel deck (RSSH); row lo_error
   * - DR-6
     - The loop benches had no operating point carrying the phase current,
       since the electrode's capacitor is open at DC.
     - medium
     - Resistive loads of 1 kOhm and 2.2 kOhm, ISET 1 and 10 uA, the held
       state solved from the auto-zero state; the worst margin is printed.
     - loop_hi, loop_lo: rows pm_hi, pm_lo, held_hi, held_lo
   * - DR-7
     - R2lo as a single unit spreads 1.05 unit sigmas against R1.
     - low
     - R2lo is a 2 x 2 series-parallel of units (24 units in all).
     - cells/res_array.sp; ``make mismatch RANGE=lo``; row lo_error
   * - DR-8
     - About 50 whole-channel transients a CI run, 1-2.5 h.
     - medium
     - Bench time budgets, decks that end 10 us into the short, only the
       needed nodes saved, faults aimed at short benches.
     - The README's bench time table and CI's wall time
   * - DR-9
     - Opening azs samples about 40 uV rms of broadband noise onto Ch, which
       a silent transient cannot show.
     - medium
     - The nulling loop was slowed to about 50 kHz and the amplifier's 1/f
       sources were enlarged; the noise is estimated from .noise and labelled
       so.
     - az_noise: rows sampled_noise, held_noise
   * - DR-10
     - Changing rng between phases gives 90 % imbalance and opens the loop.
     - high
     - range_in is an input of the sequencer, taken at start.
     - tests/seq (range_in toggled mid-pulse), row seq_bench;
       seq_cosim
   * - DR-11
     - A stopped clock or a lost VDDL leaves the bridge undefined.
     - high
     - Every level shifter is low with VDDL off, and low is safe. A missing
       clock watchdog in the VDD domain is not built; the specification does
       not ask for it.
     - powerup: rows powerup_bottoms_off, powerup_tops_on, powerup_late_vddl,
       powerup_no_drive
   * - R2-1
     - An anodic start with the driver off pushes E2 towards VDD + 1 V.
     - high
     - Each phase starts with a pre-phase in which the sinking half-bridge's
       top and bottom are both on.
     - channel_hi: rows electrode_high, electrode_low
   * - R2-2
     - A short of no fixed length lets charge carry into the next pulse.
     - medium
     - The electrode is shorted for 1000 cycles after every pulse and after
       reset, with busy high and start refused.
     - tests/seq, row seq_bench
   * - R2-3
     - The loop benches' .nodeset does not hold Ch.
     - medium
     - The held nodes are tied through 10 MOhm to their auto-zero values,
       solved first.
     - loop_hi, loop_lo: rows held_hi, held_lo
   * - R2-4
     - The offset bench stops before the anodic phase.
     - low
     - None needed: the bench already runs both phases and the gap and
       reports the larger phase end.
     - offset
   * - FC-1
     - channel_hi at ss, 3.0 V, 85 C: the electrode's interphase interval is
       14 us (the 4 us pre-anodic state added to a 10 us gap).
     - high
     - The gap lasts 6 us, so gap and pre-anodic state together give 10 us.
     - channel_hi figure interphase_us, row interphase; its tests in
       tests/test_measure.py
   * - FC-2
     - The offset bench's static load hides the ramp error: 2.2 uV in the
       bench against 50 uV at the cathodic end in the channel (125 uV at a
       2.2 V swing).
     - medium
     - The offset bench drives the electrode model through the bridge, with
       every control through a kit buffer and a level shifter as in the
       channel, and reports both phase ends. The ramp error has its own
       budget line (doc/budgets.md), and the driver was widened to 120 um to
       stay near saturation at the compliance point.
     - offset (rows offset_residual, core_offset); offset_comp at the
       compliance point (stretch row offset_compliance_stretch)
   * - FC-3
     - At every pre-anodic entry SN2 closes about 3 ns before SP2 conducts,
       and +410/-302 uA crosses the floating electrode for about 10 ns.
     - medium
     - SP2 stays on through the gap, so the pre-anodic entry only closes SN2.
     - channel_hi figure gap_i_max_ua, row gap_current; hbridge_order
   * - FC-4
     - The power-up bench's no-drive row reads a bench NMOS whose gate is
       tied low, so it cannot fail.
     - low
     - The power-up bench runs the real out_driver and its level shifters.
     - powerup: row powerup_no_drive
   * - FC-5
     - The loop benches load the driver from VDD, at 3.57 V drain-source,
       where the channel never runs it.
     - low
     - The loop benches load the driver through the closed bridge switches
       and the electrode's resistor.
     - loop_hi, loop_lo
   * - FC-6
     - ``make test`` fails on a fresh machine after ``.ci/run``: the system
       Python has no pytest.
     - medium
     - The Makefile builds and uses its own venv (``make venv``), which
       ``.ci/run`` also uses.
     - ``.ci/run`` on a fresh clone, then ``make test``
   * - FC-7
     - A binary file gave a traceback; two input checks could be removed with
       every test passing; ISET=10U was refused untested; ``make mismatch``
       checked arguments it ignored and left SAMPLES unchecked.
     - low
     - Clear errors for each, and a test for each check.
     - tests/test_measure_input.py, tests/test_iset_arg.py,
       tests/test_make_args.py
   * - FC-8
     - Files opened with summaries, comments carried review ids and a change
       log, figures were copied into three documents.
     - low
     - One-line openings, bare labels, reasons beside devices, each figure in
       one place, this table in doc/.
     - A read of every cell and of the openings of the benches, tools and
       tests after the change; style is not checked in CI
   * - SC-1
     - In a clone whose path holds an upper-case letter the model bench
       wrote an absolute d_cosim path, which ngspice lowercased. ngspice
       warned "Unable to open input file" and ran the channel with the
       sequencer frozen, so model_agreement and model_error gave no value and
       the fault r2hi_unit_dropped could catch nothing.
     - high
     - The decks that the bench writes name the sequencer's build relative to
       their run folder, the bench fails on that warning and on "mismatched
       XSPICE/co-simulator input counts", and it runs one ngspice at a time.
     - tests/test_model_bench.py (the deck writer in a folder with an
       upper-case name, and logs with both warnings); ``.ci/run`` in a clone
       under an upper-case folder
   * - SC-2
     - ``make flow`` did nothing and exited 0: its rule had been lost in a
       merge and only the .PHONY entry remained.
     - high
     - The rule runs flow/run.sh again.
     - tests/test_make_targets.py: every target of the README's make table
       has a recipe, and ``make -n flow`` names the script
   * - SC-3
     - model_agreement compared the magnitudes of the worse phase's errors. A
       model at -0.4 % beside transistors at +0.4 % passed with 0, and the
       fit gave both phases one offset, so the model showed no charge
       imbalance.
     - high
     - agree_pct is the larger over the two phases of
       \|I_model - I_transistor\| in % of full scale. The fit keeps a
       cathodic and an anodic offset, and the bench adds agree_lo_pct from
       the low range at ISET 1 uA.
     - model bench (rows model_agreement, model_agreement_lo);
       tests/test_model_bench.py (signs that differ, in both orders)
   * - SC-4
     - The model marked a hold when azs left x for 0 at reset, so it showed
       the correction (7.6 uV) in place of the raw offset before any
       auto-zero. Its set current and supply came from one global parameter
       file, which an array bench cannot give per channel.
     - medium
     - A hold is marked only on azs falling from 1. ISET and VDD are real
       ports, and each instance names its own parameter file's plusarg.
     - tests/test_model_channel.py (the raw offset before the first
       auto-zero, two instances with two files); seq bench
   * - SC-5
     - The datasheet named the commit checked out when ``make datasheet``
       ran, whatever runs build/signoff held, and failed late with no hint
       when ``make test`` had not run.
     - medium
     - ``make test`` records the commit and whether the tree had changes
       beside its runs (tools/run_record.py). The datasheet refuses another
       commit, a tree with changes or a run repeated since, and ``make
       datasheet`` checks its inputs before it simulates and names the
       missing step.
     - tests/test_run_record.py
   * - SC-6
     - settle_hi and settle_lo read the bridge's hand-over (14-29 ns),
       because the driver's current already flows in the pre-phase. A loop
       that slowed to 3.9 us would still have read 0.016 us.
     - medium
     - The channel benches write the driver's current, and settle_loop_us is
       its last exit from 1 % of the phase-end value between the pre-phase's
       start and the hand-over. settle_us and its locked rows stay as they
       are.
     - channel_hi, channel_lo (rows settle_loop_hi, settle_loop_lo);
       tests/test_measure.py (a slow and a fast phase in both orders, a
       current that never settles)
   * - SC-7
     - hbridge_order judged the switch order with a bench NMOS on an ideal
       gate ramp in place of out_driver, and counted a switch as conducting
       only above 0.6 V of overdrive, while SN2's threshold is 0.61 V at
       ff_hot_3v0.
     - medium
     - The bench drives the bridge from the core and out_driver with its
       controls through kit buffers and level shifters, as the offset bench
       does, and a switch conducts while its current exceeds 1 % of the
       phase current.
     - hbridge_order (rows bridge_*), also at ff_hot_3v0 in ``make
       crossings``; tests/test_measure_bridge.py
   * - SC-8
     - electrode_low took its minimum over the whole run, power-up included,
       and read exactly 0.300 V at every corner.
     - low
     - The low margin is taken from 30 us on.
     - channel_hi (row electrode_low); tests/test_measure.py (dips at 29.9
       and 30.5 us)
   * - SC-9
     - loop_amp.sp's comments stated figures that the runs did not show:
       Gm1 at 95 uS, a 3 MHz crossing and a 6 mV raw offset at 3 sigma.
     - low
     - The comments give the figures of the runs that they name: the
       held-state operating point of loop_hi, loop_hi, loop_lo and loop_az's
       crossings, and offset_raw's 10 samples at three corners.
     - A read of cells/loop_amp.sp against those runs
   * - SC-10
     - loop_hi, loop_lo, loop_az and budget_hi place the core's children as
       schematics, which lost their wire loads when the core was drawn.
     - medium
     - tools/core_loads.py sums each internal node's ground and coupling
       capacitance in the extracted core into benches/loop_loads.inc, which
       the loop benches include.
     - loop_hi, loop_lo, loop_az (rows pm_hi, pm_lo, pm_autozero);
       tests/test_core_loads.py
   * - SC-11
     - Nothing checked a common centroid: a fully segregated resistor array
       passed DRC, LVS, extraction and the rules script.
     - medium
     - layout/core.py records each unit's centre as it places it, and a test
       holds the centroids of R1, R2hi and R2lo, of the mirror's, Gm1's,
       the sinks' and the loads' two sides within 0.05 of a unit pitch. A
       planted patch swaps the array's first two units and must fail it.
     - tests/test_layout_core.py (with tests/faults/layout_centroid_swap.patch),
       tests/test_layout_match.py
   * - SC-12
     - The input mirror, the largest budget term, was drawn AB AB AB with its
       two sides' centroids 9.9 um apart and one side at the well's edge, and
       its 3 sigma term read 0.67 % at ss_cold against its 0.6 % line.
     - medium
     - The mirror is drawn ABBA over BAAB with a dummy at each row end, every
       matched MOS row has end dummies, and Gm2's pair is side by side. The
       mirror's gates are 10 um long (was 8 um), so its term reads 0.55 % at
       ss_cold.
     - tests/test_layout_core.py (centroids); budget_hi with 10 samples at
       three corners (doc/budgets.md)
   * - SC-13
     - LVS passed an R1 unit whose length differed by 8 % between schematic
       and layout, because its tolerance is wider than the ratio budget.
     - medium
     - A test holds every rppd unit of the extracted array, dummies
       included, to the schematic's width and length, and Rz to its own.
       ``make test-measure`` extracts the core first, and the test fails
       when the netlist is missing.
     - tests/test_layout_core.py, tests/test_layout_match.py
   * - SC-14
     - 17 Ohm of metal in series with R1 was never simulated, because
       extraction is capacitance only, and it did not track R2 (about
       0.09 % at 27 C).
     - medium
     - Wider links on two metals bring it to 2.15 Ohm (0.011 %), and the 1 mA
       force path to 0.9 Ohm. Both hand figures stand in layout/README.md
       and the metal line of doc/budgets.md.
     - Hand figure in layout/README.md, read against the drawing
   * - SC-15
     - R2hi's force and sense straps carried one label on one port, so LVS
       could not show that the sense switch reaches the sense strap.
     - medium
     - The core keeps one port per range, because the port order is
       fixed, so the Kelvin path is checked from the drawing instead: each
       sense strap touches only its own units' pads and is a net apart
       from its force strap. The check found the bottom force and sense
       spurs on one shared pad, which now are apart.
     - tests/test_layout_core.py, tests/test_layout_match.py
   * - SC-16
     - The core covered 47,178 um2, of which a 34-track channel, one track a
       net, took about 12,000.
     - low
     - Nets whose spans do not overlap share a track (29 nets on 16), the
       empty bands are folded and the holding capacitors sit over the NMOS
       devices: 29,757 um2.
     - signoff run signoff/core.toml (figure core.area_um2, DRC, LVS and
       the row core_offset)
   * - BS-1
     - A channel takes 71 uA without bias_gen (30 uA), so four channels need
       314 uA, above the planned 4 x 60 + 30.
     - medium
     - The array is budgeted at 4 x 80 + 30 = 350 uA. No current was cut, so
       pm_hi and pm_lo stand as signed off.
     - row array_quiescent (array_together, tt), row quiescent on the
       one-channel top
   * - BS-3
     - A four-channel transient costs at least four times channel_hi's 60 s,
       and twelve corner runs about 2,600 CPU-seconds in CI.
     - medium
     - The array runs at tt in CI, once with the four channels together and
       once staggered for the crosstalk. The corner rows stay on the
       one-channel top, whose bias lines carry three more channels' gates
       (cells/bias_load.sp). The array's corners and mismatch samples are a
       make target.
     - rows array_error, array_imbalance, array_quiescent, array_crosstalk
       (tt); make array-record (doc/array_record.md)
   * - AR-1
     - array_crosstalk printed a figure when the other channels delivered
       nothing, since only their 1.2 V control edges were checked, and no
       aggressor edge fell at channel 0's hold or hand-over, where a kick is
       stored for the whole phase.
     - high
     - tools/array_measure.py refuses a crosstalk run whose aggressors'
       phases do not carry their nominal current within 2 %, one with no
       pre-phase entry at channel 0's hold or at its hand-over, and one with
       no phase ended and started inside. The bench puts channel 1's
       pre-cathodic entry at the hold and channel 2's at the hand-over,
       with channel 3's end and start 70 us into the phase. The three
       cases share one disturbed phase, so the figure holds their sum; a
       run for each case would add about 600 s of CPU a case, and none is
       made.
     - tests/test_array_measure.py (a dead aggressor, an open electrode, an
       aggressor at 0.97 mA, none at the hold, none at the hand-over); row
       array_crosstalk (signoff/array.toml, tt)
   * - AR-2
     - The wiring between the blocks is not simulated, and a comment in
       signoff/jasmine.toml said that the extraction had replaced the
       estimated wire loads.
     - high
     - The comment now says that each drawn block's extraction carries its
       own wiring and that the wiring between the blocks is not simulated
       until the channel is drawn as one macro. The macro, the pads and the
       array's bias lines with their pitch are not built yet.
     - none yet for the wiring; the comment above row gap_current
   * - AR-3
     - bias_gen's 10 kOhm line filters have no capacitor, so the line that
       four channels share has about 22 kOhm where the diode alone gives
       12.5 kOhm, and a kick at the hold is sampled onto Gm2's reference.
     - medium
     - Judged on array_crosstalk with the aggressors at the hold and the
       hand-over: the filters removed read 0.0060 % against 0.0057 %, and a
       20 x 20 um cap_cmim on each line (pb and pbc to vdd, nb and nbc to
       vss) 0.0029 % against 0.0059 % on bias_gen's schematic. The
       capacitors are the chosen fix; they are not drawn yet, and bias_gen
       stays as signed off without them.
     - four runs of array_crosstalk at tt (doc/array.md); none yet on a
       drawing with the capacitors
   * - AR-5
     - The switches at the electrode had one guard ring each: each NMOS
       switch's active area stood 7.7 um from the drivers' PMOS well with no
       N-well ring around it, and no substrate ring surrounded the PMOS
       switches' well, while the electrode goes past the rails at a phase
       change.
     - medium
     - Every device whose drain is e1 or e2 (SP1, SP2, SN1, SN2) has a
       second ring of the other type 1.6 um outside its own: an N+ ring in
       an N-well tied to vdd around each NMOS switch's P+ ring, a P+ ring
       tied to vss around each PMOS switch's well. hbridge grew from 3,686
       to 5,660 um2 and stays signed off; bridge_drop reads 127.9 mV at tt.
     - tests/test_layout_hbridge.py (both rings closed around each switch
       alone, each on its rail), with the planted
       tests/faults/layout_outer_ring_missing.patch; signoff run
       signoff/hbridge.toml
   * - AR-6
     - The core's end dummies were claimed but untested: the mirror's rows
       changed to drop them passed every core layout test, and LVS drops
       dummies.
     - medium
     - An end-dummy check reads the GDS: in each row of a matched group
       (R1/R2 units, mirror, Gm1, sinks, loads), the first and last device
       of the units' size must be a dummy. bias_gen's test now uses the
       same reader (tools/layout_match.py).
     - tests/test_layout_core.py with the planted
       tests/faults/layout_core_no_dummy.patch (the mirror's dummies
       dropped: four unguarded ends), tests/test_layout_bias_gen.py,
       tests/test_layout_match.py
   * - AR-8
     - The README's results and set-up came late, there was no make clean,
       no single array or block run, a missing tool was named many times and
       wiped the last run, an older Icarus first on PATH left files that the
       runtime refused, and the linearity plot showed the model alone with
       the low range hidden under the high range.
     - medium
     - The README opens with the channel, its diagram, the main results and
       the two set-up commands; the pulse and the benches moved to
       doc/pulse.md and doc/benches.md. make help is the default and make
       clean removes build/. tools/check_tools.sh runs before any
       simulation and names each missing or mismatched tool once (Icarus
       against the runtime that d_cosim loads). The compiled RTL follows the
       compiler's version, make channel and make array keep the last good
       run when a run fails, and make array and make block run one
       configuration. The linearity plot draws each range on its own axes
       with the transistors' points at tt beside the model's lines.
     - tests/test_check_tools.py, tests/test_make_args.py,
       tests/test_make_targets.py, tests/test_datasheet.py (the linearity
       points); make datasheet
   * - AR-9
     - CI took 2121-2470 s on 8 cores with 137.5 min of CPU time: its spec
       phase ended on array_crosstalk alone, and three planted faults reran
       long benches one at a time.
     - medium
     - The array's benches, rows and fault moved to signoff/array.toml,
       which make test runs on 2 cores beside the other configurations.
       model_error moved to model_fit, the model bench without its
       transistor channels, where its fault runs. The channel decks end
       1.5 us into the short, the offset and bridge-order decks take a
       largest step of 200 ns (the same figures within 0.02 uV and to the
       ns), and the transient decks solve with KLU. .ci/run prints its wall
       and CPU time.
     - bash .ci/run on a fresh clone of commit 80d8186: 1098 s of wall
       time and 6059 s of CPU time on 8 cores, every configuration SIGNOFF
       PASS
