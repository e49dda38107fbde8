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

The three attempts are each kept in a record of their own, which gives
the change, the trim figures of the attempt beside those of the unchanged
copy at every corner, the spread by source and the cost:

- Trim attempt 1: main loop of 32 units;
- Trim attempt 2: replica at I_B / 2;
- Trim attempt 3: replica loop of eight units.

At tt the unchanged copy has margins of -153.6 to +12.8 LSB with 8 of 10
seeds outside. The best attempt, the replica at I_B/2, has -42.4 to
+20.5 LSB with 7 outside, and costs the supply row (1355.7 uA). No attempt
brings more than three seeds inside at any corner.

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
The lock names the three attempt records in the out_of_reach entries of
both rows, which stay printed as unmet with their best figures.
