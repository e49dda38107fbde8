===========================
Trim range and trimmed gain
===========================

The specification asks that the trim range cover every seed's untrimmed
pedestal with one LSB to spare (trim_cover) and that the gain at -6 dB after
trim be within 0.5 dB (trim_gain), over ten mismatch seeds at each corner.
The plan's analysis expects both to fail: the kit gives every npn13G2
instance a 10% area spread, so a loop of four devices of N units has a
20%/sqrt(N) spread, and the pedestal spread is several times the trim range
of plus or minus 4% of I_B.

Baseline
========

The first cut uses eight units per main loop device and two per replica
device. In the whole sign-off run of the clean-clone CI run of commit
1c050fc (schematic), 7 of the 30 seed runs gave figures. The trim bench now
measures each seed's untrimmed pedestal directly, with AV held at 0.58 V,
and every one of the 30 runs gives both figures in the whole sign-off run of
the clean-clone CI run of commit 0a9e375 (schematic). The pedestal errors
run from -237 to +289 LSB, so the margins run from -258 to +25 LSB. Only
seed 2 lies inside the range, with gain errors of -0.45, -0.10 and +0.22 dB
at slow_cold, tt and fast_hot. The seeds above the range read +1.5 to +7.2
dB high after trim, and seeds 3, 4 and 7, whose pedestal is negative, read 9
to 23 dB low at code 0.

Attempts
========

The three attempts were run on copies of the circuits, benches and trim
procedure taken from the working tree between commits fcfb17b and b458643.
The squarer of that copy is the one of commit b458643 with the schematic's
wire-load estimates still in place. Q5 is cascoded by XMC5 from VCQ onto
node Q5C, the keep-alive copy (XMKC, XMKD, XMKO) sinks into Q5C, and the
trim sink is six bit devices of 1 um by 4 um fingers (1 to 32 fingers)
under a 32-finger reference with its own switch. Each copy sits
under ``build/h5/`` with its own configuration, and its fixture and trim
bench include the copy's own files, so that later edits of the project did
not reach the runs. Each attempt changes the squarer alone. All figures
below come from the schematic, in ``signoff sim`` runs of the trim bench
over the signoff samples' seeds 1 to 10, two runs at a time. One seed takes
0.5 to 2 minutes, so every attempt was run at all three corners.

An unchanged copy (``build/h5/base``) was run first as the reference, and
its chain figure is +0.025 dB at tt. Each circuit below is named by its run
folder under ``build/h5/``. Its ten seeds differ from those of the
baseline, because the squarer has changed since commit 0a9e375 and each
seed's draws follow the order of the netlist.

The table below gives the trim figures of the reference and of the three
attempts. A seed is inside when its margin is at least 1 LSB, and the gain
column lists only the seeds inside.

=========  =========  ===================  =======  ======================  ==========================
Circuit    Corner     Margin (LSB)         Outside  Gain inside (dB)        Runs without a figure
=========  =========  ===================  =======  ======================  ==========================
base       tt         -153.6 to +12.8      8        -0.07, +0.06            none
base       slow_cold  -151.5 to +12.4      8        no figure               gain of seeds 7, 8
base       fast_hot   -155.6 to +13.2      8        +0.49, +0.56            none
attempt1   tt         -170.6 to -2.5       10       none inside             seed 3, gain of 8, 10
attempt1   slow_cold  -168.2 to -2.0       10       none inside             gain of seeds 3, 8, 9
attempt1   fast_hot   -172.9 to -2.9       10       none inside             gain of seed 8
attempt2   tt         -42.4 to +20.5       7        -0.36, +0.10, +0.22     gain of seed 6
attempt2   slow_cold  -41.4 to +19.7       7        +0.08, +0.54            seed 9, gain of 2, 3, 4, 6, 7
attempt2   fast_hot   -43.5 to +21.4       8        -0.21, +0.18            none
attempt3   tt         -72.3 to +27.7       7        -0.02, -0.02            gain of seeds 3, 5
attempt3   slow_cold  -71.9 to +28.3       7        no figure               seed 5, gain of the other nine
attempt3   fast_hot   -72.6 to +27.6       7        -0.45, +0.04            gain of seed 3
=========  =========  ===================  =======  ======================  ==========================

Seeds without a margin count as outside, because their pedestal lies
outside the range (attempt 1 seed 3 at -93 LSB from its pedestal deck run
alone, attempt 2 seed 9 at -61 LSB as the bench measured it, and attempt 3
seed 5 at -40 LSB at the other two corners). The pedestal is measured at 27 C
and 3.0 V at every corner, so a seed's margin moves by at most 5 LSB from
one corner to the next. The trim LSB that the bench measures runs from 123
to 144 nA over these runs.

