====================
ishrms design notes
====================

These notes keep each failure met while the transistor chain and its layout
were built, with its cause and the fix that was made. Figures come from
schematic runs at the typical corner unless a note says otherwise.

1. Operating point with self-heating
====================================

The operating point of the chain did not converge with the kit's npn13G2
self-heating enabled. ngspice reported that the temperature limiter received
NaN, and gmin stepping, source stepping and the transient operating point all
failed. A power-up transient did converge. Every npn instance now carries
``selft=0``. The largest dissipation of a unit device is about 30 uW (Q1 at
the input peak), which is 0.35 K at the kit's 11 K/mW, so the static error
left out is a fraction of a millivolt of V_BE. Its pedestal share is inside
the trim, and the thermal time constant of about 5 ns filters it at the
carrier. A run with self-heating is still owed once the operating point can be
reached that way.

2. Operating point of the averaging node
========================================

With ``reltol=1e-4`` the operating point failed even without self-heating. The
node AV carries a diode current that can be nanoamperes and 70 pF, and the
homotopy lost its way there and in the kit's r3_cmc resistors, whose voltage
limit warnings fill the logs. Every transient starts from an operating point
with AV held by ``.ic``. The first cut gave each cell ``.nodeset`` hints at its
typical-corner voltages. That held at tt, and at fast_hot except for the
full-scale presets, but at slow_cold the operating point with AV held did not
converge for any preset. ngspice then fell back to a transient operating
point, which drops the ``.ic``, so C_AV started near 0.19 V and no transient
row had a figure there. Without the hints, tt failed as well. Trials on the
chain showed the cause to be the starting point, not the circuit. From
scratch, Newton's method, gmin stepping and source stepping succeed or fail
at random from one preset to the next and from one corner to the next. From
hints taken on every net of a solution within 16 mV of the preset, every
trial converged, in walks over the preset range at tt, at slow_cold and with
fast MOS at -20 C and 3.3 V. A step of 25 mV was lost once at slow_cold.

The cells now carry no hints. The benches start with a DC sweep of the supply
from 1 V, where the chain is still off, to its value, with C_AV open
(``benches/start.inc``). The last point is the zero-input operating point, and
its voltages become ``.nodeset`` hints on every net of the detector
(``benches/hints.inc``, written by ``scripts/hints.py`` from the cells). Every
later preset is reached in steps of at most 12 mV, each an operating point
with AV held, and each leaves its own solution as the hints of the next
(``benches/preset.inc``). A step whose C_AV does not start at its preset is
taken for a dropped ``.ic``, leaves the hints alone and is retried at half the
size, and a run whose preset is lost four times stops. The chain bench now
gives a figure at every corner with no fallback to a transient operating
point in its log. The trim procedure's readings of the nominal die at ss,
27 C and 3.0 V now come from this start as well, and its code moved from 36
to 35.

3. Relaxation in the rooter
===========================

The first transient showed I_OUT swinging between 1 and 18 uA with a period
near 80 ns, before any input was applied. The Q8 loop (IAV, follower Q8F, node
A8, Q8) had its two poles within a factor of two at a few microamperes, where
Q8's transconductance is small and the follower runs at 25 uA into node A8. A
2 pF cap_cmim at IAV now sets the dominant pole. The rooter only follows the
averaged current, so its bandwidth of a few megahertz costs no settling.

4. Cascode gates with the kit's threshold
=========================================

The plan holds each cascode gate at most 1.2 V above its npn's emitter. The
sg13_hv NMOS threshold is about 0.75 V (0.93 V of V_GS at 25 uA for 5/1 um),
so such a gate would hold the collector near 0.3 V and saturate the npn. The
cascode line VCASN is one V_BE plus one V_GS instead, and the collectors of
followers sit on a rail VCOL one V_BE plus 0.8 V up. Q10's cascode gate rides
one V_BE and one V_GS above node A8, so that it follows the loop down.

5. Collector stress when the averager is off
============================================

At zero input and code 63 the pedestal is negative, Q6 turns off and I_AV
falls to leakage. Node A8 then dropped to about 0.13 V and Q8F saw 1.42 V
from VCOL. A PMOS keep-alive of some tens of nanoamperes into IAV now keeps
A8 at a few hundred millivolts, and the largest V_CE fell to 1.06 V. The
keep-alive adds a fraction of an LSB to the pedestal, which the trim takes
out. The first attempt, a wider VCASN diode and a narrower Q7 cascode, did
not move the figure because Q7 was not the device at the limit.

6. Supply current
=================

The first cut drew 1303 uA at full scale against the specification's
1200 uA. The node A sink went from 225 to 200 uA (Q3 still carries 25 uA at
the input peak), the A8 sink from 75 to 50 uA, and the VB, VCASN, VCOL and
VBPC branches from 25 to 10 uA. The full-scale figure fell to 1189 uA. Later
the folds went to 7.5 units and the node A sink back to 225 uA (note 9), and
the figure is now 1160 uA.

7. Pedestal at code 32
======================

At code 32 the nominal die read 4.8 LSB high at the typical corner, which
puts the -14 dB reading 1.8 dB high. About 0.35 uA comes from the
four-times PMOS mirror of the replica and 0.23 uA came from the trim's fixed
source against its sink reference. The reference PMOS now has its own
cascode, like the fixed source. What is left is taken out by the trim: the
benches without mismatch run at the code that the trim procedure picks for
the nominal die of each process at 27 C and 3.0 V
(``benches/trim_code.inc``, made by ``scripts/nominal_trim.py``).

8. Bench control code
=====================

Three faults in the ngspice control code were found on the way. ``compose``
reads ``0 -6 -10`` as one expression, so levels are given as positive dB below
full scale. Indexing a vector with a vector variable returned the whole
vector, so indices are substituted with ``$&``. A trim word driven through
1 kohm made the operating point fail where ideal sources did not, which the
full set of node hints cured.

9. Phase margin of the squarer's Q1 loop
========================================

