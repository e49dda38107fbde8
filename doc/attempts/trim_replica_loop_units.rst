===========================================
Trim attempt 3: replica loop of eight units
===========================================

This is the third of three recorded attempts on trim_cover and trim_gain
(Trim range and trimmed gain, which gives the baseline, the method and the
spread analysis). It keeps the replica at I_B/4 and gives its loop the
main loop's unit count, at a quarter of the main loop's density, to learn
whether the replica's share of the spread follows the unit count alone.

1. Change
=========

QR1, QR2, QR4 and QR5 were made eight units each, as in the main loop,
and QRP, QRN, QRC1 and QR3 four units each, so the replica's npn run at a
quarter of the main loop's density (3.1 to 7.8 uA a unit). The wire-load
estimates at RX and RK were made four times larger. The MOS devices and
the mirror of four are unchanged. The nominal die has a pedestal of
-2.8 LSB. The trim procedure gives it code 30, which leaves a negative
pedestal, so the chain bench was run at code 29 and reads +0.064 dB at tt.

The copy was taken from the working tree between commits fcfb17b and
b458643, with the schematic's wire-load estimates, and ran under
``build/h5/attempt3`` with its own configuration. The figures come from
schematic ``signoff sim`` runs of the trim bench over the sign-off seeds 1
to 10 at every corner.

2. Results
==========

The table below sets the attempt beside the unchanged copy of the same
tree. A seed is inside when its margin is at least 1 LSB.

=========  =========  ===================  =======  ================  =====================================
Circuit    Corner     Margin (LSB)         Outside  Gain inside (dB)  Runs without a figure
=========  =========  ===================  =======  ================  =====================================
base       tt         -153.6 to +12.8      8        -0.07, +0.06      none
base       slow_cold  -151.5 to +12.4      8        no figure         gain of seeds 7, 8
base       fast_hot   -155.6 to +13.2      8        +0.49, +0.56      none
attempt3   tt         -72.3 to +27.7       7        -0.02, -0.02      gain of seeds 3, 5
attempt3   slow_cold  -71.9 to +28.3       7        no figure         seed 5, gain of the other nine
attempt3   fast_hot   -72.6 to +27.6       7        -0.45, +0.04      gain of seed 3
=========  =========  ===================  =======  ================  =====================================

Three seeds are inside at every corner. The gains inside are within
0.5 dB wherever the bench gave one. At slow_cold the start's supply sweep
stopped near 2.0 V with a time step too small in the bias npn XQB1_0 for
seven seeds, and the -14 dB trim reading of seed 5 did not settle after
20 shots. Seed 5's pedestal is -40 LSB at the other two corners, outside
the range.

The replica's share of the spread is 52 LSB, where the law gives 57 LSB
for eight units, and the nominal pedestal moved by only 2.5 LSB at a
quarter of the density, so the density enters neither the spread nor, to
speak of, the mean. The main loop's draws are the same as in the
unchanged copy, because the main loop comes first in the netlist, and its
share (78 LSB) now dominates. The rest is 26 LSB.

3. Cost
=======

The loop takes 88 npn units against 52, about 2200 um2 more, and no
current. The replica loop's margin fell from 54.4 to 39.8 degrees with
the capacitor at RK left at 37.5 fF, which misses the stability row. A
larger capacitor there costs no signal bandwidth, but it was not tried.

4. Conclusion
=============

The replica's share follows the kit's law of 20%/sqrt(N) for a loop of
four devices, so equal counts in both loops would need 512 units per loop
device for the npn share alone, and the rest of 26 LSB is itself more
than twice the allowance. The attempt was not kept.
