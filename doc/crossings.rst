=======================
Crossings of the ranges
=======================

The sign-off corners put slow transistors with the cold end and low supply,
and fast transistors with the hot end and high supply. The crossings below
pair the other ends, and set the kit's resistor and capacitor corners
against the transistors'. ``make crossings`` runs the chain, stability,
stress, settle, flatness and start-up benches once at each crossing
(``benches/crossings.toml``, which includes the sign-off configuration and
adds these corners). CI does not run them.

1. Crossings
============

The five crossings are listed in the table below. Each uses the trim code
of its transistor process (``benches/trim_code.inc``).

===================  =======  =========  ======  =====================  =====
Name                 Process  Temp (C)   VDD     Resistors, capacitors  HBT
===================  =======  =========  ======  =====================  =====
ff_hot_low           ff       70         2.7 V   bcs                    bcs
ss_hot_low           ss       70         2.7 V   wcs                    wcs
ff_cold_high         ff       -20        3.3 V   bcs                    bcs
ss_passives_bcs      ss       27         3.0 V   bcs                    wcs
ff_passives_wcs      ff       27         3.0 V   wcs                    bcs
===================  =======  =========  ======  =====================  =====

2. Results
==========

The figures below come from one ``make crossings`` run of commit 86a0abf
(build/crossings), on the extracted leaves with R_E of rsil, and the start-up
and stability reruns at ff_passives_wcs in build/cross_fpw. The chain figure
is the -6 dB reading against RMS(I_IN), flatness the 1 GHz reading against
the 100 MHz one, settle the time to stay within 10% after the step from
-14 dB to FS, vce the largest collector-emitter voltage of any npn13G2 and
input_peak the pair's peak input current at full scale, both from the stress
bench, and start-up the time for I_R and VBN to stay within 1% after the
1 us supply ramp.

===================  ==========  ==========  ==========  ===========  =======  ===========  ==========
Name                 chain (dB)  flat. (dB)  settle (us) stab. (deg)  vce (V)  peak (I_B)   start (us)
===================  ==========  ==========  ==========  ===========  =======  ===========  ==========
ff_hot_low           +0.038      -0.375      0.315       no figure    0.970    0.727        2.28
ss_hot_low           -0.028      -1.813      0.500       51.99        0.964    0.730        2.40
ff_cold_high         +0.032      -0.051      0.158       51.44        1.175    0.765        2.14
ss_passives_bcs      -0.025      -0.042      0.237       48.13        1.019    0.737        2.45
ff_passives_wcs      +0.031      -0.901      0.356       no figure    1.044    0.753        no figure
===================  ==========  ==========  ==========  ===========  =======  ===========  ==========

With I_B set by the reference through R_REF, the input peak stays between
0.727 and 0.765 I_B at every crossing, against 0.617 to 0.911 I_B with the
earlier fixed I_B, and vce, the chain and settle hold everywhere. Settle at
ss_hot_low lies exactly on its 0.5 us limit. The vce column holds settled
states alone, and these runs predate the fold line of the bias block.

``signoff sim`` runs of commit 9614480, with the fold line, read -1.95 dB of
flatness at ss_hot_low (build/x_flat), and the stability bench again gave
no figure at ff_hot_low and ff_passives_wcs (build/x_stab). The start-up
bench gave 2.88 us and 1.157 V of largest power-up V_CE at ff_cold_high,
and stopped on a time step too small at the other four crossings as the
fold line comes up (build/x_startup). With a 2 ns step in place of 10 ns,
a trial that is not committed, ss_hot_low and ss_passives_bcs read 0.998
and 1.057 V, ff_hot_low still stopped and ff_passives_wcs still found the
bandgap's zero-current state (build/x_startup2).

Flatness misses the specification's 1 dB at ss_hot_low, where I_B is lowest
and the loop nodes X and K are slowest, and comes within 0.1 dB of it at
ff_passives_wcs. The case stands in ``signoff/pending`` as
flatness_crossings, and its repair belongs with the loop-node capacitance
of the drawn chain.

The stability bench gives no figure at ff_hot_low and ff_passives_wcs, as at
fast_hot, and the start-up bench none at ff_passives_wcs, whose final
operating point falls back to a transient one that finds the bandgap's
zero-current state. Both are bench faults that are not repaired
(stability_crossings and startup_crossings in ``signoff/pending``, design
notes 47). The stability runs of ss_hot_low, ff_cold_high and
ss_passives_bcs started before the bench's hint files changed, and the
bias block then still had half its present compensation capacitance
(design notes 46), which affects the bandgap loop's margin and its start-up
time alone.
