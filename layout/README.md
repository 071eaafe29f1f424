# Metal resistance of R1's path and of the 1 mA path, by hand

Extraction is capacitance only, so the metal in series with R1 and in R2's
force path is worked out here from the drawing in core.py and the kit's
typical sheet and via values (parasitics/itf/sg13g2_typ.itf): Metal1
0.110 Ohm/sq, Metal2 to Metal5 0.088 Ohm/sq, 9 Ohm a cut for Via1 to Via4.
The straps and spurs were solved as a resistor network of the drawn
positions, with each unit at 2 kOhm.

## Metal in series with R1

R1 runs from vset at its first unit's bottom pad, through nine links, to its
last unit's bottom pad, which returns on the return sense strap (rgnd.sense).
That strap takes R2hi's ten return pads through equal spurs, so R1 returns on
their mean, as far as the strap weighs them equally (see the Kelvin taps
below). The mirror's line and the amplifier's line start from separate
extensions of the first unit's pad, so the mirror's current drops nothing
that the amplifier sees. Everything between the two taps is in series with
R1:

| part | layer and size | resistance |
|---|---|---|
| nine links between R1's units | Metal1 and Metal2 joined by Via1 arrays, 5 um wide, 115 um from pad centre to pad centre (55 um at the top, 60 um at the bottom) | 1.12 Ohm |
| ten pads to their top links | Metal1 and Metal2, 4 um wide, 0.55 um | 0.07 Ohm |
| eight pads to their bottom links | Metal1 to Metal3, 4 um wide, 2.55 um across the pad extensions | 0.16 Ohm |
| last unit's pad to the return sense strap | Metal1 to Metal3, 4 um wide, 8.2 um (0.07 Ohm), then 64 Via3 (0.14 Ohm) | 0.21 Ohm |
| return sense spurs and strap, from R1's entry to R2hi's pads | ten spurs of 2.0 Ohm (15 Via1, 15 Via2, Metal3 1.4 um wide, 24 Via3 each), strap of Metal4 and Metal5 4 um wide, entered beside its right end | 0.59 Ohm |
| total | | 2.15 Ohm, 0.011 % of R1 |

The 0.011 % raises the high range's current against the schematic. Metal's
temperature coefficient (3.5e-3/K) is twenty times the rppd's, so the share
moves to 0.013 % at 85 C and 0.009 % at -40 C.

## The force path and the Kelvin taps

The 1 mA enters at the r2hi label in the middle of the force strap, splits
into the ten R2hi units (100 uA each) and leaves at the vss label in the
middle of the return strap, so the drops along both straps are symmetric
about the array's centre.

| part | layer and size | resistance |
|---|---|---|
| force spurs, ten in parallel | 4 Via1 and 4 Via2 on the pad, Metal3 1.8 um wide, 24 Via3 (5.2 Ohm each) | 0.52 Ohm |
| return spurs, ten in parallel | 20 Via1 and 20 Via2 on the pad extension, Metal3 1.8 um wide, 24 Via3 (1.7 Ohm each) | 0.17 Ohm |
| force and return straps, label to the units | Metal4 and Metal5, 3 um wide each | 0.21 Ohm |
| total metal | | 0.90 Ohm, 0.9 mV at 1 mA |

These 0.9 mV cost headroom only. The loop regulates the sense strap, which
takes the ten units' top pads, and R1 returns on the mean of their bottom
pads, so the force path's drops fall outside the measured ratio as far as
the sense straps weigh the pads equally. The pads spread by 0.13 mV at the
top and 0.09 mV at the bottom at 1 mA, and with the weights of the drawn
straps the current then differs from ISET * R1 / R2 by -0.005 % with the
sense switch on the sense strap's middle, where its r2hi label sits, and by
at most +0.015 % with the switch at one of the strap's ends.

A sense strap meets its force strap only at the units' own pads; each pad's
force and sense spurs stand on separate pad extensions.
tests/test_layout_core.py checks this from the drawn GDS for R2hi's top and
bottom straps and for R2lo's.

## out_driver: the force path

