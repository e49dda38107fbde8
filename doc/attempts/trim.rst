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
device. In the whole sign-off run of the clean-clone CI run of commit 1c050fc
(schematic), 7 of the 30 seed runs gave figures. Once every bench started
from the supply sweep (design note 2), the whole sign-off run of the
clean-clone CI run of commit 57ca49a (schematic) gave figures on 22 of the 30
runs. Their margins run from -226 to +25 LSB. Only seed 2 lies inside the
range, with gain errors of -0.45, -0.11 and +0.22 dB at slow_cold, tt and
fast_hot. The seeds above the range read +1.5 to +7.2 dB high after trim.
Seeds 3, 4 and 7 have a negative pedestal. Their readings clip at the
rooter's keep-alive level of 1.8 to 2.4 uA, just above the procedure's
clipping floor of 1.77 uA, so the procedure refuses them and most of those
runs give no figure.

Attempts
========

No attempt is recorded yet. The plan names the three to make: unit counts,
replica scale and current density. Each is to be run with the trim bench over
the same ten seeds.
