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
device. In the whole sign-off run of the clean-clone CI run (schematic), 7 of
the 30 seed runs gave figures. Their margins run from -71 to +25 LSB, and
their gain errors from -0.11 and +0.22 dB inside the range to +2.0 to +3.8 dB
outside it. The other seeds gave no figure: their zero-input readings clip, or
the shooting preset does not settle within its windows.

Attempts
========

No attempt is recorded yet. The plan names the three to make: unit counts,
replica scale and current density. Each is to be run with the trim bench over
the same ten seeds.