The stability bench found 23.5 degrees in the loop that closes Q1 as a diode
(K, Q3, A, Q1), and Q3 fell to a few microamperes at the negative input peak
because the folds ran 17% above the pair's bias. The folds went to 7.5 units,
the node-A sink back to 225 uA, and a 150 fF cap_cmim at K makes it the
dominant pole. At tt the margin is 53 degrees and the 1 GHz reading moves by
-0.34 dB. The drawn squarer needs 190 fF there (note 19). A 300 fF capacitor gave more margin but cost 2.2 dB at 1 GHz. The
attempts are recorded in doc/attempts/stability.rst.

10. Trim steps against the ratio method
=======================================

The trim procedure found 3.0 LSB of pedestal on the nominal die at tt and
picked code 35, yet the -14 dB reading at code 35 still carries about 0.21 uA
(1.7 LSB) of pedestal. The procedure's two zero-input readings use bit 4 of
the sink array, while code 35 uses bits 0, 1 and 5. The 0.5 um and 1 um wide
bits do not scale with width, so the array is not binary to better than an
LSB. The array is now built from equal unit devices (note 13).

11. Shooting step at full scale
===============================

With the new start, the full-scale case at slow_cold balanced to 0.7% in
the shooting, yet its last two windows differed by 0.156 dB and the
transfer, settle and stress benches refused the reading. The shooting took
its step from the preset, but at full scale the time constant is about
55 ns, so C_AV relaxed most of the way to its equilibrium within the run.
The last window's drift then understated the preset's error, and the preset
stayed 8 mV low while C_AV was still rising through the recorded windows.
The step is now taken from C_AV's voltage at the end of the run, with Q6's
own current there as the diode current, and a run is only recorded once the
preset is also within 0.2% of the diode current that this step estimates.
Each case starts V_T ln(1 + I_MS/I_Q6) above the zero-input operating point.
A case now settles in two shots, and its last two windows agree within
0.006 dB.

12. Clipped trim readings of a negative pedestal
================================================

Seeds 3, 4 and 7 of the mismatch run have a negative pedestal even at code
0, so C_AV runs down and Q6 turns off. The shooting's step estimated Q6's
current from I_OUT, which the rooter's keep-alive holds at 1.8 to 2.5 uA,
and the step swung between two clamped presets until the shot count ran
out. The step now uses Q6's own current, and one LSB where Q6 carries less
and C_AV falls, because C_AV then follows Q5 out of saturation. The sign of
each balance bounds the equilibrium from one side, a step that leaves those
bounds is replaced by false position on the balance between them, and where
C_AV still creeps after two shots a secant on the balance takes over.
Presets below 20 mV, where Q5 is reversed and the first time step stalls,
are not used. Where Q6 carries under one LSB, the balance is taken against
one LSB and settles the preset alone.

The readings of these seeds then settled, but at the keep-alive level, just
above the trim procedure's clipping floor of 1.77 uA, so the procedure
refused them as garbled and the trim bench gave no figure. The procedure now
also counts zero-input readings at codes 0 and 16 that lie within 1% of
each other, under the reading of 4 LSB, as clipped, because the two codes
differ by 16 LSB on any other die. Such a die gets code 0. The trim bench
no longer infers the untrimmed pedestal from clipped readings. It holds AV
at 0.58 V, where the nominal die sits 14 dB below full scale at 27 C, and
takes the current that the squarer delivers there at codes 32 and 0, signed,
from which the pedestal error and the trim's own LSB follow.

13. Trim switches and sinks of unequal size
===========================================

The binary sink bits of note 10 each had one 2/0.45 um switch at their
source. At bit 5 the switch dropped 7.8 mV, which took 12% off that bit and
1% off bit 0, and the 0.5 um and 1 um sinks did not scale with width either.
Every LSB is now one unit finger of sink (1/4 um) and one of switch
(2/0.45 um), so bit k has 2^k of each. The 32-finger sink reference has its
own switch, held on from VDDD, and a cascode that sets its drains at Q5C like
the bits', and the fixed 32-LSB source is an exact copy of the reference
source. A 32-finger device gave exactly 32 times one finger, where a 1 um
device was 4.4% short of twice a 0.5 um one. Bit 5 now matches the reference
within 0.8 nA. After trim at 27 C and 3.0 V the nominal die keeps 0.16, 0.18
and 0.16 LSB of pedestal at tt, ss and ff, inside the half LSB that the trim
can resolve.

14. Pedestal mirror in triode
=============================

The replica's four-times PMOS mirror ran at 2.7 uA/um with about 0.3 V left
across it by VBPC, so it worked in triode, and the drains of its two
cascodes, 1.8 V apart (RD and AV), moved its ratio by 119, 45 and 256 nA at
tt, slow_cold and fast_hot. The mirror devices are now four times wider, at
0.68 uA/um, and the error fell to 9, 4 and 47 nA. Most of what is left at
70 C is junction leakage of about 9 nA at RD, which the mirror multiplies by
four.

15. Q5 against its replica
==========================

Q5's collector sat on AV, which moves with level, while the replica's QR5
sat at a fixed node, so Q5 drew 31 to 52 nA more than four times QR5 and the
difference moved with level and corner through the Early effect. Both are now
cascoded from one new bias line, VCQ, which holds both collectors near 0.3 V.
The difference is -11 nA at every corner. The Q5 cascode stays saturated with
AV down to 0.5 V, where the -17 dB reading sits at fast_hot.

16. The rooter's keep-alive in the pedestal
===========================================

The keep-alive into IAV (note 5) read as 0.44 LSB of pedestal, which put the
trim procedure on the rounding boundary between codes 32 and 33. A copy of
it in the squarer, turned by a mirror of trim sink units, sinks the same
current at Q5C, and the nominal die now trims to code 32 at every process.
The copy must follow the rooter's keep-alive whenever that changes.

17. Q6 off at zero input
========================