The 1 mA enters at the sink label in the middle of the sink bus, runs
through XMD, the src bus and XSFH, and leaves at the r2hi label in the middle
of the force bus (layout/out_driver.py). Every source and drain strip of XMD
and XSFH carries Metal2 0.5 um wide over a row of 20 Via1 along its 10 um
finger, so Metal1 carries current only from each contact to the Via1 beside
it. A strip carries the current of the fingers beside it, and its drop along
the finger is a third of its resistance, for current that enters evenly along
it. Contacts are taken at 17 Ohm (ContIntActiv in the same itf file).

| part | layer and size | resistance |
|---|---|---|
| sink bus, label to XMD's drain strips | Metal2 2 um wide, 4.2 um to the outer strips | 0.04 Ohm |
| XMD's six drain strips | Metal2, 3 um across the guard ring and 10 um along the fingers | 0.19 Ohm |
| | 120 Via1 | 0.08 Ohm |
| | 174 contacts | 0.10 Ohm |
| XMD's seven source strips, src bus, XSFH's six drain strips | Metal2, 3 um across the ring and 10 um along the fingers; bus 2 um wide | 0.31 Ohm |
| | 140 and 120 Via1 | 0.15 Ohm |
| | 203 and 174 contacts | 0.20 Ohm |
| XSFH's five source strips | Metal2, 10 um along the fingers and 1 um to the force bus | 0.15 Ohm |
| | 100 Via1 | 0.09 Ohm |
| | 145 contacts | 0.12 Ohm |
| force bus, strips to the r2hi label | Metal2 2 um wide, 3.3 um to the outer strips | 0.03 Ohm |
| total | | 1.44 Ohm, 1.4 mV at 1 mA |

Of the total, 1.03 Ohm is metal and vias. These 1.4 mV cost headroom only:
the loop regulates R2's own terminal through the sense switch, whose piece of
r2hi stays apart from the force bus inside the block
(tests/test_layout_out_driver.py checks both ports from the drawn GDS).

The path is sized for 2 mA from SG13G2 process specification, section 2.15.
Its narrowest Metal2 is the two buses, 2 um wide (1 um needed), and no strip
carries more than 0.4 mA at 2 mA, 0.8 mA/um. Its narrowest cuts are XSFH's
source strips, with 100 Via1 (5 needed) and 145 contacts (7 needed).

## bias_gen: the lines

The bias generator carries no 1 mA path: its four branches take 30 uA from
vdd in all, and the lines pb, pbc, nb and nbc feed gates only. Its wiring
is the core's. Stubs are 0.3 um Metal3 from the NMOS band and 0.3 um Metal5
from the PMOS band, tracks 0.4 um Metal4, and the vss and vdd rails 2 um
Metal4. What matters is the drop between matched units' sources, since it
shifts a copy's current by gm/Id (about 8 /V) times the drop. Each unit has
its own source stub and every unit carries the same current, so the stubs
drop alike and only the rails differ (Metal4 at 0.088 Ohm/sq, from
parasitics/itf/sg13g2_typ.itf):

| part | layer and size | resistance | current | drop |
|---|---|---|---|---|
| vss rail along the NMOS units, label to the last unit's stub | Metal4 2 um wide, 14.7 um | 0.65 Ohm | 25 uA falling to 10 uA | 11 uV |
| vdd rail along the PMOS units, label to the last unit's stub | Metal4 2 um wide, 20.4 um | 0.90 Ohm | 17.5 uA falling to 7.5 uA | 11 uV |

The units of each member straddle the row's centre, so their mean source
voltages differ by under 2 uV: below 0.002 % of a branch.

## hbridge: the force path

