========
CI time
========

CI (``.ci/run``) builds everything from source, runs the tests and the
layout rule measurement, and signs off each configuration in signoff/ with
``signoff run`` (``scripts/signoff_all.sh``). signoff spreads the runs of
a configuration over the cores that ``-j`` gives it, a run being one bench
at one corner or one mismatch sample of a bench at one corner (``signoff
sim`` with ``-j 1`` ran the samples one after the other). Every run of the
detector is a single-threaded ngspice or command process, so the wall time
of the sign-off is set by the CPU time of all runs shared over the cores,
and by its longest run. ``scripts/signoff_all.sh`` passes the machine's
cores to signoff and prints the wall time of each configuration, and
``.ci/run`` prints the wall time of the whole CI, on a failure too.

CI must finish within 30 minutes on 8 cores, and no run may take more than
15 minutes, so that the cores stay evenly filled. The present design is
aimed at about 20 minutes, which leaves room for the drawn front end and
bias, their start-up and front-end rows, and the drawn chain's
configuration.

1. Records outside CI
=====================

The long records read no row of the specification and run as make targets,
each with its last result recorded. ``make records`` runs them all after a
whole build.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Target
     - Record
     - Last result in
   * - ``make recovery``
     - zero-input floor and recovery from zero input to FS and to -14 dB, at every corner (``benches/records.toml``)
     - datasheet, Section 6.5
   * - ``make sweep``
     - model transfer in 2 dB steps from FS to 20 dB below, at every corner
     - Model sweep
   * - ``make crossings``
     - chain, stability, stress, settle, flatness and start-up benches at the five crossings of the ranges
     - Crossings of the ranges
   * - ``make self-heating``
     - chain and pedestal benches at tt with each npn13G2 unit at its own temperature rise
     - design notes, Self-heating of the npn13G2 units

The recovery and self-heating benches sit in ``benches/records.toml``,
which includes the sign-off configuration, so that no ``signoff run`` can
run them. A recovery run took 39 CPU minutes at tt, so its bench has a limit
of 60 minutes there.

2. Runs and their CPU time
==========================

The CPU time of each run was taken from ``signoff sim`` of one bench at
one corner (``/usr/bin/time -v``, user time), and for the trim bench from
the files of each sample's run. The table below gives the CPU minutes of
one run before the changes of Section 4 at tt, and after them at each
corner, with the total of all runs that CI makes after the changes. A
figure in brackets is an estimate from the chain bench's ratio between
corners (1.3 at slow_cold, 2.1 at fast_hot), for a run that was not
timed there. The trim bench runs ten mismatch samples at each corner, and
its columns give the longest sample with the total of the ten.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 12 12 14 12

   * - Bench
     - Runs
     - tt before
     - tt after
     - slow_cold after
     - fast_hot after
     - Total after
   * - chain
     - 3
     - 1.62
     - 1.54
     - 1.68
     - 2.72
     - 5.9
   * - transfer
     - 3
     - 4.72
     - 5.09
     - (5.0)
     - (8.1)
     - 18.2
   * - crest
     - 3
     - 6.48
     - 6.42
     - (6.6)
     - 11.86
     - 24.9
   * - flatness
     - 3
     - 5.94
     - 5.79
     - (6.5)
     - 7.26
     - 19.6
   * - settle
     - 3
     - 3.70
     - 3.67
     - (4.6)
     - (7.4)
     - 15.7
   * - stress
     - 3
     - 3.05
     - 3.29
     - (4.0)
     - (5.4)
     - 12.7
   * - stability
     - 3
     - 1.49
     - 2.18
     - (2.0)
     - (3.1)
     - 7.3
   * - model
     - 3
     - 6.48
     - 6.20
     - 6.90
     - 9.58
     - 22.7
   * - supply
     - 1
     - 3.67
     - 3.56
     - not run
     - not run
     - 3.6
   * - trim
     - 30
     - 10.0 (seed 1)
     - 6.7, 27.4
     - 3.4, 22.4
     - 10.4, about 54
     - about 104
   * - logic, flow
     - 2
     - 0.90
     - 0.90
     - not run
     - not run
     - 0.9
   * - core (drawn core)
     - 3
     - 1.42
     - 1.07
     - (1.4)
     - (2.2)
     - 4.7

