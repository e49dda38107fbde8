==================================
Trim attempt 2: replica at I_B / 2
==================================

This is the second of three recorded attempts on trim_cover and trim_gain
(Trim range and trimmed gain, which gives the baseline, the method and the
spread analysis). It asks whether a replica at twice its scale, with
every device doubled at the main loop's density, brings the untrimmed
pedestal inside the trim range.

1. Change
=========

The replica was moved from I_B/4 to I_B/2. Its pair has two units per
side with 80 kohm base and 2.4 kohm emitter resistors, the tail is 20 um
wide, the folds 37.5 um, and the node sinks 22.5 and 10 um. QR1, QR2, QR4
and QR5 have four units each, QRC1 and QR3 two, and the capacitor at RK is
74 fF. The pedestal mirror is two diode units of 40 um against the four
output units, so that it scales by two. The nominal die has a pedestal of
-0.3 LSB at code 32, where the chain bench reads +0.024 dB at tt.

The copy was taken from the working tree between commits fcfb17b and
b458643, with the schematic's wire-load estimates, and ran under
``build/h5/attempt2`` with its own configuration. The figures come from
schematic ``signoff sim`` runs of the trim bench over the sign-off seeds 1
to 10 at every corner.

2. Results
==========

The table below sets the attempt beside the unchanged copy of the same
tree. A seed is inside when its margin is at least 1 LSB.

=========  =========  ===================  =======  ======================  ================================
Circuit    Corner     Margin (LSB)         Outside  Gain inside (dB)        Runs without a figure
=========  =========  ===================  =======  ======================  ================================
base       tt         -153.6 to +12.8      8        -0.07, +0.06            none
base       slow_cold  -151.5 to +12.4      8        no figure               gain of seeds 7, 8
base       fast_hot   -155.6 to +13.2      8        +0.49, +0.56            none
attempt2   tt         -42.4 to +20.5       7        -0.36, +0.10, +0.22     gain of seed 6
attempt2   slow_cold  -41.4 to +19.7       7        +0.08, +0.54            seed 9, gain of 2, 3, 4, 6, 7
attempt2   fast_hot   -43.5 to +21.4       8        -0.21, +0.18            none
=========  =========  ===================  =======  ======================  ================================

This is the best of the three attempts. Three seeds are inside at tt and
slow_cold and two at fast_hot, where seed 5 misses the spare LSB by
0.01 LSB. Of the seeds inside, every gain but one is within 0.5 dB, and
seed 1 reads +0.54 dB at slow_cold. Seed 9 at slow_cold has no figure,
because the trim procedure refused its readings (R0 and R16 differ by 3%
and R14 lies below R0). Its pedestal, as the bench measured it, is
-61 LSB, outside the range.

The standard deviation over the ten seeds at tt is 52 LSB. The replica's
share fell from 75 to 54 LSB, and the rest, from MOS devices, passives and
second-order effects, fell from 32 to 23 LSB, the smallest of the circuits
tried, because the replica's MOS devices have twice the area. The main
loop's share is unchanged at 78 LSB.

3. Cost
=======

The loop takes 64 npn units against 52, about 720 um2 more, and the
replica's MOS area doubles. The supply bench reads 1355.7 uA at tt, over
the supply row's 1200 uA. The replica at I_B, with eight units per loop
device and a mirror of one, would add about 540 uA to the reference's
figure, three times this step. The signal path is unchanged, and the
replica loop's margin is 55.7 degrees.

4. Conclusion
=============

Seven or eight of the ten seeds stay outside the range, the spread is
still five times what the range allows, and the supply row is lost. The
attempt was not kept.
