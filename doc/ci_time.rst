========
CI time
========

CI (``.ci/run``) checks the tools, installs the Python packages and runs
``make check``. That builds the sizing tables, the drawn and extracted
leaves, the hints, the register's netlist and the model, and then runs one
``make -j 4`` of three jobs side by side: the tests, the sign-off of the two
drawn configurations (``signoff/ishrms_core.toml`` and
``signoff/ishrms_chain.toml``) on two cores, and the drive calibration and
nominal trim code followed by the sign-off of the detector's configuration
on every core. signoff spreads a configuration's runs over the cores that
``-j`` gives it, a run being one bench at one corner or one mismatch sample
of a bench at one corner, and every run is a single-threaded ngspice or
command process. ``scripts/signoff_all.sh`` prints the wall time of each
configuration and ``.ci/run`` that of the whole CI, on a failure too.

CI must finish within 30 minutes on 8 cores, and no run may take more than
15 minutes. The clean-clone run of commit 9614480 took 2490 s, which
misses the 1800 s (Section 3). The clean-clone run of commit f89f4cb, which
changed documents alone, took 2435 s.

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
     - chain, settle, flatness, stability, stress and start-up benches at the five crossings of the ranges
     - Crossings of the ranges
   * - ``make gain-temperature``
     - the chain's reading at the typical corner's -6 dB drive at -20, 27 and 70 C of each process
     - Conversion gain over temperature
   * - ``make self-heating``
     - chain and pedestal benches at tt with each npn13G2 unit at its own temperature rise
     - design notes, Self-heating of the npn13G2 units

The recovery and self-heating benches sit in ``benches/records.toml``,
which includes the sign-off configuration, so that no ``signoff run`` can
run them.

2. Run times of the clean-clone run
===================================

The table below gives the minutes of every run of the detector's
configuration in the clean-clone CI run of commit 9614480, from the first
to the last file of each run folder (``scripts/run_times.py`` on
build/signoff/ishrms). A column holds the longest run of a bench at that
corner, and the total holds every run, mismatch samples included. Ten runs
shared eight cores while the drawn configurations ran, so a run's minutes
are up to a third above its CPU time alone.

::

   | Bench | Runs | fast_hot | slow_cold | tt | Total |
   |---|---|---|---|---|---|
   | chain | 3 | 1.6 | 1.6 | 1.5 | 4.7 |
   | crest | 3 | 6.4 | 5.1 | 5.2 | 16.7 |
   | flatness | 3 | 5.5 | 5.2 | 5.4 | 16.2 |
   | flow | 1 |  |  | 1.0 | 1.0 |
   | load | 3 | 2.0 | 3.0 | 2.4 | 7.4 |
   | logic | 1 |  |  | 0.0 | 0.0 |
   | model | 3 | 4.7 | 2.4 | 4.1 | 11.2 |
   | pedestal | 3 | 0.6 | 0.9 | 0.6 | 2.1 |
   | rules | 1 |  |  | 0.9 | 0.9 |
   | settle | 3 | 4.5 | 5.0 | 4.0 | 13.6 |
   | stability | 3 | 10.0 | 2.6 | 2.7 | 15.4 |
   | startup | 3 | 1.5 | 1.0 | 1.1 | 3.6 |
   | stress | 3 | 3.6 | 3.1 | 4.1 | 10.8 |
   | supply | 1 |  |  | 2.9 | 2.9 |
   | transfer | 3 | 4.9 | 4.6 | 4.3 | 13.7 |
   | trim | 30 | 10.0 | 3.5 | 10.0 | 93.9 |
   
   67 runs, 214.0 minutes in all, 26.7 minutes on 8 cores; longest run stability at fast_hot, 10.0 minutes

The drawn leaves' configuration (core bench, 4.3 run minutes, with drc, lvs
and extraction of six leaves) took 186 s and the drawn chain's (chain bench,
5.0 run minutes) 211 s, both on two cores beside the detector's.

The critical path is the serial build (tables, drawing, extraction, hints,
logic and model, about 2 minutes), the drive calibration and the nominal
trim code (about 2 minutes, beside the drawn configurations), and then the
detector's sign-off (2374 s), whose length is its runs' minutes shared over
eight cores with the planted faults at its end. The 67 runs took 214.0
minutes, 26.7 minutes on eight cores, and the three faults then ran side
by side for 541 s, the longest the replica_unit_missing fault's chain run
(540 s), which ended without a value.

3. Where the time goes
======================

Three kinds of run take the time that CI is over by. Runs that give no
figure still hold a core to their limit: the stability bench at fast_hot
(design notes, 47), and the trim samples of dies far below the trim range,
whose gain reading shoots from the zero-input rest with source stepping at
every held operating point below 0.5 V. The reading benches (crest,
transfer, flatness, settle) take 4 to 6.5 minutes a run on the loaded
machine. The faults rerun the chain at tt after a layout build, late in
the run.

The cuts of this stage were, with their effect where it was measured:

- Every configuration and the generators solve with KLU (design notes, 43).
  The crest run at fast_hot went from its 15-minute limit with no figure to
  6.3 minutes, the model run at fast_hot from 9.6 to 5.2 minutes, and the
  nominal trim code from 8 to 2 minutes.
- The trim bench trims a die from one held supply sweep and starts its gain
  reading held at its equilibrium (design notes, 45). Its fast_hot samples
  that give a figure take 1.0 to 1.4 minutes (build/trim_fh_check), against
  up to 12 before.
- The drive calibration starts from the committed level and stops when a
  pass holds it to 0.1 mV, one pass of 45 s when the design has not moved.
- The nominal trim's three processes, and the drawn configurations with the
  generators, run side by side. The front end's leaves are signed off in
  the drawn leaves' configuration, and its own input peak row, which read
  the same figure as the detector's input_peak row, is gone.
- The load, pedestal and layout rule figures became rows, which added
  about 20 minutes of runs.

4. Runs
=======

The run times above come from the clean-clone CI run of commit
9614480 (/tmp/ci_run, not committed), and the single-bench figures
from ``signoff sim`` runs in build/ of the working tree named beside them.
