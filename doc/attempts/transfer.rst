=========================
Transfer over 14 dB range
=========================

The specification asks that the transfer follow the ideal RMS law within
1 dB from full scale to 14 dB below, for a 100 MHz sine, at the worst
corner (transfer), and within 1 dB over 17 dB as a stretch row (range17).

Baseline
========

In the whole sign-off run of the clean-clone CI run of commit 0a9e375
(schematic), the transfer error is 0.73 dB at tt, 0.68 dB at slow_cold and
1.02 dB at fast_hot, so the row is missed at fast_hot by 0.02 dB. The 17 dB
figures are 1.34, 1.36 and 1.80 dB. At every corner the error grows towards
the lowest level (-0.03 to +0.20 dB at full scale, 0.68 to 1.02 dB at 14 dB
below), which is the signature of a residual pedestal after trim. The
nominal die is trimmed at 27 C and 3.0 V, and its trim array's bits are
single devices of unequal width that do not scale, so the chosen code
leaves one to two LSB, and the residual moves with corner (design review
cases V3 and V4).

Attempts
========

No attempt is recorded yet. The repairs named in the design review are the
first to try: bits built from equal unit devices, and Q5 cascoded so that it
sees the replica's collector voltage.
