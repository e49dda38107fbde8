==========================
Trim range and trimmed gain
==========================

The specification asks that the trim range cover every seed's untrimmed
pedestal with one LSB to spare (trim_cover) and that the gain at -6 dB after
trim be within 0.5 dB (trim_gain), over ten mismatch seeds at each corner.
The plan's analysis expects both to fail: the kit gives every npn13G2
instance a 10% area spread, so a loop of four devices of N units has a
20%/sqrt(N) spread, and the pedestal spread is several times the trim range
of plus or minus 4% of I_B.

Baseline
========

The first cut uses eight units per main loop device and two per replica
device. In the whole sign-off run of the clean-clone CI run of commit
1c050fc (schematic), 7 of the 30 seed runs gave figures. The trim bench now
measures each seed's untrimmed pedestal directly, with AV held at 0.58 V,
and every one of the 30 runs gives both figures in the whole sign-off run of
the clean-clone CI run of commit 0a9e375 (schematic). The pedestal errors
run from -237 to +289 LSB, so the margins run from -258 to +25 LSB. Only
seed 2 lies inside the range, with gain errors of -0.45, -0.10 and +0.22 dB
at slow_cold, tt and fast_hot. The seeds above the range read +1.5 to +7.2
dB high after trim, and seeds 3, 4 and 7, whose pedestal is negative, read 9
to 23 dB low at code 0.

Attempts
========

No attempt is recorded yet. The plan names the three to make: unit counts,
replica scale and current density. Each is to be run with the trim bench over
the same ten seeds.