After an exact trim the squarer's side of AV sits at minus the keep-alive
current, about -0.4 LSB, because the trim nulls their sum. At zero input Q6
therefore turns off and AV falls to 0.35 to 0.40 V, with Q6 carrying
0.4 pA at slow_cold. This cannot be trimmed away, and it left two benches
without a figure at slow_cold. The shooting's first preset was skipped where
Q6 carried under 0.1 nA, and then started 0.4 V low and did not settle in 20
shots. The first preset now takes Q6's current floored at 1 fA, which lands
within 8 mV of the equilibrium. The stability bench's walk of the DC input
lost its way where Q6 turns on, between 0.012 and 0.025 I_B, where AV rises
by 0.2 V. The walk now starts from the hints that the supply sweep left and
leaves zero in steps of 0.005 I_B. At zero input the rooter's loop is then
starved and stays below unity gain at every frequency, so it has no
crossover there. The bench prints that case apart, with its largest gain,
and takes the least margin over the loops that cross.

18. Extracted netlists for the benches
======================================

Magic writes every npn13G2 with its Nx alone, so the kit's self-heating came
back on in the extracted leaves and the operating point failed as in note 1.
It also numbers the devices, so the benches' probes of Q6, Q5, Q1 and the
keep-alive found no device. ``layout/netlist.py`` now writes the netlists
that the benches simulate from Magic's: each npn13G2 unit gets the
schematic's ``selft`` and the name of a schematic unit on the same four
nets, and a MOS device alone on its nets takes its schematic name. Nothing
else changes. The replica's emitter resistors are drawn as 20 rsil segments,
because the PCell has no bends, and at the 1 V start of the supply sweep
their inner nodes left the matrix singular at slow_cold. Every bench now
gives each node 1 Tohm to ground (``.option rshunt``), which moves no
current that a bench reads by more than a picoampere.

19. Wiring on the squarer's loop nodes
======================================

The first drawn squarer ran every net on its own Metal2 track at 0.6 um
pitch across the cell and on a Metal3 spine at 0.8 um pitch, with the
replica's tracks beside the main loop's. Extraction put 130 fF on A, 190 fF
on X, 127 fF on RA and 119 fF on RK, mostly as coupling between
neighbouring tracks (A to RA 27 fF, RK to RX 40 fF), where the schematic's
estimates were 3 to 6 fF. On the extracted leaves the stability bench fell
from 53 to 29.7 degrees at tt, and the 1 GHz reading rose 0.82 dB as the
loop rang. Larger capacitors at K and RK (430 and 380 fF) restored 52
degrees but cost 4.7 dB at 1 GHz, because the loop then no longer follows
the carrier. The replica now sits in its own array above the main loop with
its own channels, the loop spines stand next to their devices, quiet nets
lie between loop tracks, and Qc1 and Q3 sit beside the middle rows of Q1 and
Q2, so that C1 runs in one channel. A test that removed each node's wiring
showed C1 to be worth 0.16 degree per fF against 0.085 for A, which set that
arrangement. The loop nodes now carry 10 to 43 fF, K gets 190 fF and RK
74 fF, and the extracted squarer gives 52.1, 53.3 and 50.6 degrees at tt,
slow_cold and fast_hot with the 1 GHz reading 0.45 dB low.

20. Planted circuit fault on a drawn cell
=========================================

The planted fault that leaves out one of the replica's two Q2 units patched
the schematic alone. Once the squarer was drawn, the sign-off refused the
extracted netlist as no extraction of the patched schematic, and the fault
counted as not caught. The fault now patches the layout script as well,
which leaves that unit's place in the quads as a dummy tied to VSS, and
remakes the layout. The chain's -6 dB reading then moves by 11.2 dB at tt.

21. Register start in the whole-circuit run
===========================================

The first whole-circuit run with the trim register on the kit's standard
cells stalled in gmin stepping at the first preset of C_AV, because the
flip-flops' inner nodes had no hint and Newton lost the chain's operating
point. The load bench now solves the register alone, with reset asserted
and the word applied, and sets the register's nodes to that solution in
every operating point of the chain, where reset is asserted too. The
presets then converge at once.

22. Shooting after a word is loaded
===================================

With the register in reset through the operating point, the chain starts at
code 32 and the word moves the pedestal 5 ns into every run. C_AV then
settles within the first window away from its preset, the balance reads
exactly zero, and false position between bounds that the start kick had
placed on the wrong side of the equilibrium kept the preset where it was
for all 20 shots. The same stall left one fast_hot die of the trim bench
without a figure. Two changes were made. The load bench reads the loaded
word in one six-window run that starts from the equilibrium of the same
word held on the trim inputs, and the post script checks its last two
windows as for any reading. The reading procedure now takes a balanced
run's own estimate as the next preset and clears the bounds, and it drops
a secant step that moves against the balance's sign, which had walked the
preset upward on trim-bench dies whose pedestal exceeds the signal.

23. Trim register through the OpenROAD flow
===========================================

The first flow run sized the core from a utilization target, and the power
grid stopped with PDN-0185, because a core that small has no room for the
stock TopMetal1 straps (13.6 um offset, 40 um of straps). The core is now
fixed at 60 um on the site and row grid. The register is timed with LOAD as
a 100 ns clock, the tester's strobe, and the flow routes it with no
violation at 39.50 ns of setup slack and 0.199 ns of hold slack over the
slow and fast corners with a 5% derate (flow bench, run of the flow
script in build/hB/final_flow). The logic bench's last reading window first
ended exactly at the last simulated time point and failed its window check
by rounding, so the run now goes on 1 us past it.

24. Model fits from block runs
==============================

The model (model/ishrms.va) solves the pair from u = (1 - c) x + c atanh(x)
with x = I_IN/I_B, adds gain I_IN^2/I_B, a small quartic term and the
pedestal lsb (residual + 32 - code) at the squarer, runs the averager as a
log-domain node with a time constant of C_AV V_T/I, and gives I_OUT =
scale sqrt(I_B (I_AV + keep-alive)). The model bench fits every parameter at
each corner from block runs on the extracted leaves. Four failures were met
on the way. The model decks first printed the drive level with too few
digits, so the model ran a different level from the transistors, and the
level is now printed in full. At slow_cold the DC sweep of the squarer fell
back to a transient operating point and landed with the averager off, so the
code-32 sweep now runs downwards and the averager fit refuses such points.
At fast_hot the averager's output compresses above about 40 uA, so the
averager and rooter are fitted up to 32 uA, above the full-scale mean square
of 28 uA, while the squarer keeps the whole sweep. A first planted fault
that doubled Q9's source made the chain bench fail to converge, which does
not count as a catch, and the planted fault now gives the rooter's output
mirror a third unit instead.