The after column at tt takes the longer of two runs where two were made.
The machine carried four to seven other simulations through these
measurements, and its speed drifted: a fixed chain deck took 1.77 CPU
minutes at the start and 2.18 two and a half hours later, and the stability
bench, whose only change was the faster supply sweep, took 1.49 minutes
before and 2.18 after. A last repeat of the chain bench, with the load at
seven simulations, took 2.32, 2.79 and 3.16 minutes at tt, slow_cold and
fast_hot for the same shots and figures. The after figures are therefore
high by up to a third against the before figures, and a bench's change is
better seen in its count of shots (Section 4) than in its minutes.

The trim bench before the changes was timed at tt for seeds 1 and 2 only
(10.0 and 2.4 minutes). At fast_hot, with the final reading code but for
the bound of note 33 of the design notes, seeds 1 to 8 took 9.4, 4.6, 2.7,
3.9, 10.4, 2.0, 14.8 and 1.8 minutes (build/time_trim_fast_hot_v4), and
seeds 9 and 10 were not run. Seed 7 reached the 15-minute limit and gave
no gain figure there. The same gain deck with the bound of note 33 gave
its figure (-22.64 dB) in 10.4 minutes (build/prof/s7), so that sample now
takes about 11.6 minutes, under the limit but not far from it. The
longest trim samples at fast_hot are the dies that climb from the rest of
a negative pedestal (seeds 1 and 5), where every held operating point
below about 0.5 V needs gmin and source stepping, 35 to 50 s each.

3. Critical path on 8 cores
===========================

The projection below adds the serial steps of CI to the sign-off of
each configuration, with the detector's runs shared evenly over 8 cores.
signoff's order of the runs was not read, so the even share is a lower
bound, and the longest run (crest at fast_hot, 11.9 minutes) bounds the
spread above it. The planted faults are taken to run after the rows,
each remaking its build and rerunning its row.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Step
     - CPU minutes
     - Wall minutes
   * - ``make all``, tests, layout rule measurement
     - 2.7
     - 2.7
   * - Detector rows, 57 runs (30 of them trim samples)
     - 235
     - 29.4
   * - Detector faults: two remake the layout (0.3) and rerun the chain at tt (1.5), one reruns the logic bench
     - 3.7
     - 1.8
   * - Drawn core: drc, lvs and pex of three leaves, three core runs, one layout fault
     - about 8, drc not timed
     - about 3
   * - Total
     - 250
     - 37

The projection is 37 minutes, over the 20 that were aimed at and over
the 30 that CI allows. At the machine speed of the start of the
measurements it would be about 30 minutes. Two thirds of the detector's
CPU time is spent at fast_hot and in the trim bench. At
fast_hot a shot takes about twice its time at tt, and many operating
points with C_AV held need gmin and source stepping, 35 to 50 s each (13
of them in the crest run at fast_hot). The hints that these operating
points start from cover 75 nets of the schematics (``scripts/hints.py``),
while the extracted squarer alone has 111 inner nets, most of them
without a hint, which is the likely cause and is not repaired. Hints
taken from the simulated netlist, and held operating points that reuse
the last solution, are the next step.

The coming work adds the drawn front end and bias (a little more per run),
a start-up bench, a front-end row and a drawn-chain configuration whose
row reads the chain at -6 dB at three corners, about three chain runs or
7 CPU minutes with its extraction. Against the present projection they
add about one minute of wall time.


4. Readings before and after
============================

