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

The figures below come from one ``make crossings`` run of commit 127e7ba
(``build/crossings`` of a clean clone after its CI run), on the extracted squarer, averager and rooter and the
schematic of the bias, attenuator and pair. The chain figure is the -6 dB
reading against RMS(I_IN), vce the largest collector-emitter voltage of any
npn13G2 and input_peak the pair's peak input current at full scale, both from
the stress bench.

===================  ==============  ===============  ==========  ===============
Name                 chain (dB)      stability (deg)  vce (V)     input_peak (I_B)
===================  ==============  ===============  ==========  ===============
ff_hot_low           +0.023          52.4             0.968       0.741
ss_hot_low           -0.131          53.0             0.983       0.617
ff_cold_high         +0.169          no figure        1.016       0.911
ss_passives_bcs      -0.029          no figure        1.006       0.818
ff_passives_wcs      +0.072          54.9             1.105       0.685
===================  ==============  ===============  ==========  ===============

The chain and vce rows hold at every crossing. Two cases stand in
``signoff/pending`` under keys of their own.

The input peak exceeds the specification's 0.8 I_B at ff_cold_high and at
ss_passives_bcs (input_peak_crossings). The full-scale
drive is a fixed voltage, calibrated at the typical corner, and the pair's
transconductance rises with low rsil sheet resistance and at the cold end,
so its peak current follows them. The repair, a bias that makes I_B follow
the pair's degeneration, is not built; it is part of the reason of
input_peak_crossings.

At the same two crossings the stability bench gives no figure
(stability_crossings), a bench fault not repaired yet. At ss_passives_bcs
the walk's first operating point at zero input converges and the second,
at the same input from the hints of the first, fails with a singular matrix
at a Q1 collector; at ff_cold_high the walk's step from zero to -0.005 I_B
fails the same way (design notes, 28). The other three crossings give 52.4
to 54.9 degrees.

3. Settling and flatness at the lowest I_B
==========================================

I_B is lowest at ss_hot_low, where the averager settles slowest and the
loop nodes X and K have the least current to drive their capacitance. The
settle and flatness benches were run once there, on the six extracted
leaves at commit 024e5a5 (``signoff sim benches/crossings.toml settle
--corner ss_hot_low``, and the same for flatness). The figures are given
in the table below.

=================  ==========  ===========  ========================================
Figure             Value       Limit        Run
=================  ==========  ===========  ========================================
settle.time_us     0.3983 us   at most 0.5  build/sim_cross_settle, 4.8 CPU min
flatness.error_db  -1.1835 dB  within +-1   build/sim_cross_flatness, 8.1 CPU min
=================  ==========  ===========  ========================================

The settle figure holds. The flatness figure misses the specification's
1 dB. At 100 MHz the -6 dB reading is 23.113 uA against an RMS(I_IN) of
22.188 uA (+0.354 dB), and at 1 GHz 20.168 uA against 22.263 uA
(-0.858 dB). The case stands in ``signoff/pending`` as flatness_crossings.
The -14 dB reading of the settle run is 1.919 dB above RMS(I_IN) at this
crossing, which points to the nominal die's pedestal drift that the
pedestal row shows at slow_cold and fast_hot.