25. Two layouts drawn at once
=============================

With two planted faults that remake the layout, the sign-off drew two
copies of the core at the same time, and one draw stopped on a missing
/tmp/ptap1_code_pre.py. The kit's PCell library writes its preprocessed
modules under fixed names in the temporary folder and removes them after
loading, so one draw deleted the other's file. layout/draw.py now loads the
library through a temporary folder of its own. Three draws run at once then
gave the same cells.

26. First preset of a die outside the trim range
================================================

The trim bench gave no figure within its 30 minutes for the dies outside
the trim range (tt sample 7 and fast_hot samples 7 and 10 in the clean-clone
runs of 4faff41 and a040eac). At code 0 their pedestal is far below zero,
C_AV runs down to 0.06 to 0.10 V at zero input, and Q6 still carries about
1 fA there, so the first preset of note 17 put the -14 dB case 0.53 V above
a rest of 0.060 V. The walk up to that preset needed gmin stepping at each
of its 45 steps, and the shots then came down 3 V_T at a time to an
equilibrium 1.3 mV above the rest, after 12 shots. The gain run at the
clipped code repeated it. A die rests below 0.2 V only when it is outside
the trim range (0.33 to 0.40 V where the keep-alive alone turns Q6 off), so
such a die now starts each case at its rest. At tt sample 7 the -14 dB case
then settled in 6 shots without a walk.

27. Measures printed as ranges
==============================

In the clean-clone CI run of 7d38523 every recovery corner gave its four
figures, but the recovery check then stopped on "could not convert string to
float". The reading include takes its meas statements (iom, va0, va1) once a
shot, and `signoff sim` prints a measure taken more than once as its range,
"least..greatest", beside the figures; the check's own test had only lines
without them. The figure reader now keeps such a range as a pair, still
refuses any other value that does not parse, and refuses a required figure
given as a range. Its test carries the lines of that run.

28. Stability bench at two range crossings
==========================================

The ``make crossings`` run of commit 127e7ba gave the same figures as the
one recorded in Crossings of the ranges, Section 2, and again no stability
figure at ss_passives_bcs and ff_cold_high. At ss_passives_bcs the supply
sweep and the walk's first operating point at zero input converge, and the
second point, at the same zero input from the hints of the first, fails
every fallback with a singular matrix at the collector of a Q1 unit. At
ff_cold_high the walk fails at its step from zero to -0.005 I_B with the
same message. Two scratch tries on a copy of the bench, each run at both
crossings, changed nothing: a 1e12 ohm shunt at every node (rshunt), and
1000 Newton iterations with 200 gmin and 200 source steps. The cause is not
found, so the bench fault is not repaired; stability_crossings stays in the
pending list with it.

29. Emitter wiring of the drawn input pair
==========================================

The first drawn pair ran the links between the unit segments of R_E+ and
R_E- on neighbouring Metal2 tracks at 0.6 um pitch, and both emitter nets out
to spines at the cell's edge. An AC run of the drawn attenuator and pair at
tt, with the collectors held at 1.9 V, gave a transconductance 0.30 dB higher
at 1 GHz than at 100 MHz, against -0.02 dB for the schematics, and the
flatness bench read -0.10 dB at tt where it had read -0.45 dB. Removing the
extracted capacitance of the eight inner R_E nodes alone brought the rise
back to 0.05 dB. Those nodes carried 4.3 to 5.0 fF between R_E+ and R_E-
links, which move in opposite phase and so count twice, and the capacitance
bypasses part of R_E at 1 GHz. The R_E links of each side now sit in a group
of their own at 1.6 um pitch, 2 um from the other groups and from the outer
channels, both chains start at neighbouring segments under the npn array, and
the emitter spines stand over those segments. The inner nodes now carry 2.7
to 6.2 fF, EP and EN 10.5 and 9.7 fF, and the rise is 0.08 dB. The flatness
bench then read -0.331 dB at tt (``build/sim_flatness``, extracted leaves
but the bias).

30. Layout rule script on a cell of passives
============================================

``scripts/layout_rules.py`` stopped on the drawn attenuator, because LU.b
needs an N+ area outside NWell and the cell holds only MIM capacitors, rppd
resistors and a substrate tie. The script now takes ``--without-nplus CELL``
for such a cell. It then confirms that the cell holds no N+ area, fails if it
does, prints that LU.b has nothing to measure, and still measures the
wide-line space.

31. Bias block over an npn array with an empty top channel
==========================================================

The first drawn bias block failed DRC with three pSD.b notches of 0.29 um
against 0.31 um, between the top row of the bandgap's npn array and the
bottom row of the line diodes above it. The diode-connected units face only
the channels below their rows, so the array's top channel held no net, and
the layout script took that channel's top, 1.2 um above the top row's
emitters, for the top of the array, which left the next array's pSD 2.6 um
into the first one's. An array whose top channel is empty now ends 3.8 um
above its top row, at the edge of the npn13G2 cell's pSD. The core's cells,
whose top channels all carry nets, were drawn again and came out unchanged.

32. Supply sweep of the flat chain at slow_cold
===============================================

The drawn chain is extracted flat and holds the same devices as the six
extracted leaves (181 npn13G2 units, 282 NMOS and 99 PMOS fingers, 135 rsil
segments, the same widths in all), with the wiring between the leaves
added. Its chain bench gave no figure at slow_cold: the supply sweep of the
start lost its way at 2.067 V, near where the bandgap turns on, in a Q5 unit
after gmin stepping, source stepping and the transient operating point had
failed, while the chain of six extracted leaves in the detector's
configuration started and read -0.034 dB there. The same deck run again
outside the sign-off failed at the same point, and with 5 mV steps in place
of 20 mV it started and read -0.033 dB. The copy of the start that
``layout/flat_bench.py`` writes for the flat chain now sweeps in 5 mV steps,
and fails if the step it replaces is no longer in the start.