Every bench that uses the reading, preset or start code was run at tt
before and after the changes. The figures are listed below. The largest
move is 0.012 dB (flatness), and every reading passed its own check that
its last two windows agree within 0.05 dB.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure
     - Before
     - After
     - Shots before, after
     - After run
   * - chain.error_db
     - 0.0253 dB
     - 0.0167 dB
     - 3, 3
     - build/time_chain_tt_v2
   * - transfer.error_db
     - 0.0580 dB
     - 0.0508 dB
     - 13, 11
     - build/time_transfer_tt_v2
   * - transfer.error17_db
     - 0.0901 dB
     - 0.0908 dB
     - (same run)
     - build/time_transfer_tt_v2
   * - crest.cf3_error_db
     - 0.0169 dB
     - 0.0224 dB
     - 11, 11
     - build/time_crest_tt_v2
   * - crest.cf5_error_db
     - 0.0373 dB
     - 0.0452 dB
     - (same run)
     - build/time_crest_tt_v2
   * - flatness.error_db
     - -0.4518 dB
     - -0.4631 dB
     - 6, 6
     - build/time_flatness_tt_v2
   * - settle.time_us
     - 0.2910 us
     - 0.2904 us
     - 5, 5
     - build/time_settle_tt_v2
   * - stress.vce_max_v
     - 1.0354 V
     - 1.0354 V
     - 3, 3
     - build/time_stress_tt_v2
   * - stress.iin_peak_ratio
     - 0.7480 I_B
     - 0.7472 I_B
     - (same run)
     - build/time_stress_tt_v2
   * - supply.idd_ua
     - 1174.7 uA
     - 1174.5 uA
     - 3, 3
     - build/time_supply_tt_v2
   * - stability.phase_margin_deg
     - 52.1 deg
     - 52.1 deg
     - none
     - build/time_stability_tt_v2
   * - model.agreement_db
     - 0.0271 dB
     - 0.0180 dB
     - 11, 9
     - build/time_model_tt_v2
   * - core.error_db (drawn core)
     - 0.0228 dB
     - 0.0228 dB
     - own shooting
     - build/time_core_tt_new
   * - trim seed 1, margin and gain
     - 10.2867 LSB, 0.1920 dB
     - 10.2868 LSB, 0.1843 dB
     - 14, 5 (gain)
     - build/time_trim_tt_new
   * - trim seed 2, margin and gain
     - -86.2082 LSB, 4.8886 dB
     - -86.2082 LSB, 4.8865 dB
     - 2, 2 (gain)
     - build/time_trim_tt_new
   * - load, held and strobed error
     - 0.8477, 0.8254 dB
     - 0.8412, 0.8249 dB
     - 3, 3 (held)
     - build/time_load_tt_v5
   * - recovery: floor, to FS, to -14 dB
     - 2.0869 uA, 0.816 us, 14.93 us
     - 2.0869 uA, 0.815 us, 14.91 us
     - 
     - build/time_recovery_tt_v3

The zero-input operating points of the start (AV of 0.364945, 0.63028 and
0.112881 V in the stress bench) were the same with the 40 mV sweep as with
the 20 mV one. The stability bench uses only the start, and the drawn
core's bench only the preset walk. The trim samples of
build/time_trim_tt_new ran before the later changes of the reading, walk
and start code, and the tt runs of the other benches before the walk took
its final form. At tt none of their walks lost a preset or needed source
stepping. The recovery run before the changes first ended at signoff's
default limit of 30 minutes with no figure, and was repeated with a limit
of 60 minutes (build/base/build/time_recovery_tt, 39.6 CPU minutes).


5. Runs
=======

The runs that made the figures of this document were made at commits
5eec148 to dac78e0 and the steps between them on this machine, one
bench at one corner each, at most two at once, with four to six other
simulations running beside them. The folders are build/time_BENCH_CORNER
of the run's state (no suffix before the changes, ``_new`` and ``_v2`` to
``_v4`` after), build/base/build/time_BENCH_tt for the load, pedestal,
stability, supply, logic, flow, core and recovery runs before the changes,
and build/prof for the fixed reference deck and the trials of the
fast_hot gain decks of trim seeds 5 and 7, whose walk and step bound were
edited by hand to those of the commits that followed.
Every figure is from the schematic of the bias, attenuator and pair with
the extracted squarer, averager and rooter, as in the sign-off. The build
folder is not committed.


