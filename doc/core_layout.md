# The core's layout

The core (loop_amp, input_mirror and res_array, cells/core.sp) is drawn by
layout/core.py with the kit's PCells (nmosHV, pmosHV, rppd, cmim, ptap1,
ntap1) and written to build/gds/core.gds by `make layout`. The GDS is built,
never committed. The picture below comes from `make layout-png`.

![core layout](core_layout.png)

## Floorplan

The core is 393 um wide and 120 um high. A routing channel of Metal4
tracks, one for each net, runs across the middle. Below it sit the NMOS
devices, the resistor array, Rz and the three capacitors, which reach their
tracks with vertical Metal3 stubs. Above it sit the PMOS devices, turned so
that their gates face the channel, which reach their tracks with Metal5
stubs. The ports are labels on the tracks' left ends, except r2hi, r2lo and
vss, which are labelled on the resistor array's straps.

Each MOS is the kit's PCell with its gate fingers joined by a poly bar and a
Metal1 bar above the active area, its sources joined by a Metal1 bar below,
and its drains by a Metal2 bar across the middle. A device's source and drain
stubs have its gate's stub between them, so that no held node runs beside its
switch's other side.

| group | arrangement |
|---|---|
| Gm1 pair (M1A, M1B, 80u/4u each) | four units of 20u a side (2 fingers each), ABBA ABBA, one well on tail1 with ties between the pairs |
| folding sinks (MNFA, MNFB, 32u/8u) | two units of 16u a side, AB BA with a substrate tie in the middle |
| loads (MPLA, MPLB, 32u/8u) | two units of 16u a side, AB BA |
| mirror pair (MP1, MP2, 30u/8u) | three units of 10u a side, interdigitated AB AB AB |
| holding capacitors (XCH1, XCH2) | side by side, 4 um apart and at least 10 um from anything else, with the same tabs; g2a and g2b run between vss shield tracks in the channel |

PMOS whose bulk is their own source (the Gm1 pair, the Gm2 pair, the tail
cascode, the mirror cascodes and the load cascodes) sit in wells of their
own, 4 um apart. Every well has 1 um wide ntap1 ties at its ends and between
unit groups; substrate ties (ptap1) sit between the NMOS groups, so that the
kit's LU.a and LU.b rules hold.

Every device keeps the schematic's total W, L and finger count. The split
units are merged by LVS, so the schematics are unchanged apart from their
estimated wire loads, which were removed.

## Resistor array

The 24 rppd units (4u x 30.55u) form one row in the order
ABABACCBABAB BABABCCABABA (A is R1, B is R2hi, C is R2lo), which is
mirror-symmetric about its centre, with a dummy at each end whose two ends
are tied to the return. R1's nine links and R2lo's two links are Metal1
lines just outside the pad rows, so that no via sits between two units of R1.

R2hi and R2lo have Kelvin taps. Each unit's top pad has a wide force spur to
the force strap and a thin spur to the sense strap, and the two straps meet
only at the pads. R1's top is tapped the same way, one spur from the mirror
and one to the amplifier. At the bottom, R2hi's return pads have a force
spur to the return strap and a thin spur to a return sense strap, and R1's
last unit returns on that sense strap. R1 thus returns on the mean of R2hi's
return pads, not on a point of the strap that carries the 1 mA.

The metal resistance of the 1 mA path is a hand figure, because extraction
is capacitance only. It is worked out in [layout/README.md](../layout/README.md),
both for the force path outside the Kelvin taps (headroom only) and for the
metal left in series with R1, which shifts the high range's current against
the schematic.

## Sign-off of the core

signoff/core.toml lists the core alone and includes the locked
signoff/core.limits.toml. The figures below come from
`signoff run signoff/core.toml` on commits 07cb1d5 and 614680c, which gave
the same figures (verdict SIGNOFF PASS both times).

| check | result | time |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | 9.1 s |
| LVS | 57 devices and 15 ports match | 1.5 s |
| extraction | 1763 fF of wiring (core.wiring_fF) | 1.5 s |
| area | 47,178 um2 (core.area_um2) | |
| planted fault layout_gm1_row | caught by LVS | 2.5 s |

The planted fault (tests/faults/layout_gm1_row.patch) types one unit of the
Gm1 row as M1A where M1B belongs. LVS reports M1A at 100u and M1B at 60u
against the schematic's 80u each.

Before the whole core, two probe cells went through the same checks: a
strapped NMOS pair with its substrate tie (DRC 8 s, LVS 1 s) and the
resistor array with its dummies (DRC 5 s, LVS under 1 s). Both passed at the
first attempt.

## Post-layout figures

signoff/jasmine.toml lists the core with its layout, so the channel's decks
simulate the extracted core, with bias_gen, out_driver, the level shifters and
the bridge on their schematics. `make post` runs the offset bench (row
core_offset, through signoff/core.toml) and one pulse of each range at the
three corners on the extracted core, and writes
[post_layout_table.md](post_layout_table.md), which also gives the interphase
interval and the largest electrode current in it.

The first cut of the layout read 44 uV at tt on the offset bench of that
time (a static load, controls at VDD levels behind 1 kOhm), against 2.8 uV for
the schematic; doc/failures.md traces most of it to unequal coupling into the
held nodes. With the offset bench as it is now (the electrode driven through
the bridge, the controls through kit buffers and level shifters), the
extracted core reads 15.9 uV at tt (`signoff sim signoff/core.toml offset`)
and the schematic 19.1 uV (`signoff sim signoff/jasmine.toml offset --corner
tt --schematic --samples 0`).

The loop benches (loop_hi, loop_lo, loop_az, az_noise, offset_raw,
budget_hi) place the core's children one by one through
benches/loop_parts.inc, to reach Ch's nodes. They run on the children's
schematics, which no longer carry estimated wire loads.