33. Shooting up from the rest of a negative pedestal
====================================================

Seed 1 of the trim bench at tt, trimmed to code 16 where its pedestal is
still about -0.7 uA, took 14 shots and ten minutes for its -6 dB gain
reading. The case started at the rest of C_AV (0.165 V), as note 26 has it,
and C_AV rose at 60 times the one-LSB diode current in every run. The step
was held to 3 V_T a shot and the log-domain estimate to 4.6 V_T, so the
preset climbed 78 mV a shot for five shots. Near the equilibrium the secant
of note 12 then took over from an estimate that was already within 3 mV,
and crept up by 9 to 17 mV a shot for six more. While C_AV rises at more
than twenty times the diode current, the step may now reach 16 V_T, and
the estimate is bounded the same way. With a bound of ten times, seed 7 at
fast_hot, a die far outside the trim range whose reading settles just
above its rest, rose at 11.5 times after its start kick, jumped 0.43 V
above its equilibrium and came down 3 V_T a shot until the 15-minute limit
ended the run without a gain figure. Over the trim runs at the three
corners such a die rose at 4.8 to 11.5 times, and the dies that climb to
an equilibrium far above their rest at 38 to 63 times, so the bound of
twenty sits between them. Q6's current is floored at 1 pA there,
so the estimate stays short of the diode law's. The secant is only taken
where it steps further than the estimate. The same reading then settled in
five shots and the whole seed took 4.2 minutes against 10.0, and its gain
error moved from 0.192 to 0.184 dB.

34. Cost of the readings
========================

The last whole CI took 80 minutes on 8 cores, against the 30 that the
project allows. The reading procedure and the supply sweep were made
cheaper, and the figures of every bench that uses them were compared at tt
before and after (CI time, Section 4). The shots take thirty points a
carrier period instead of forty, which moved the chain's -6 dB error by
-0.008 dB, where twenty points moved it by -0.035 dB. The first shot of a
case only finds the way and runs two windows instead of three. After a
recorded case, the first preset of the next case of the same waveform is
scaled by the mean square that the recorded equilibrium implied, and the
later transfer cases then record on their second shot. A gated carrier
settles lower than a sine of equal RMS, and a scale carried from one to
the other cost the crest bench two shots, so it is only carried between
equal waveforms. The supply sweep of the start takes 40 mV steps instead
of 20 mV, and gave the same zero-input operating points to six digits.
The preset walk lets each step that holds double the next, up to 48 mV,
where it took 12 mV steps throughout. At fast_hot, the held operating
points of some mismatch dies below about 0.5 V need gmin and source
stepping however short the step, 35 to 50 s each, and trim seed 5 reached
the 15-minute limit with 16 mV steps. A walk that starts at the rest of a
negative pedestal may therefore double up to 0.4 V, and the same gain
reading then took 8.4 minutes. In the trim bench, the -14 dB reading is
only taken where the procedure falls back on it, because the ratio method
and a clipped die take the code from the zero-input readings alone, and
the code-0 pedestal is read from an operating point that starts from the
code-32 hints instead of a second supply sweep.

35. Finger width of the NMOS master
===================================

The first cut of the reference fed VBN from a quarter copy of I_R into an
NMOS diode of one 1.25 um finger, at the tail's nominal density. In a run
of the bias block with the pair the tail then ran 25% low (I_B of 74.6 uA
at tt against 99.5 uA), because a narrow sg13_hv finger carries 32% more
current per um than the tail's 5 um fingers at the same V_GS, and 58% more
at slow_cold. The diode is now one 5 um finger at 25 uA, like one finger of
the tail, which costs 19 uA more from VDD than the quarter copy.

36. Ratio of the folds to the tail
==================================

With the new masters the chain read -0.221 dB at -6 dB FS at tt against
+0.025 dB before. The old NMOS feed of the PMOS master ran its drain 1 V
above its diode's and carried about 7% more than its share, and the folds,
the rooter's I_B/4 and the trim sources had been sized with that excess.
The new PMOS copy for VBN adds 1.2% through its own drain voltage. XMPN is
now 9.35 um, so that a fold over the pair's tail is 1.016 at tt as before,
and the VBP diode 4.65 um, so that every VBP copy keeps its old current
at I_R = 12.4 uA. The ratio no longer follows the supply: it ran from 0.998
at slow_cold to 1.048 at ff_cold_high before and is 1.016 at every corner
now. The chain then read +0.024 dB at tt.

37. Second operating point of the bandgap core
==============================================

The nominal trim generator stopped at the ff process. An operating point of
the preset walk failed, ngspice fell back to a transient operating point,
and that one settled with V_REF at 0.059 V. With equal R1 in both branches
the core below the diodes' knee is two equal resistors, A and B stand equal
at any current, and the amplifier's own offset held the core there, with A
and B at 0.25 V and a quarter of the core current, above the start-up's
threshold. R1A is now ten segments longer than R1B, so that below the knee
A stands above B and the amplifier raises the current. With the loop opened
at XMD1's gate and the gate swept, the amplifier's output now crosses the
gate voltage once at every corner, crossing and trim process. R0 and XROUT
were set again for a flat V_REF, which moves by 0.2 mV from -20 to 70 C at
tt, slow_cold and fast_hot.

38. Phase margin of the bandgap loop
====================================

With its 1.35 pF capacitor alone at G1, the bandgap loop had 38, 34 and 48
degrees at tt, slow_cold and fast_hot, because the gate line's pole (a
0.24 uA diode on five L = 4 um gates) and the core nodes lie at a few MHz,
close to the 0.7 MHz crossover. 140 kohm of rhigh in series with the
capacitor puts a zero near 0.8 MHz, and the margin rose to 76, 68 and 71
degrees in runs of the bias block with the pair.

39. Start-up kick
=================

The first start-up path lifted G1 through a PMOS with nothing in series.
From a 1 us supply ramp it took the core to several times its current while
the capacitor at G1 held the charge: V_REF rose to 2.5 V, I_R to four times
its value, and I_R was within 1% only after 5 us. The kick now comes through
XMSB, a copy of the amplifiers' tail bias of at most 1.25 uA, and I_R is
within 1% after 1.5 to 3 us in runs of the bias block with the pair.