6. Rows added to the sign-off
=============================

The load bench, which was a record, and the pedestal bench, which was
listed but read by no row, are now rows of the detector's configuration at
every corner, and the layout rule measurement is a bench of one run with no
corner. The table below gives the CPU minutes of single ``signoff sim``
runs (``/usr/bin/time -v``, user time) at commit 024e5a5 and the step
before it, with five to seven other simulations on the machine
(build/sim_load2_CORNER, build/sim_pedestal_CORNER, build/sim_rules).

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 12 12 14

   * - Bench
     - Runs
     - tt
     - slow_cold
     - fast_hot
     - Total
   * - load
     - 3
     - 3.76
     - 5.69
     - 7.92
     - 17.4
   * - pedestal
     - 3
     - 0.82
     - 1.28
     - 1.97
     - 4.1
   * - rules
     - 1
     - 1.64
     - no corner
     - no corner
     - 1.6

The load bench's strobed run now takes thirty points a carrier period, as
the readings do, where it took forty. At tt that cut its CPU time from
4.05 to 3.76 minutes and moved the figure from -0.0125 to -0.0205 dB
(build/sim_load_tt before, build/sim_load2_tt after). The strobed run
still needs its six windows. Over its first 50 ns, while the register
goes from reset to the loaded word, C_AV falls about 1 mV below the held
word's equilibrium, and it returns with the -6 dB time constant of about
220 ns (build/sim_load_tt). The three benches add about 23 CPU minutes, or about
2.9 minutes of wall time on 8 cores, to the projection of Section 3. The
rules bench replaces ``make layout-rules`` in ``make check``, which ran the
same measurement before the sign-off.

7. Trim bench
=============

A trim sample runs two ngspice decks, and a third only where the trim
procedure falls back on the -14 dB reading. The first deck, at 27 C and
3.0 V, sweeps the supply once with AV held at 0.58 V at code 32, which
gives the held pedestal at code 32, and takes the held operating point at
code 0 from its hints. One DC sweep of a control voltage then opens a
switch between AV and the hold and afterwards raises trim bit 4, so that
R0 and R16 are read at zero input with AV let go, each point of the sweep
starting from the last. The second deck, at the corner, sweeps the supply
once with AV held at the chosen code, runs two windows of the -6 dB drive
with AV still held, and takes the equilibrium of the reading from the mean
current into the hold. The hold is swept there, and the reading starts
from that point. A die whose equilibrium lies below 0.5 V is let go at zero
input and read from its rest. Nothing is carried from one run to another.

Before the change a sample ran three decks (four on the fallback path) with
four supply sweeps, three of them with AV open. A sweep with AV open needed
gmin and source stepping between about 1.7 and 1.9 V at 27 C, and fell back
to a transient operating point at fast_hot and slow_cold, and a die whose
reading started at the rest of a negative pedestal walked its preset up
through held operating points below 0.5 V (design notes, 45).

7.1 Samples before and after
----------------------------

The table below gives the CPU minutes and figures of the samples that were
run before and after the change. A sample's minutes are the time from its
first deck to its last file (each sample is one single-threaded ngspice run
at a time), with four to six other simulations on the machine.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 24 12 24

   * - Corner
     - Seed
     - Before
     - Margin, gain before
     - After
     - Margin, gain after
   * - tt
     - 1
     - 13.1
     - -9.6226 LSB, none (preset lost ten times)
     - 1.67
     - -9.6226 LSB, -0.2701 dB
   * - tt
     - 2
     - 12.3
     - -35.1679 LSB, none (preset lost ten times)
     - 1.33
     - -35.1681 LSB, -3.3600 dB
   * - tt
     - 5
     - 5.60
     - +6.9978 LSB, -0.9746 dB
     - 2.18
     - +6.9978 LSB, -0.9734 dB
   * - tt
     - 9
     - 1.87
     - +10.4436 LSB, +0.3088 dB
     - 1.65
     - +10.4436 LSB, +0.3088 dB
   * - slow_cold
     - 2
     - 3.55
     - none (supply sweep failed)
     - 3.24
     - -36.4575 LSB, none (supply sweep failed)
   * - fast_hot
     - 1
     - 5.97
     - -2.2755 LSB, +1.5449 dB
     - 4.91
     - -2.2755 LSB, +1.5471 dB
   * - fast_hot
     - 2
     - 3.99
     - none (supply sweep failed)
     - 2.76
     - -33.4171 LSB, -2.8897 dB