Attempt 1: 32 units in the main loop
------------------------------------

Q1, Q2, Q4 and Q5 were made 32 separate unit instances each instead of
eight, so a unit carries 3.1 uA. The wire-load estimates at X, A, Y, C1 and
Q5C were made four times larger. Q3, Qc1 and the folds carry the same
currents as before and were left alone. With CK at 150 fF the stability
bench read 21.3 degrees in the Q1 loop at tt, because node A now carries
four times the base capacitance, so CK went to 600 fF (20 by 20 um), which
gives 51.4 degrees. The copy's nominal die has a pedestal of -4.4 LSB and
takes code 28, on which the chain bench reads +0.101 dB at tt. The runs are
in ``build/h5/attempt1``.

Every seed is outside at every corner, and the gain after trim reads from
-22.9 to +6.5 dB where the bench gave one. The main loop's share of the
spread fell to a sixth of the reference's, but the replica's share, drawn
afresh, is larger than the whole spread of the reference (see the spread
table below).

The cost table below gives the units, area and X node pole. The pole of K
fell from 5.0 to 1.75 GHz, by the same unit current injection at zero
input. The flatness bench gave no figure, because its 1 GHz case did not
balance after 20 shots (its presets alternated between 0.17, 0.25 and
0.33 V), so the 1 GHz cost of the larger CK was not measured. In the record
of the squarer's Q1 loop stability, 300 fF at K already cost 2.2 dB at
1 GHz.

Attempt 2: replica at I_B/2
---------------------------

The replica was moved to I_B/2, with every device doubled at the main
loop's density. The pair has two units per side with 80 kohm base and
2.4 kohm emitter resistors, the tail is 20 um wide, the folds 37.5 um, and
the node sinks 22.5 and 10 um. QR1, QR2, QR4 and QR5 have four units each,
QRC1 and QR3 two, and the capacitor at RK is 74 fF. The pedestal mirror is
two diode units of 40 um against the four output units, so that it scales
by two. The nominal die has a pedestal of -0.3 LSB at code 32, where the
chain bench reads +0.024 dB at tt. The runs are in ``build/h5/attempt2``.

This is the best of the three. Three seeds are inside at tt and slow_cold
and two at fast_hot, where seed 5 misses the spare LSB by 0.01 LSB. Of the
seeds inside, every gain but one is within 0.5 dB, and seed 1 reads
+0.54 dB at slow_cold. The replica's share of the spread fell by a quarter,
and the rest, from MOS devices, passives and second-order effects, is the
smallest of the four circuits, because the replica's MOS devices have twice
the area.

The replica's MOS area doubles as well, and the supply current goes over
the supply row's 1200 uA (see the cost table). The replica at I_B, with
eight units per loop device and a mirror of one, would add about 540 uA to
the reference's figure, three times this step. The signal path is
unchanged, and the replica loop's margin is 55.7 degrees.

Attempt 3: replica loop at eight units
--------------------------------------

At I_B/4, QR1, QR2, QR4 and QR5 were made eight units each, as in the main
loop, and QRP, QRN, QRC1 and QR3 four units each, so the replica's npn run
at a quarter of the main loop's density (3.1 to 7.8 uA a unit). The
wire-load estimates at RX and RK were made four times larger. The MOS
devices and the mirror of four are unchanged. The nominal die has a
pedestal of -2.8 LSB. The trim procedure gives it code 30, which leaves a
negative pedestal, so the chain bench was run at code 29 and reads
+0.064 dB at tt. The runs are in ``build/h5/attempt3``.

Three seeds are inside at every corner. The gains inside are within 0.5 dB
wherever the bench gave one, and at slow_cold it gave none (see below). The
replica's share of the spread is 52 LSB, where the law gives 57 LSB for
eight units, and the nominal pedestal moved by only 2.5 LSB at a quarter of
the density, so the density enters neither the spread nor, to speak of, the
mean. The main
loop's draws are the same as in the reference, because the main loop comes
first in the netlist, and its share (77.5 LSB) now dominates.

The attempt costs no current. The replica loop's margin fell from 54.4
degrees with the capacitor at RK left at 37.5 fF, which misses the
stability row (see the cost table). A larger capacitor there costs no
signal bandwidth, but it was not tried.

Cost
----

The table below gives the cost of each attempt beside the reference. Area
is taken at 60 um2 for each placed npn13G2 unit. The X node's pole comes
from a unit current injection at zero input (``xnode`` deck in each copy),
and the margin is the least of the stability bench over every local loop.
All figures are from schematic runs at tt, in the folders ``xnode``,
``stability``, ``supply`` and ``settle`` of each copy. Attempts 2 and 3
leave the signal path as it is, and attempts 1 and 3 leave the currents as
they are, so those runs were not made.

