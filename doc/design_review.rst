==========================
ishrms design review table
==========================

The plan of the detector was reviewed from the specification and the plan
alone, before design work, by working concrete cases at the worst corner. A
second set of cases came later from a reading of the plan and the
specification. Nothing was simulated for either set. The table below keeps
each case with its severity, the fix or the reason for none, and the bench or
run that covers it. Where the design has since moved, the fix column says
what was built.

1. Cases from the first review
==============================

The first review found the eleven cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed full-scale voltage gives 0.85 to 0.91 I_B peak at the cold
       corners and a 0.64 us settle at the hot one.
     - serious
     - Superseded by case S1. Full scale is the typical corner's drive
       voltage, measured once by ``scripts/fs_calibrate.py``, and the pair's
       drift shows in the input-peak row at every corner.
     - stress bench (``input_peak``), settle bench, every corner
   * - R2
     - Q6 takes no negative current, so a die with a negative pedestal reads
       zero at code 32 and no code can be computed.
     - serious
     - Both zero-input readings of the trim procedure add current (codes 0
       and 16), and the signal reading is taken at code 0.
     - trim bench, ``tests/test_trim.py``
   * - R3
     - A sink-only trim adds 4 uA at code 32.
     - serious
     - A fixed 32-LSB PMOS source and a binary NMOS sink at AV, both from one
       cascoded reference, so that code 32 nets zero.
     - chain bench at code 32, trim bench
   * - R4
     - The fold node's capacitance puts the loop input pole near 2.6 GHz.
     - serious
     - Superseded by case S5. Loop devices are eight units, and the
       common-base stage is left out.
     - flatness bench, every corner
   * - R5
     - A fixed cascode gate lets an idle collector rise past 1.4 V.
     - serious
     - Cascode gates sit one V_BE and one V_GS above the emitter's reference,
       and the rooter's Q10 gate rides on node A8. Collectors of followers sit
       on a rail one V_BE plus 0.8 V up.
     - stress bench at zero input, codes 0 and 63, and full scale
   * - R6
     - A replica fed by bias currents misses the pair's alpha and the fold
       ratio.
     - serious
     - The replica copies pair, fold and loop at I_B/4 at equal density from
       the same mirror families.
     - transfer bench, every corner
   * - R7
     - A preset from the ideal law hides static errors at low levels.
     - serious
     - C_AV is preset by shooting on the transistor chain itself, and a
       reading is refused unless its averager balance is within 1% and its
       last two windows agree within 0.05 dB.
     - every transient bench (``benches/reading.inc``)
   * - R8
     - With the trim clipped, all ten seeds pass trim_gain with probability
       0.3%.
     - serious
     - Both trim rows stay pending until three recorded attempts.
     - trim bench over ten seeds at every corner
   * - R9
     - The bench table costs about 7.4 CPU hours.
     - serious
     - Transient steps of one fortieth of a carrier period and shooting
       presets of ten carrier periods. The long sweep is a make target.
     - wall time printed by CI
   * - R10
     - Degeneration of 2 to 3 V_T compresses the pair by more than 5%.
     - minor
     - R_E of 1.2 kohm, 4.6 V_T at I_B.
     - crest and chain benches
   * - R11
     - One cap_cmim may not exceed 5625 um2, and Q7 sinks where the rooter
       needs a source.
     - minor
     - C_AV is fourteen 5 pF devices, and a PMOS pair turns Q7's current
       around.
     - supply bench; DRC once the core is drawn

2. Cases from the second reading
================================