40. Supply sweep with the reference's loops
===========================================

With the first cut of the reference, whose amplifier had a second gain
stage and a loop gain of 7e4, the supply sweep of the benches' start lost
the chain's solution at slow_cold near 1.99 V, so the stress and start-up
benches gave no figure there. With I_R forced by an ideal source, or with
the gate of XMR held at its operating voltage, the same sweep passed and
followed the same solution point for point, so the loss came from Newton's
method and not from a fold of the solution. ngspice named a bandgap diode
or a VB diode as the device that did not settle. The reference amplifier
is now one PMOS-input stage with a PMOS follower that lifts its output to
the gate of XMR, with a loop gain of about 100 and 85 degrees of margin.
That passed once, and failed again near 2.16 V after a 0.5% change of
XROUT. The sweep now runs at reltol 1e-3, and 1e-4 is set again for
everything after it, which starts from the sweep's hints. The steps are
10 mV, because 20 mV steps were also lost at slow_cold near 2.7 V. The same
sweep at 1e-4 failed at slow_cold, and at 1e-3 it passed at tt, slow_cold,
fast_hot, ss_hot_low and ff_cold_high with no fallback to a transient
operating point.

41. Interleaved log lines of the generators
===========================================

The nominal trim generator once stopped at tt on a log line that held half
of a model's voltage warning and a gmin stepping note. ngspice writes its
notes to stderr and the models' warnings to buffered stdout, which shared
one file, so lines split each other. The generators' runs now write stderr
to a file of its own, and both files are scanned.

42. Preset walk step at slow_cold
=================================

With the front end drawn, the stress bench at slow_cold lost a preset in
its full-scale reading: the walk's 48 mV step from 0.636 to 0.684 V failed
gmin and source stepping, and ngspice's transient fallback dropped the
hold on C_AV, which then started at 0.168 V (build/time_stress_sc_v1).
The walk recovered with a half step, but the fallback leaves the sign-off's
note on the run. The walk's largest step is now 24 mV.

43. Operating points with C_AV held at fast_hot
===============================================

With the reference and the front end drawn, the crest bench at fast_hot
reached its 15-minute limit after 10 shots with no figure
(build/time_crest_fh_before of commit beacb33). Fifteen of its held
operating points went through failed gmin stepping to source stepping, at
35 to 50 s each, although each started from the hints of a solution less
than 1 mV away. Hints on every net of the extracted leaves (202 more nets)
left the log the same line for line, and 500 Newton iterations in place
of 100 failed at the same operating point, so neither the starting guess
nor the iteration count was the cause. The same deck with ngspice's KLU
solver in place of Sparse 1.3 converged at every operating point without
stepping, and the balances of its shots agreed with Sparse's to the
printed digits of the equilibrium estimate. Every configuration and every
deck script now runs with ``option klu``.

44. Self-heating of the npn13G2 units
=====================================

Every npn13G2 runs with ``selft=0`` (note 1), in the schematics and, through
``layout/netlist.py``, in the extracted netlists, because the operating
point fails with the kit's self-heating on. What that leaves out was
bounded at tt on the six extracted leaves (``make self-heating``). The
self-heating bench holds AV where Q6 carries the -6 dB mean square and
prints the collector and base currents and both junction voltages of all
181 units. Each unit's rise is its own dissipation times the kit's thermal
resistance for Nx = 1, 3.26e3 (4/Nx)^0.9 = 11.35 K/mW, and the chain,
crest and pedestal benches were then run on copies of the extracted
netlists in which every unit carries that rise as ``dtemp``
(build/self_heating). The rises were applied once, without a second
pass. Heating of one unit by another is left out, as the kit's model
leaves it out. A chain run at tt with the kit's own self-heating on
(``selft=1`` in copies of the extracted netlists) stopped at the first
point of the start's supply sweep, at 1 V and without hints, with NaN in
the temperature limiter as in note 1, fell back to a transient operating
point and was ended there (build/self_heating/selft1_chain). A start from
the hints of the operating point without self-heating was not tried.

The table below gives the largest rise in each group of units.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Units
     - Count
     - Power (uW)
     - Rise (K)
   * - Q3, QR3 (squarer followers)
     - 4, 1
     - 23.9
     - 0.271
   * - QC1, QRC1 (Q1 cascodes)
     - 4, 1
     - 22.3
     - 0.253
   * - QP, QN, QRP, QRN (pairs)
     - 8, 2
     - 20.7
     - 0.235
   * - Q1, Q2, Q4, Q5 (squarer loop)
     - 8 each
     - 4.6 to 10.0
     - 0.052 to 0.113
   * - QR1, QR2, QR4, QR5 (replica loop)
     - 2 each
     - 4.8 to 10.0
     - 0.054 to 0.113
   * - bias block
     - 20
     - 7.2 at most
     - 0.081
   * - Q8F, QC8, QG (rooter)
     - 5
     - 7.8 at most
     - 0.088
   * - averager and rooter loops
     - 96
     - 1.1 at most
     - 0.012

In the squarer loop (V_BE1 + V_BE2 = V_BE4 + V_BE5) the two sides rise by
0.200 K and 0.165 K, and in the replica's loop by 0.200 K and 0.168 K.
Those differences, about 0.05 mV of V_BE each, largely cancel between the
squarer and the replica, because both loops run at the same density.
The static figures with and without the rises are given in the table
below. Each comes from one ``signoff sim`` run of one bench at tt
(build/self_heating/heated_BENCH and cool_BENCH, and
build/sim_pedestal_tt for the pedestal without the rises).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18

   * - Figure at tt
     - selft=0
     - With the rises
     - Change
   * - chain.error_db
     - 0.0342 dB
     - 0.0343 dB
     - +0.0001 dB
   * - pedestal.lsb
     - 0.4046 LSB
     - 0.4796 LSB
     - +0.075 LSB
   * - crest.cf3_error_db
     - 0.0240 dB
     - 0.0247 dB
     - +0.0007 dB
   * - crest.cf5_error_db
     - 0.0513 dB
     - 0.0540 dB
     - +0.0027 dB