Each switch is one PCell with its source and drain strips widened to 0.5 um
and doubled on Metal2 and Metal3, a Via1 and a Via2 every 0.48 um along
them. The sources reach a source bar of Metal1 to Metal3 below the fingers,
the drains a bar of Metal2 and Metal3 above the gate bar, and both bars leave
the switch's guard rings as straps of Metal2 and Metal3 as wide as the
device. Each switch has two rings: its own tie (P+ around an NMOS, N+ in the
well around a PMOS) and, 1.6 um outside that ring's tie or well, a ring of
the other type (an N+ ring in an N-well tied to vdd around an NMOS, a P+
ring tied to vss around a PMOS's well), because the electrode's terminals
go past the rails at a phase change. The rings reach their rails on Metal2
over the other rings: the NMOS's inner ring down to the vss rail and up to
the PMOS's outer ring, the PMOS's inner ring down to the NMOS's outer ring. SPx's source strap joins the vdd bus, SNx's source strap the sink
bus, and the drain straps of SPx and SNx meet in the electrode strap that
carries the ex label. The two halves are mirror images about the block's
axis, where the vdd and sink labels sit. Each half's drivers stand in three
columns on the vss rail, under a vdd rail of their own that joins the vdd
bus at the block's edge, which keeps their gate and drain links short.

At the design current of 2 mA (SG13G2 process specification, section 2.15)
the narrowest cut is across SNx's two drain strips, 1.0 um of each of
Metal1, Metal2 and Metal3 (5 mA). Every other cut is wider: the straps and
bars are at least 2 um of Metal2 and Metal3. The fewest cuts in series are
SNx's 46 drain contacts and the 32 Via1 of its drain strips; the electrode
strap has 32 Via2 and the buses 88 a layer.

The metal from the vdd label through SP2 to the e2 label and from the e1
label through SN1 to the sink label, with the typical values of
parasitics/itf/sg13g2_typ.itf (Metal1 0.110 Ohm/sq, Metal2 and Metal3
0.088 Ohm/sq, 9 Ohm a via, 17 Ohm a contact to Activ). Layers joined by
dense via arrays count as parallel sheets (0.031 Ohm/sq for Metal1 to
Metal3, 0.044 Ohm/sq for Metal2 and Metal3). A strip that takes its current
along the active counts a third of that length.

| part | layer and size | resistance |
|---|---|---|
| vdd bus, label to SP2's strap | Metal1 to Metal3, 2 um wide, 7.9 um | 0.12 Ohm |
| SP2's source strap and bar | Metal2 and Metal3, 6.74 um wide, 6.0 um; bar Metal1 to Metal3, 2 um | 0.05 Ohm |
| SP2's five source strips and their 90 Via1 | Metal1 to Metal3, 0.5 um wide, 1 um plus 8 um along the active | 0.16 Ohm |
| SP2's four drain strips and their 64 Via1 | Metal1 to Metal3, 0.5 um wide, 8 um along the active, then Metal2 and Metal3 1 um | 0.20 Ohm |
| SP2's drain bar and strap, half the electrode strap | Metal2 and Metal3, 6.74 um and 3.82 um wide | 0.06 Ohm |
| SN1's drain strap and bar, half the electrode strap | Metal2 and Metal3, 3.82 um wide | 0.11 Ohm |
| SN1's two drain strips and their 32 Via1 | as SP2's | 0.41 Ohm |
| SN1's three source strips and their 54 Via1 | as SP2's | 0.28 Ohm |
| SN1's source bar and strap | Metal1 to Metal3, then Metal2 and Metal3, 3.82 um wide | 0.09 Ohm |
| sink bus, SN1's strap to the label | Metal2 and Metal3, 2 um wide, 9.8 um | 0.21 Ohm |
| contacts to the active | SP2 115 and 92, SN1 69 and 46 | 0.95 Ohm |
| total | | 2.6 Ohm, 2.6 mV at 1 mA |

The other polarity (SP1, SN2) crosses the same lengths of bus in the other
proportion and gives the same figure. The outer rings lengthened each
switch's straps by 3.3 um and each bus by as much, which added 0.2 Ohm to
the 2.4 Ohm of the single rings: bridge_drop with the resistance extracted
reads 127.9 mV at tt (signoff run signoff/hbridge.toml on the double rings)
against 127.65 mV before. Magic's resistance extraction
(`parasitics = "rc"`, which both configurations use for hbridge) adds
2.6 mV to bridge_drop at tt, against the capacitance-only extraction
(signoff sim signoff/hbridge.toml bridge_drop, 127.65 mV and 125.02 mV).

## levelshift

The NMOS stand in a row on the vss rail and the PMOS in a row under the vdd
rail, and the bleeder (W/L 0.3/80) lies above the vdd rail in the same well,
flipped so that its drain and gate drop at its left end beside b's other
terminals.
Every terminal drops to one Metal2 track a net in the channel between the
rows, gates on Metal1 and drains on Metal3. XMNA's source, which is in,
stands 1 um off the rail. XCB stands over the vdd rail and XCA over the vss
rail, each with its top plate's TopMetal1 tab reaching down or up into the
channel, and the tab covers the whole top plate, which on XCA is narrower
than TM1.a allows.