The second reading raised the five cases below. Each was checked against the
built circuit where a bench exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Recalibrating full scale at each corner hides the pair's gain drift,
       so the input-peak row cannot fail.
     - serious
     - Held for the plan. Every bench drives the typical corner's full-scale
       voltage. Compensation of the pair's gain over temperature and rsil
       spread is not built, so the crossings outside CI stay listed.
     - stress bench (``input_peak``) at every corner
   * - S2
     - The trim procedure needs the die's input current, which a tester
       cannot know, so a 10% gain error moves the code by 8.
     - serious
     - Held for the plan. A second zero-input reading at code 16 gives the
       pedestal from the ratio of two readings, independent of gain and
       level. The -14 dB reading gives the gain.
     - ``tests/test_trim.py``, trim bench
   * - S3
     - A reading 1.6 us from settling can pass a 0.05 dB window check.
     - serious
     - Held for the plan. Shooting on C_AV until the mean current into it is
       under 1% of the mean square input, checked again on the recorded
       window.
     - every transient bench
   * - S4
     - The trim register has no load or reset pin.
     - serious
     - Not built yet. The register and its ports are listed in
       signoff/pending.
     - none yet
   * - S5
     - A common-base stage cannot keep the fold's capacitance off the loop
       input node.
     - serious
     - Held for the plan. The common-base stage is left out, the pair's
       collectors land on the loop nodes X and K, and the loop devices are
       eight units.
     - flatness bench at every corner

3. Cases from the review of the first cut
=========================================

The clean-clone run of the first cut and its waveforms were read against the
specification, and the seven cases below were raised. All seven are fixed.
The rows that are still missed stand in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - No transient row gives a figure at slow_cold. The operating point
       with C_AV held fails, ngspice falls back to a transient operating
       point that drops the ``.ic``, and C_AV starts near 0.19 V. The cells
       carry hints at typical-corner voltages.
     - serious
     - The cells carry no hints. Each bench sweeps the supply up with C_AV
       open, takes hints on every net from that solution, and walks the
       preset in steps of 12 mV from the hints of the step before. A preset
       that does not hold is retried at half the step and never read
       (design note 2).
     - chain, transfer, crest, flatness, settle, supply and stress benches
       at every corner
   * - V2
     - At fast_hot one full-scale shot's operating point fails with
       'timestep too small', and the error line voids the transfer, settle
       and stress runs.
     - serious
     - The same start as V1. No shot starts from hints further than 12 mV
       away, and the logs of every corner hold no error line.
     - transfer, settle and stress benches at fast_hot
   * - V3
     - At tt each reading carries a residual pedestal of about 1.7 LSB at
       the trim code, which takes 0.73 dB of the transfer row's 1 dB.
     - serious
     - Every LSB is one unit finger of sink and one of switch, and the sink
       reference and the fixed 32-LSB source are built from the same units
       (design note 13). After trim at 27 C and 3.0 V the nominal die keeps
       0.16 to 0.18 LSB at each process.
     - pedestal and transfer benches at every corner
   * - V4
     - The nominal die's pedestal moves with corner after its 27 C trim,
       partly because Q5's collector follows AV while the replica's QR5
       sits at a fixed voltage.
     - serious
     - Q5 and the replica's QR5 are cascoded from one line, VCQ, the
       pedestal mirror runs saturated, and a copy of the rooter's keep-alive
       cancels it at Q5C (design notes 14 to 16). The pedestal bench prints
       the nominal die's pedestal in LSB at each corner.
     - pedestal bench (pedestal.lsb) and transfer bench at every corner
   * - V5
     - 25 of the 30 trim-bench runs give no figure.
     - serious
     - The untrimmed pedestal is measured with AV held at 0.58 V, signed,
       at codes 32 and 0. The trim procedure counts equal zero-input
       readings under 4 LSB as clipped and gives code 0, and the shooting
       settles where Q6 is off (design note 12). Every seed at every corner
       prints both figures.
     - trim bench over ten seeds at every corner; signoff/pending
       (trim_cover, trim_gain)
   * - V6
     - The full-scale reading passes its window check by 0.0004 dB while
       I_OUT still rises through the record.
     - minor
     - The shooting steps from C_AV's voltage at the end of the run and
       records a run only when the preset lies within 0.2% of the
       equilibrium that it estimates (design note 11).
     - every transient bench; window difference printed by each post script
   * - V7
     - Device comments give reasons but cite no sizing table value.
     - minor
     - Each device group's comment names the sizing-table figures that set
       it (gm/ID and ID/W for MOS, fT and capacitances at its current for
       npn), at tt unless another corner is named.
     - the circuit files; the tables are rebuilt by ``make tables``

4. Review of the revised squarer
================================

