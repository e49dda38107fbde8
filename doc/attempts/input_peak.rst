==================================
Input peak at the range crossings
==================================

The specification holds the pair's peak input current at full scale to at
most 0.8 I_B (input_peak). At the three sign-off corners it is met (0.748,
0.784 and 0.741 I_B at tt, slow_cold and fast_hot in the whole sign-off run
of the clean-clone CI run of commit 7d38523, schematic bias, attenuator and
pair). The specification also asks each block's shortest bench to be run at
the crossings that its ranges allow.

Baseline
========

In the ``make crossings`` run of commit 127e7ba (extracted squarer, averager
and rooter, schematic bias, attenuator and pair) the stress bench read
0.911 I_B at ff_cold_high (ff, -20 C, 3.3 V, bcs passives) and 0.818 I_B at
ss_passives_bcs (ss transistors, bcs passives, 27 C, 3.0 V); the other three
crossings read 0.617 to 0.741 I_B. The full-scale drive is a fixed voltage,
calibrated at the typical corner. The pair's transconductance is set by its
rsil degeneration and by the bipolar re, so low sheet resistance (bcs) and
the cold end raise its peak current against an I_B that follows neither.

Attempts
========

No attempt is recorded yet. The first repair to try is a bias whose I_B
follows the pair's degeneration resistor, so that the ratio of peak current
to I_B no longer moves with the rsil corner; the cold end then needs the
remaining temperature term checked at ff_cold_high.