The dynamic part was bounded by hand. A unit's thermal time constant is
rth cth = 4.9 ns, so at the 100 MHz carrier its temperature follows the
signal at a third of its static swing. In the squarer loop Q1 and Q2 carry
I_B + I_IN and I_B - I_IN on the same side, so their swings cancel but for
their V_CE difference of 0.105 V. At FS that leaves a swing of 3.6 mK
(about 5 uV of V_BE), which is linear in I_IN and so multiplies I_SQ by a
term whose mean is zero for a sine or a gated carrier. The pair's own
swing, about 0.1 K between QP and QN at FS, changes I_IN by under 0.1%,
and every row is referred to the measured I_IN. Both stay below 0.001 dB.

The bound at tt is therefore 0.004 dB on the readings (0.0027 dB static,
on the crest factor 5 case, and under 0.001 dB dynamic) and 0.1 LSB on the
pedestal, far inside every row, and ``selft=0`` is kept on that ground. The runs were made at tt only. The rises grow with I_B, which is
about 1.4 times its tt value at fast_hot (Q5 in the pedestal runs).

45. Trim samples without a figure
=================================

Before this change four of the five trim samples that were run gave no gain
figure: seeds 2 at fast_hot and at slow_cold, whose supply sweep with AV
open for the trim readings fell back to a transient operating point and
failed there, and seeds 1 and 2 at tt, whose gain reading started at the
rest of a negative pedestal (0.14 and 0.10 V) and lost the held preset ten
times in the first steps of the walk. The supply sweep with AV open needed
gmin and source stepping between about 1.7 and 1.9 V at 27 C in the trim
decks of every sample run before the change, while the same sweep with AV
held converged point by point, and an operating point that let AV go from
the hints in one step needed stepping at fast_hot and fell back to a
transient operating point as well. The trim bench now holds AV for its one
supply sweep, through a behavioural switch to the hold, and lets it go by a
DC sweep of the switch's control, so that each point starts from the last.
The same sweep then turns on trim bit 4 by a current into T4, which takes
the die from code 0 to code 16 with AV open (R0 and R16). The gain reading
runs two windows of its drive with AV still held, takes its equilibrium
from the mean current into the hold, and starts held there, so that it does
not walk up from the rest. An estimate from the held pedestal and the
nominal mean square alone missed by up to 20 mV, and at tt seed 4, whose
pedestal took up all but -1.3 uA of the nominal 7.1 uA, found no
equilibrium where the reading settled near 0.51 V. With the held drive the
first shot of fast_hot seed 5 was balanced to 0.02%. A die whose
equilibrium lies below 0.5 V is still read from its rest. At fast_hot seed
6 (equilibrium 0.518 V) the operating point of the third shot, with C_AV
held by .ic, fell back to a transient operating point and dropped the
preset, although the walk's operating point at the same preset had
converged just before, so that sample still gives no figure. At slow_cold
seed 2 the supply sweep of the gain reading at -20 C is lost near 1.93 V in
a bias npn13G2 with AV held, and was lost as well in a trial that swept it
again with AV open. Both samples print their margin, which the sign-off
does not take from a command that fails.

46. Bandgap loop margin on the extracted bias
=============================================

With the bias block extracted, the stability bench read 44.48 degrees in
the bandgap loop at slow_cold, against 45, with its crossover at 1.25 MHz
(build/stab_main_slow_cold), and 60.08 degrees at tt. The wiring brings the
gate line's pole and the core nodes down towards the crossover. A four
times wider gate-line diode and its driver moved that pole up but raised
the crossover to 2.34 MHz, where slow_cold kept 26.49 degrees (scratch
runs in /tmp/bg). Twice the capacitance behind the same 140 kohm halves the
zero to about 0.4 MHz and leaves the crossover where it was, and the scratch
runs of the extracted block with it gave 82.21 degrees at tt and 54.55 at
slow_cold. XCG1 is now two 30 um cap_cmim units, and the bench on the
redrawn block reads 54.54 degrees in the bandgap loop at slow_cold, where
the squarer's 51.75 degrees is then the least (build/cap2_stability_sc).
The start-up at slow_cold takes 5.52 us with the larger capacitor
(build/cap2_startup_sc), against the project's 10 us.

47. Stability bench at fast_hot
===============================

At fast_hot the stability bench reaches its 5-minute limit with no figure
on the extracted leaves, while it gives its figure at tt, slow_cold and at
three of the five crossings. Nearly every operating point of the walk and
of each ac run fails Newton's method and gmin stepping and converges only
by source stepping, 12 to 40 s each, which adds up to about 20 minutes.
The first operating point at zero input fails although it starts from the
hints of the supply sweep's last point. None of these changed it: KLU in
place of Sparse 1.3, hints on every net of the extracted leaves, the
operating point at reltol 1e-3, abstol 1e-10, a walk by one continuation
sweep of the input (which passes all 51 steps, while the op of each
measured point and each ac run still steps), and AV held at the walk's
value through a 1e12 H inductor at each measured point. With gmin stepping
left out each operating point goes straight to source stepping at about
12 s. The fault is not repaired and stands in the pending list.

48. Model bench at slow_cold
============================

In the clean-clone CI run of commit fabec19 the model bench gave no figure
at slow_cold. Its block runs sweep the squarer's DC input at code 0 up to
the top of the range, take the hints of that last point, and then sweep at
code 32 down from the top. The first operating point of that sweep, at the
new code, failed Newton's method and gmin and source stepping and fell back
to a transient operating point, which the bench refuses. Sparse 1.3 in
place of KLU failed at the same point (build/chk_model_sc). The earlier
runs with the schematic bias gave their figure there. The fault is not
repaired and stands in the pending list.

49. The register's flow under a parallel make
=============================================

The same CI run lost the flow bench: the OpenROAD flow's make found no rule
for the floorplan's SDC file. ``make check`` now runs the tests and the two
sign-offs as jobs of one ``make -j``, and the flow's make, started by the
sign-off, inherited its job server and ran its stages out of order. The
sign-off targets clear MAKEFLAGS, MFLAGS and MAKELEVEL for the commands
that they start.