The squarer's repairs changed the plan: Q5 and QR5 are cascoded from a new
bias line VCQ, the pedestal mirror was widened, a copy of the rooter's
keep-alive sinks at Q5C, and the trim array is built from unit fingers. The
revised squarer and bias were reviewed against the specification and the
plan alone, with DC operating points of copies of the cells at tt,
slow_cold, fast_hot and ss at 70 C and 2.7 V (AV held, and the main pair
modelled as four copies of the replica's pair). Headroom of the Q5 cascode,
the VCQ line over corners, the trim LSB against the fixed source, the
keep-alive copy's tracking, the Q5C pole and leakage at 70 C showed no
fault. Two minor cases were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After an exact trim the net current into AV at zero input is minus
       the keep-alive (0.44 LSB at tt), so Q6 turns off and AV rests near
       0.33 V. A step from zero input to -14 dB then takes about 20 us to
       come within 10%, and below about -25 dB FS the output stays at
       sqrt(I_K I_B), about 2.4 uA.
     - minor
     - None in the circuit, since a trim target above zero would cost
       accuracy at -17 dB. The floor and the recovery time are to be stated
       in the datasheet and given to the model's averager.
     - recovery bench (``make recovery``), tt, slow_cold, fast_hot; the
       figures are in the datasheet, Section 6.5
   * - R2
     - The trim's fixed source carries 4.30, 4.23 and 4.37 uA at tt,
       slow_cold and fast_hot, so the LSB is 132 to 136 nA, not 125 nA.
       The sink array follows it, so the array is consistent, but a trim
       script that converts a pedestal to a code with 125 nA would be up
       to 2 LSB off near the end of the range.
     - minor
     - The trim bench measures the trim's own LSB at codes 32 and 0. The
       production trim script is to take the LSB from its readings as well.
     - trim bench; the production trim script's tests

5. Cases from the review of the second stage
============================================

The second stage makes I_B follow the pair's degeneration through a bandgap
reference and a copy of R_E, sizes C_AV for the lowest I_B, draws the
attenuator, pair and bias, and assembles the drawn chain. It was reviewed
once from the specification, the plan and the built circuits, by working
cases from the kit's model cards. Nothing was simulated for the review. The
five cases below were raised, and the plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A reference with its own VBN diode fed from VDD, a two-branch
       bandgap, start-up and an amplifier add about 45 uA at tt, which
       puts the supply at about 1220 uA.
     - serious
     - The reference current itself is the VBP master's current, the IREF
       pin biases the two amplifiers and the start-up, and the bandgap core
       runs at under 1 uA a branch.
     - supply bench at tt
   * - T2
     - At the lowest I_B (ss, 70 C, 2.7 V, wcs passives) the full-scale
       mean square falls to about 20.6 uA, and 77 pF of C_AV settles in
       about 0.57 us.
     - serious
     - C_AV is twelve 5 pF devices, at most 66 pF at wcs, so tau stays
       under 95 ns there.
     - settle bench at every corner and in the crossing runs
   * - T3
     - A bandgap core with PMOS loads leaves npn13G2 collectors up to
       2.4 V above their emitters and lets them follow VDD in the ramp.
     - serious
     - Every bandgap npn13G2 is diode-connected, so its collector sits one
       V_BE above its emitter at every corner and through the ramp.
     - stress bench, every npn13G2 of the bias block; start-up bench,
       largest V_CE during the ramp
   * - T4
     - The bench table costs about five CPU hours, one trim run reached
       its 30-minute limit, and the recovery record runs in CI.
     - serious
     - Recovery, the sweep, the crossings and the reading against
       temperature are make targets outside CI, the readings take fewer
       points and shots, and no run is allowed more than 15 minutes. The
       load bench is a row of the sign-off again, at about 17 CPU minutes
       over the three corners.
     - CI wall time printed by ``.ci/run``; CI time record
   * - T5
     - At 77 uA of I_B the loop-node budget at X and K is 64 fF, not
       83 fF.
     - minor
     - The drawn pair's collectors and their route to X and K carry about
       16.5 fF each, and the nodes about 50 fF of wiring in all.
     - flatness bench at every corner and at ss_hot_low

The option of a compound degeneration (rhigh in series with rsil in R_E and
R_REF) was tried once and is recorded in Conversion gain over temperature.
It was not kept, because it spread I_B over the corners by a quarter either
way and the replica then lost the pedestal.

6. Cases from the review of the drawn core
==========================================

The clean-clone CI run of the drawn core (commit db552e8, empty HOME) and
its run folders were read with the circuits, the extracted netlists, the
layout pictures and the datasheet. The seven cases below were raised, and
each is fixed or listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The crossings ran only chain, stability and stress, so settling was
       never seen at a range edge. At ss, 70 C, 2.7 V with wcs passives the
       settle bench read 0.664 us against 0.5 us, and flatness -0.826 dB.
     - serious
     - ``make crossings`` runs settle, flatness and start-up as well, and
       C_AV is twelve 5 pF units, sized for the lowest full-scale mean
       square (T2).
     - ``make crossings`` of commit 86a0abf (Crossings of the ranges,
       section 2), where settle holds at every crossing and flatness misses
       at ss_hot_low (flatness_crossings in the pending list)
   * - W2
     - The stress bench's operating points at slow_cold and fast_hot
       converged only through ngspice's transient fallback, so its figures
       could come from a node that was never settled.
     - serious
     - The stress bench starts as the reading benches do, and the preset
       walk's largest step is 24 mV, after a 48 mV step at slow_cold fell
       back to the transient operating point (design notes, 42). Every
       configuration solves with KLU, under which the held operating points
       at fast_hot converge without stepping (design notes, 43).
     - stress bench at every corner of the clean-clone CI run
   * - W3
     - Every npn13G2 runs with self-heating off, and no figure bounded what
       that leaves out.
     - serious
     - Each unit's temperature rise from its own dissipation was applied
       as ``dtemp`` to copies of the extracted netlists. At tt the largest
       rise is 0.27 K and the readings move by at most 0.004 dB and the
       pedestal by 0.1 LSB, so ``selft=0`` is kept on that bound (design
       notes, 44).
     - ``make self-heating`` at tt (a record outside CI)
   * - W4
     - The FS drive and the nominal trim code were computed on the
       schematic leaves, while every row runs on the extracted ones.
     - minor
     - ``scripts/fs_calibrate.py`` and ``scripts/nominal_trim.py`` simulate
       the extracted leaves that the benches simulate.
     - ``make fs`` and ``make trim-code``, compared with the committed files
       by the sign-off
   * - W5
     - The pedestal bench was listed, but no row used it, so the sign-off
       reported it as not run.
     - minor
     - The nominal die's residual pedestal after trim is a row of the
       project's own configuration, within 1 LSB at every corner.
     - pedestal row at every corner of the clean-clone CI run
   * - W6
     - The drawn core's bench wrote its own copy of the fixture, and the
       trim bench and the deck scripts held two inliners that built
       different text from the same files.
     - minor
     - The drawn core's bench includes the shared fixture, and every deck
       that a script builds (trim, model and load benches, ``make fs`` and
       ``make trim-code``) comes from one inliner in ``python/ishrms``.
       The start-up bench keeps its own supplies, trim word and load,
       because they ramp from zero, and a ramp in the shared fixture
       would put breakpoints into every other bench.
     - drawn core, trim and model benches, ``make fs`` and ``make trim-code``
   * - W7
     - On a fresh clone, ``make chain`` stopped because it built nothing
       first, and ``make check`` needed packages that only CI installed.
     - serious
     - A ``packages`` target installs the Python packages with pip's cache
       under /tmp, and ``make chain`` and ``make check`` depend on it.
       ``make chain`` draws and extracts the leaves when their netlists are
       missing or older than their sources. ``.ci/run`` calls ``make check``.
     - ``make chain`` on a fresh clone with an empty HOME; the clean-clone CI
       run
   * - W8
     - The 1 us power-up lifted QN 1.8 to 1.9 V above its emitter, because
       the folds ran before VB.
     - serious
     - The chain's copies of I_R wait for VB on the line VBF.
     - vce_power_up row, every corner
   * - W9
     - With IREF applied after VDD, QN exceeds 1.4 V during the VDD ramp at
       the fast corner.
     - serious
     - None in the circuit: the port tables require IREF together with VDD.
     - none; the start-up bench ramps IREF with VDD
