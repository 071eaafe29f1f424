# The core's layout

The core (loop_amp, input_mirror and res_array, cells/core.sp) is drawn by
layout/core.py with the kit's PCells (nmosHV, pmosHV, rppd, cmim, ptap1,
ntap1) and written to build/gds/core.gds by `make layout`. The GDS is built,
never committed. The picture below comes from `make layout-png`.

![core layout](core_layout.png)

## Floorplan

The core is 229.6 um wide and 129.6 um high (29,757 um2). A routing channel
of 16 Metal4 tracks runs across it between a vss rail below and a vdd rail
above. Below the channel sit the holding capacitors over the NMOS devices,
the tail's and the loads' cascodes above them, Rz upright beside them and the
resistor array. Above it sit the PMOS blocks, turned so that their gates face
the channel, and Cc beside them over the array's right part; Cc's tabs meet
the ends of the out and ccz tracks. Devices below the channel reach their
tracks with Metal3 stubs, devices above with Metal5 stubs, each stub at its
own place along the band (0.6 um pitch), and a stub may serve several
terminals of one net.

Each net's track runs only from its first stub to its last, and nets whose
spans do not overlap share a track, so the 29 nets of the channel take 16
tracks (g2a, pb and ccz share the lowest). The tracks are assigned from the
left, the nets under a neighbour rule first.

Each MOS is the kit's PCell with its gate fingers joined by a poly bar and a
Metal1 bar on the channel's side, its sources joined by a Metal1 bar on the
other side, and its drains by a Metal2 bar across the middle.

| group | arrangement |
|---|---|
| input mirror (MP1, MP2, 30u/10u) | four units of 7.5u a side in two rows, ABBA over BAAB, in a vdd well |
| Gm1 pair (M1A, M1B, 80u/4u each) | four units of 20u a side (2 fingers each) in two rows, ABBA over BAAB, in one well on tail1 |
| folding sinks (MNFA, MNFB, 32u/8u) | two units of 16u a side, ABBA |
| loads (MPLA, MPLB, 32u/8u) | two units of 16u a side, ABBA |
| Gm2 pair (M2A, M2B, 2u/20u) | side by side along their long sides, in one well on tail2 |
| cascodes (MNCA, MNCB) | side by side |
| hold switches (SHN1, SHN2 and SHP1, SHP2) | two mirror-image pairs, described below |

Every matched row ends in a dummy at each side: the unit's size with its
gate, source and drain tied to its bulk (vdd, vss, tail1 or tail2) and joined
to the tie beside it. LVS drops such shorted dummies, so the schematics carry
none, and a test reads them from the GDS instead: in each row of a matched
group, the first and last device of the units' size must be a dummy
(tests/test_layout_core.py, which fails the planted
tests/faults/layout_core_no_dummy.patch). Ties stand at each end of a block and in its middle, so that LU.a and
LU.b hold, and join the neighbouring units' source bars where the source is
the bulk. PMOS whose bulk is their own source (the cascodes) sit in wells of
their own, 2.2 um apart.

The units' centres are recorded by the script as it places them, and
tests/test_layout_core.py holds the centroids of each group's sides within
5 % of a unit pitch. As drawn they coincide for the array, the mirror, Gm1,
the sinks and the loads. A planted patch
(tests/faults/layout_centroid_swap.patch) swaps the array's first two units,
which DRC and LVS pass; it puts R1's and R2hi's centroids 0.20 pitch apart,
and the test fails it.

## Held nodes

The holding capacitors (XCH1, XCH2) sit side by side, 4 um apart, over the
sinks and the small NMOS. Their bottom plates are vss, so their top plates
see only vss below them, and no other Metal5 or TopMetal1 comes within 10 um.
Their top plates' tabs face each other across the gap.

Each pair of hold switches is drawn mirror-symmetric about one axis, the
NMOS pair's on the capacitors' gap: a dummy and a tie at each end, and the
stubs g2a, azs, out on one side and vref, azs, g2b on the other. A guard
stub of the pair's bulk stands outside each held node's stub, and no other
stub of either band enters between the guards. The capacitors' tabs take
their stubs from the NMOS switches' source stubs. In the channel, g2a and
g2b run next to the vss rail with a vss shield above each; each pair of a
hold pair's stubs, and every stub of g2a and g2b, runs to the farther of its
two tracks, so both cross the same tracks over the same length. The tracks of
azs and azsb run beside neither out's nor vref's.