50. Time limits on a loaded machine
===================================

With the drawn configurations beside the detector's, CI keeps ten
single-threaded runs on eight cores. In the same run the stability bench at
tt and the chain bench of the replica_unit_missing fault reached their
5-minute limits, which the benches meet in under 4 minutes alone, and the
fault then counted as not caught. Both benches now have 10 minutes.

51. Open faults of the clean-clone run of commit 75e3396
========================================================

Two faults of that run are not repaired. The planted fault
replica_unit_missing was not caught: with one replica unit gone the
pedestal is far from the trimmed one, the chain bench at tt started its
reading from a rest far below its equilibrium, and every held operating
point on the way up needed source stepping, so the run reached its
10-minute limit and gave no value where a failing one was expected. It
stands in the pending list. The stress bench at tt converged one operating
point only through ngspice's transient fallback, which the sign-off notes,
and its largest V_CE there, 1.346 V against 1.035 V before the reference,
may come from that point. Its run at slow_cold and fast_hot left no such
note.

52. Collector-emitter voltage at power-up
=========================================

The start-up bench's 1 us ramp of VDD, VDDD and IREF lifted the input
pair's QN to 1.8296 V at tt, 1.9137 V at slow_cold and 1.7586 V at fast_hot
(row vce_power_up, build/power_up_CORNER of commit 9cbf8eb), and the
rooter's follower Q8F to 1.407 V at tt. The folds, copies of I_R, drove X
and K, whose nodes hold a fraction of a picofarad, from the first
microamperes of I_R. VB charged its own and the attenuator's 4 pF from
10.7 uA and lagged them by about a microsecond, and without VB neither the
pair nor Q1's cascode could sink the folds' current. K rose until Q3's
base-collector junction held it 0.9 V above VCOL, with the pair's emitters
at ground. Q8F's emitter stays down while IAV charges from the keep-alive
alone, for tens of microseconds, and its collector sat on VCOL.

The chain's copies of I_R, the NMOS master and the collector rail's stack
now come from VBF, whose diode draws the VB side of a comparator of VB
against VR. VR is VB's stack at a ninth of its density and charges in
nanoseconds, so VBF carries no current until VB is within 0.1 V of its
final value. The comparator's other side returns 32 times its current into
VB, which charges VB in about 0.1 us and holds it against the base currents
of the lines coming up. A 0.3 uA copy of I_R holds the NMOS lines at their
threshold, so that they come up with the folds. Q8F's collector rides
0.1 V above its base through an NMOS whose gate follows IAV. None of this
changes a settled state: VBF stands within 0.3 mV of VBP at tt, and the
nominal trim readings moved by under 0.2%.

The designs tried on the way were run with the start-up bench on the
extracted leaves, in scratch copies. A source follower for VB reached its
target only above about 2.5 V of supply and left QN at 1.67 V. Gating the
folds through an npn on VB turned them on at VB = 0.9 V and left 1.46 V at
slow_cold. Holding VBF at VDD and switching it to VBP once VB was up
brought the chain up abruptly: saturated cascodes pulled VB down by 0.5 V
through their bases, the hold engaged again and the chain came up twice,
and the trim generator's supply sweep stepped through the switch with a
singular matrix. With only the folds gated, the pair's tail drew its
current from VB through QC1's base-collector junction and stopped VB at
1.03 V. With the NMOS lines gated but not held at their threshold, they
came up some hundred nanoseconds after the folds, X's fold overdrove QR1
through QR2, and the replica's QRP reached 1.39 V at slow_cold. A 1 um VBF
diode ran 4% below the VBP diode's density and moved every reading by 4%,
so it is 0.96 um.

The largest V_CE over the 1 us ramp is now 1.0556 V at tt, 1.0808 V at
slow_cold and 1.0698 V at fast_hot in the clean-clone CI run of commit
9614480. Copies of the start-up deck of ``signoff sim`` runs of the same
commit (build/su3_tt and build/su3_slow_cold) with other supply and IREF
waveforms, run outside CI, read the figures below (largest V_CE of any
npn13G2 of the chain and the bias block, runs in /tmp, not kept). The 10 ns
and 10 us ramps ran with a maximum step of 2 and 5 ns, because with the
bench's 10 ns step both stopped on a time step too small in the bandgap
core, at 1.0 and 4.6 us, on a state of this change whose NMOS master was
still 9.35 um wide.

.. list-table::
   :header-rows: 1
   :widths: 60 14 14

   * - Case
     - tt
     - slow_cold
   * - supplies and IREF ramped in 10 ns
     - 1.060 V
     - not run
   * - supplies and IREF ramped in 10 us
     - 1.023 V
     - not run
   * - supplies and IREF ramped in 30 us
     - 1.024 V
     - not run
   * - ramped in 1 us, falling to zero over 5 us at 21 us, held 5 us, back in 1 us
     - 1.056 V
     - 1.139 V

The slow_cold figure is Q8's, in the zero-input state that the rooter
settles into after tens of microseconds.

IREF must come with VDD. A run of the extracted chain at fast_hot with IREF
held at zero for the first 15 us, made outside the project's records and
not repeated here, lifted QN above 1.4 V during the ramp. With no IREF, VB
stays below VR and the comparator passes no current to VBF, but VBF is held
only by its diode XMPF and XCPF and stands some tenths of a volt below VDD,
which at ff and 70 C is enough for the folds to conduct. They lift K, QN's
collector, while the pair's emitters are at ground. An earlier version of
this note gave IREF-late figures at tt and slow_cold that were taken from
the moment IREF arrived and missed the ramp before it; they are withdrawn,
and the port tables say that IREF is applied together with VDD.

At the crossings of the ranges the start-up bench now stops on a time step
too small as the fold line comes up, at four of the five (Crossings of the
ranges). At ff_hot_low the collector rail's gate line, charged by 10 uA
into about 1 pF, lags the folds, so Q3 and Q4 run saturated for about
0.1 us and their bases feed VCOL. The fault is not repaired and stands in
the pending list as startup_crossings.
