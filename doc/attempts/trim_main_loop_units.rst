=====================================
Trim attempt 1: main loop of 32 units
=====================================

This is the first of three recorded attempts on trim_cover and trim_gain
(Trim range and trimmed gain, which gives the baseline, the method and the
spread analysis). It asks whether a larger main loop brings the untrimmed
pedestal inside the trim range of plus or minus 4% of I_B.

1. Change
=========

Q1, Q2, Q4 and Q5 were made 32 separate unit instances each instead of
eight, so a unit carries 3.1 uA. The wire-load estimates at X, A, Y, C1 and
Q5C were made four times larger. Q3, Qc1 and the folds carry the same
currents as before and were left alone. With CK at 150 fF the stability
bench read 21.3 degrees in the Q1 loop at tt, because node A now carries
four times the base capacitance, so CK went to 600 fF (20 by 20 um), which
gives 51.4 degrees. The copy's nominal die has a pedestal of -4.4 LSB and
takes code 28, on which the chain bench reads +0.101 dB at tt.

The copy was taken from the working tree between commits fcfb17b and
b458643, with the schematic's wire-load estimates, and ran under
``build/h5/attempt1`` with its own configuration. The figures come from
schematic ``signoff sim`` runs of the trim bench over the sign-off seeds 1
to 10 at every corner.

2. Results
==========

The table below sets the attempt beside the unchanged copy of the same
tree. A seed is inside when its margin is at least 1 LSB.

=========  =========  ===================  =======  ================  ======================
Circuit    Corner     Margin (LSB)         Outside  Gain inside (dB)  Runs without a figure
=========  =========  ===================  =======  ================  ======================
base       tt         -153.6 to +12.8      8        -0.07, +0.06      none
base       slow_cold  -151.5 to +12.4      8        no figure         gain of seeds 7, 8
base       fast_hot   -155.6 to +13.2      8        +0.49, +0.56      none
attempt1   tt         -170.6 to -2.5       10       none inside       seed 3, gain of 8, 10
attempt1   slow_cold  -168.2 to -2.0       10       none inside       gain of seeds 3, 8, 9
attempt1   fast_hot   -172.9 to -2.9       10       none inside       gain of seed 8
=========  =========  ===================  =======  ================  ======================

Every seed is outside at every corner, and the gain after trim reads from
-22.9 to +6.5 dB where the bench gave one. Seed 3 has no margin at tt
because its -14 dB trim reading ended 1.2% out of balance. Its pedestal
deck, run alone, gives -93 LSB, outside the range.

The standard deviation over the ten seeds at tt is 125 LSB against 50 LSB
for the unchanged copy. The main loop's share fell from 78 to 14 LSB, but
the replica's share, drawn afresh because the netlist order changed, rose
to 114 LSB, more than the whole spread of the unchanged copy. The share
that npn units do not touch (MOS devices, passives, second-order effects)
stayed at 33 LSB.

3. Cost
=======

The loop takes 148 npn units against 52, about 5800 um2 more, and
300 um2 of MIM for CK. The X node's pole, from a unit current injection
at zero input, fell from 7.7 to 3.0 GHz, and K's from 5.0 to 1.75 GHz.
The flatness bench gave no figure, because its 1 GHz case did not balance
after 20 shots (its presets alternated between 0.17, 0.25 and 0.33 V).
300 fF at K had already cost 2.2 dB at 1 GHz in the record of the
squarer's Q1 loop stability, so the 600 fF of this attempt is expected to
cost more.

4. Conclusion
=============

A larger main loop alone cannot meet either row. Its own share of the
spread falls as the law predicts, but the replica's share and the rest
remain several times the allowance of about 10 LSB, and the X and K poles
move toward the band. The attempt was not kept.