=========  =========  ====================  ===========  =======  =======  =======
Circuit    npn units  Added area (um2)      Supply (uA)  X pole   Margin   Settle
                                                         (GHz)    (deg)    (us)
=========  =========  ====================  ===========  =======  =======  =======
base       52         none                  1174.8       7.7      52.9     0.334
attempt1   148        5800, and 300 of MIM  not run      3.0      51.4     0.330
attempt2   64         720, and replica MOS  1355.7       not run  52.9     not run
attempt3   88         2200                  not run      not run  39.8     not run
=========  =========  ====================  ===========  =======  =======  =======

Spread by source
----------------

Each seed's npn share was computed from its own draws. ngspice reports the
area factor of every unit instance of the seed's pedestal deck, the mean of
each loop device gives the loop error A4 A5 / (A1 A2), and the replica's
error less the main loop's, times 800 LSB (I_B), is the share. What is left
of the measured pedestal is the rest. The kit's law of 10% per unit gives
20% / sqrt(N) for each loop. Reruns of the reference's pedestal decks with
the mismatch of all but one device family switched off (mm_ok=0) give
standard deviations of 102 LSB for the npn13G2 draws alone, 43 LSB for the
MOS draws alone, and nothing for the passives. The scripts are
``areas.py``, ``split.py`` and ``spread.py`` in ``build/h5``. The table
below gives the standard deviations over the ten seeds at tt, in LSB.

=========  ==============  ========  =========  ==========  ========  ====
Circuit    Units per loop  Measured  npn share  Main loop   Replica   Rest
           device                    (law)      share       share
=========  ==============  ========  =========  ==========  ========  ====
base       8 and 2         50        51 (126)   78          75        32
attempt1   32 and 2        125       111 (117)  14          114       33
attempt2   8 and 4         52        46 (98)    78          54        23
attempt3   8 and 8         67        74 (80)    78          52        26
=========  ==============  ========  =========  ==========  ========  ====

Ten seeds pin a spread only roughly. The reference's ten draws have an npn
share of 51 LSB where the law gives 126, and all ten of its pedestals are
positive.

The cover row needs every pedestal from -31 to +30 LSB. The nominal dies lie
within 5 LSB of zero, so a three-sigma estimate asks for a standard
deviation of about 10 LSB. If every loop device grew by the factor
(3 sigma / 30 LSB)^2, the measured spreads would ask for 197 and 49 units
(reference), 5000 and 313 (attempt 1), 212 and 106 (attempt 2), and 361 and
361 (attempt 3) in the main and replica loops. By the kit's law, equal
counts in both loops need 512 units per loop device for the npn share
alone, that is 4096 loop units or about 0.25 mm2. The rest is not touched
by npn units, and at 23 to 33 LSB it is itself two to three times the
allowance. With the allowance split evenly, the folds, tails, node sinks
and pedestal mirror would need about 17 times their gate area and the loops
1024 units per device. The X node's pole, by a straight line through the
8-unit and 32-unit figures in 1/f, would fall to about 0.2 GHz at 512 units,
below the 1 GHz end of the band.

Runs without a figure
---------------------

Most runs without a gain figure read their -6 dB case at a code that
leaves the die's pedestal negative at the corner. The zero-input operating
point then has Q6 off and Q5 saturated, and the reading's shooting starts
there and moves between the same two or three presets until its 20 shots
are spent ("case 0 did not balance after 20 shots"). The nominal dies of
attempts 1 and 3 fail in the chain bench in the same way at codes 32 and 30.
The other causes are these:

- the preset did not settle after 20 shots (attempt 1 fast_hot seed 8,
  attempt 3 fast_hot seed 3, and the -14 dB trim reading of attempt 3
  slow_cold seed 5);
- the start's supply sweep stopped near 2.0 V with a time step too small in
  the bias npn XQB1_0 (attempt 3 at slow_cold, seven seeds);
- the trim procedure refused the readings, because R0 and R16 differ by 3%
  and R14 lies below R0 (attempt 2 slow_cold seed 9);
- the -14 dB trim reading ended 1.2% out of balance (attempt 1 tt seed 3).

Reach of the rows
-----------------

No attempt meets either row at any corner. The best, attempt 2, leaves
seven or eight of the ten seeds outside the range and costs the supply row.
Its spread is still five times what the range allows, and the share that
npn units cannot reach is alone two to three times the allowance. Meeting
both rows would take about 1000 units per loop device, 17 times the MOS
area of the loops and mirror, a quarter to half a square millimetre, and a
signal path whose X node sits below 1 GHz. By this analysis and these three
attempts, trim_cover and trim_gain are out of reach in this architecture.
These are the three recorded attempts that an out_of_reach entry in the
lock calls for, and the rows stay pending until the lock carries it.