The extracted core gives g2a and g2b 6.85 and 6.87 fF to azs and 2.12 fF
each to azsb, and out and vref 7.24 fF each to azs.

## Resistor array

The 24 rppd units (4u x 30.55u) form one row in the order
ABACCBABABAB BABABABCCABA (A is R1, B is R2hi, C is R2lo), which is
mirror-symmetric about its centre, with a dummy at each end whose two ends are
tied to the return. R1 runs from vset at its first unit's bottom pad to its
last unit's bottom pad; its nine links are Metal1 and Metal2, 5 um wide, in
bands just outside the pad rows, and R2lo's pairs turn at the top between
R1's top links.

R2hi's force and sense straps lie above the array, the return sense strap,
the return and R2lo's force and sense straps below it. Each of R2hi's pads
and each of R2lo's input pads has a force spur and a sense spur, each on its
own pad extension, so a sense strap meets its force strap only at the units'
own pads. R1's last unit returns on
the return sense strap, that is on the mean of R2hi's return pads. The
labels sit at the straps' middles: r2hi on both of R2hi's straps, vss on the
return and r2lo on both of R2lo's.

The core has one r2hi port and one r2lo port, so LVS sees each range's force
and sense straps as one net. tests/test_layout_core.py checks the Kelvin path
from the written GDS instead: each sense strap's own metal touches exactly
its units' pads (R2hi's ten top pads; R2hi's ten bottom pads and R1's last
pad; R2lo's two input pads) and is a separate net from its force strap until
the pads join them. The same file checks that every rppd unit of the
extracted netlist, dummies included, has the schematic's w and l, and Rz
its own.

The metal resistance in series with R1 (2.15 Ohm, 0.011 %) and in the 1 mA
path (0.9 Ohm) is a hand figure, because extraction is capacitance only. It
is worked out in [layout/README.md](../layout/README.md).

## Sign-off of the core

signoff/core.toml lists the core alone and includes the locked
signoff/core.limits.toml. The figures below come from one run of the
current drawing: `signoff run signoff/core.toml` in the CI run of commit
80d8186 (`bash .ci/run` on a fresh clone, verdict SIGNOFF PASS). The rules
bench of signoff/jasmine.toml in the same run (tools/layout_rules.py on
every drawn block's GDS) gives no LU.b and no wide-metal violation.

| check | result | time |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | 6.8 s |
| LVS | 57 devices and 15 ports match | 1.9 s |
| extraction | 1721 fF of wiring (core.wiring_fF) | 1.4 s |
| area | 29,757 um2 (core.area_um2) | |
| core_offset, extracted core | 9.5 uV at tt, 15.7 uV at ss_cold, 14.3 uV at ff_hot | 15 s |
| planted fault layout_gm1_row | caught by LVS | 4.9 s |

The planted fault (tests/faults/layout_gm1_row.patch) types one unit of the
Gm1 block as M1A where M1B belongs. LVS reports M1A at 100u and M1B at 60u
against the schematic's 80u each.

## Post-layout figures

signoff/jasmine.toml lists the core with its layout, as it lists bias_gen,
out_driver, the level shifters and the bridge with theirs, so the channel's
decks simulate every block extracted. signoff/core.toml keeps the other
blocks on their schematics, so that its row judges the extracted core alone.
`make post` runs the offset bench (row core_offset, through
signoff/core.toml) and one pulse of each range at the three corners with
every block extracted, and writes [post_layout_table.md](post_layout_table.md).

`signoff run signoff/core.toml` in that CI run gives the extracted core
-8.0 uV at the cathodic end and +9.5 uV at the anodic end at tt (vos_cath_v
and vos_anod_v in its offset bench's run.log). Before the other blocks were
drawn the extracted core read -6.4 uV and +10.5 uV, against -19.1 uV and
-2.3 uV for the schematic (`signoff sim signoff/jasmine.toml offset --corner
tt --schematic --samples 0`). The
channel's figures with every block extracted are in
[post_layout_table.md](post_layout_table.md).

The loop benches (loop_hi, loop_lo, loop_az, az_noise, offset_raw,
budget_hi) place the core's children one by one through
benches/loop_parts.inc, to reach Ch's nodes. They run on the children's
schematics, with the extracted core's capacitances on the amplifier's
internal nodes from benches/loop_loads.inc, and the other blocks extracted (`make loads`; a test fails when
that file differs from the extraction).