The margins agree within 0.0002 LSB, because the held pedestal is taken as
before, and the three gains that both gave within 0.0022 dB. R0, R16 and
the code agree to the printed digits at tt seeds 5 and 9, the two samples
of the ratio method that were run before and after.

7.2 Cost of the ten samples
---------------------------

The table below gives the CPU minutes of each sample after the change at
each corner, and the total of the ten.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - 1.67
     - 1.82
     - 4.91
   * - 2
     - 1.33
     - 3.24 (no gain)
     - 2.76
   * - 3
     - 1.63
     - 2.24
     - 1.92
   * - 4
     - 1.63
     - 2.16
     - 1.51
   * - 5
     - 2.18
     - 3.21 (with -14 dB reading)
     - 2.16
   * - 6
     - 1.81
     - 2.10
     - 5.43 (no gain)
   * - 7
     - 1.86
     - 2.10
     - 5.78
   * - 8
     - 1.84
     - 1.71
     - 5.07
   * - 9
     - 1.65
     - 1.37
     - 4.34
   * - 10
     - 1.64
     - 1.81
     - 2.22
   * - Total
     - 17.2
     - 21.8
     - 36.1

The 30 samples take 75 CPU minutes against about 104 before (Section 2),
and the longest 5.8 minutes against 13.1 for tt seed 1 before the change.
At tt a sample takes 1.3 to 2.2 minutes. At fast_hot up to five operating
points of a sample with C_AV held by .ic, in the preset walk and at the
start of the shots, need gmin and source stepping, which the design notes
(note 34) put at 35 to 50 s each, and the five samples with three or more
of them take 4.3 to 5.8 minutes. The target of 45 minutes is not reached.

Two samples still give no gain figure, and with it no margin in the
sign-off, because the command exits with an error. At slow_cold seed 2 the
supply sweep of the gain reading at -20 C is lost near 1.93 V in a bias
npn13G2. A trial version of the bench that then ran the reading again from
its own start, with AV open, lost that sweep too
(build/time_trim_harness/sc2), and was dropped. Before the change the sweep
with AV open of the same sample's trim readings at 27 C failed
(build/time_trim_harness/sc2_base). At fast_hot seed 6 a shot's held
operating point fell back to a transient one (design notes, 45).

7.3 Runs
--------

Every run was made on this machine with the schematic of the bias,
attenuator, pair, averager and rooter and the extracted squarer, as the
trim bench simulates them. The folders are build/time_trim_CORNER_new for
the samples after the change (``signoff sim`` with ``--samples 10 -j 2``),
build/time_trim_tt_before and build/time_trim_fast_hot_before for seeds 1
and 2 before it (``signoff sim`` with ``--samples 2 -j 1``, of which only
tt seed 2 and fast_hot seeds 1 and 2 ran the code before the change), and
build/time_trim_tt_base/s1 for tt seed 1 before it, run from a copy of the
sources before the change with the sample's own header outside signoff.
The runs under build/time_trim_harness (tt seeds 5 and 9 and slow_cold
seed 2 before the change, and slow_cold seed 2 with the dropped rerun) were
made the same way. The samples after the change ran at commits 2a8c62e and
e82a434, whose trim bench differs from the present one only by the rerun
of the reading, which none of them took.
