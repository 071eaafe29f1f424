# Metal resistance of the 1 mA path, by hand

Extraction is capacitance only, so the metal in R2's force path is worked
out here from the drawing in core.py and the kit's typical sheet and via
values (parasitics/itf/sg13g2_typ.itf): Metal1 0.110 Ohm/sq, Metal2 to Metal5
0.088 Ohm/sq, 9 Ohm a cut for Via1 to Via3.

The 1 mA enters at the r2hi label on the force strap, splits into the ten
R2hi units (100 uA each) and leaves at the vss label on the return strap.
Both straps take their current in at the array's left end, so the drop
grows towards the far units. The table gives the mean drop over the ten
units, which is the strap's share of the path, and the far unit's drop.

| part | layer and size | resistance |
|---|---|---|
| force strap, label to the units (1 to 106 um) | Metal4, 3.0 um wide (0.029 Ohm/um) | 1.03 Ohm (far unit 1.57 mV at 1 mA) |
| force spurs, ten in parallel | 5 Via1, 5 Via2, Metal3 2.4 x 5 um, 30 Via3 each (4.1 Ohm) | 0.41 Ohm |
| return spurs, ten in parallel | as the force spurs | 0.41 Ohm |
| return strap, label to the units (16 to 121 um) | Metal4, 3.0 um wide | 1.47 Ohm (far unit 2.0 mV) |
| total metal | Metal4 2.50, vias 0.78, Metal3 0.04 | 3.3 Ohm, 3.3 mV at 1 mA |

These 3.3 mV cost headroom only. The loop regulates the sense strap, which
takes the mean of the ten units' top pads through equal spurs, and R1
returns on the return sense strap (rgnd.sense), which takes the mean of
their bottom pads. So the strap and spur drops above fall outside the
measured ratio.

What the Kelvin taps do not remove is the metal in series with R1, which
carries the 10 uA set current:

| part | layer and size | resistance |
|---|---|---|
| nine links between R1 units | Metal1 lines, 142 um long, 2 um wide | 7.8 Ohm |
| return, last unit to the sense strap | Metal1, 13 um x 2 um and 43 um x 3 um | 2.3 Ohm |
| via stack onto the sense strap | 24 cuts a level, Via1 to Via3 | 1.1 Ohm |
| sense spurs, ten in parallel | one cut a level | 2.7 Ohm |
| sense strap, entry to the units' centroid | Metal4, 2 um wide, about 67 um | 2.9 Ohm at most |
| total | | 17 Ohm, 0.08 % of R1 |

R1's top is tapped at its pad by two spurs, one from the mirror and one to
the amplifier, so the mirror's current drops nothing that the amplifier
sees. The 0.08 % shifts the high range's current up against the schematic
and stays within the 0.1 % line that the error budget gives to metal drops.
