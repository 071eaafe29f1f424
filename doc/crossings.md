# Crossings of the corners

The sign-off corners (tt, ss_cold, ff_hot) pair slow MOS with cold, a low
supply and high-resistance passives, and fast MOS with hot, a high supply and
low-resistance passives. The crossings below pair them the other way, to
catch a block that only works because its worst cases never meet. They are
defined in runs/crossings.toml, which includes the channel's configuration
and adds the corners:

| corner | MOS | VDD | temperature | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold | ss | 3.0 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_hot_3v0 | ss | 3.0 V | 85 C | wcs |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs |
| sf_hot_3v0 | sf | 3.0 V | 85 C | typical |
| fs_hot_3v0 | fs | 3.0 V | 85 C | typical |

Rows that carry their own temperatures (pm_hi, pm_lo, pm_autozero and
compliance) run at -40 C and 85 C at each crossing, so their columns depend
only on the process and the supply.

`make crossings` runs each block's shortest benches (offset, loop_hi,
loop_lo, loop_az, az_noise, hbridge_order, powerup) and one pulse of each
range (channel_hi, channel_lo, compliance) once at every crossing, outside
CI, and writes [crossings_table.md](crossings_table.md). The run of commit
6f7ce2e, with every analog block extracted (the loop benches on the core's
schematic with its extracted wire loads), met every row at every crossing,
as the run of e8738ef had with only the core extracted, so no block was
changed and no crossing was added to the sign-off configuration. The
smallest margins are the tops' make-before-break at ss_cold (3.8 ns, the
bridge's drivers extracted) and gap_current at ff_hot_wcs (84 uA against
100 uA). The run on commit 5007c27,
missed settle_loop_hi at ff_hot_3v0 and fs_hot_3v0 (4.02 us). That was the
measurement's window reaching past the hand-over, and the fix is in
doc/failures.md. The low range's error moves most. It is
largest at ff_hot_wcs (3.6 V, 85 C), as at the sign-off corner ff_hot, and
about half of that at the 3.0 V crossings.
