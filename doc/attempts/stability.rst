===================================
Stability of the squarer's Q1 loop
===================================

The least phase margin of the chain's local loops is a row of the
specification (at least 45 degrees). The stability bench finds it in the
squarer's Q1 loop (K, follower Q3, node A, Q1 with its cascode): 23.5 degrees
at tt, 23.0 at slow_cold and 23.6 at fast_hot, from schematic runs of the
bench before the attempts below. The crossover runs from 0.5 to 8.4 GHz over
the input range, and node A, driven by Q3 at as little as a few microamperes
at the negative input peak, is the second pole.

Attempt 1
=========

The folds were cut to 7.5 units, which brings the loop's bias down from about
117 uA to about 100 uA, and the node-A sink went back to 225 uA, so that Q3
keeps about 40 uA at the negative full-scale peak. A 300 fF cap_cmim at K
(75 fF at RK in the replica) was added to make K the dominant pole. Scratch
runs of the stability bench on this circuit gave 62.5 to 64.6 degrees over
the three corners, but the flatness bench read the 1 GHz input 2.21 dB below
the 100 MHz one at tt (schematic), against the specification's 1 dB. Without
the capacitors, and with the fold and sink changes kept, the stability bench
read 25.9 degrees at tt, 26.5 at slow_cold and 25.1 at fast_hot.

Attempt 2
=========

The capacitor at K was halved to 150 fF (37.5 fF at RK). The stability bench
read 53.0 degrees at tt and the flatness bench -0.34 dB at tt, both from
schematic runs with ``signoff sim``. The whole sign-off run gives the other
corners.
