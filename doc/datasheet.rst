=====================================
ishrms true-RMS power detector
=====================================

1. Design
=========

ishrms returns a current equal to the RMS value of a differential RF voltage
between 100 MHz and 1 GHz, whatever its crest factor. It is built for the PA
driver of a wearable medical radio in IHP SG13G2 and uses npn devices alone,
with no rectifier. A cap_cmim attenuator feeds an rsil-degenerated npn pair,
which turns the input into the currents I_B + I_IN and I_B - I_IN with
I_B = 100 uA. A translinear squarer (Q1 to Q5) forms I_IN^2/I_B on top of a
pedestal of I_B, and a zero-input replica of pair and squarer at a quarter of
the current removes the pedestal. A log-domain current-mirror averager (Q6,
Q7 on 70 pF) takes the mean, and a translinear rooter (Q8 to Q11) returns
I_OUT = sqrt(I_AV I_B), which is RMS(I_IN). The residue of the pedestal is
cancelled once per die by a 6-bit trim at the averager's input, loaded
through a trim register on VDDD. The blocks are shown below.

.. figure:: datasheet/blocks.png
   :width: 100%

   Blocks of the top cell ishrms, drawn by scripts/datasheet.py.

Full scale (FS) is the 100 MHz sine whose peak I_IN is 0.75 I_B at the typical
corner. Levels are given in dB relative to FS. Because the squarer works on
current, the response holds for any waveform whose peak I_IN stays inside the
squarer's range, and the averager's time constant, C_AV V_T/I_SQ, shortens
as the level rises.

2. Ports
========

The top cell ishrms has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 26 42

   * - Port
     - Type
     - Direction
     - Allowed range
     - Function
   * - RFP, RFN
     - analog
     - input
     - peak I_IN below 0.8 I_B (FS drive in Section 3)
     - differential RF tap, AC coupled inside through the attenuator
   * - IREF
     - analog
     - input
     - 100 uA into the pin
     - bias reference, sunk to VSS
   * - IOUT
     - analog
     - output
     - 0 to the FS reading, into 1 kohm
     - RMS current sourced into an external 1 kohm rppd to VSS
   * - VDD
     - supply
     - input
     - 2.7 to 3.3 V
     - analog supply
   * - VDDD
     - supply
     - input
     - 1.08 to 1.32 V
     - trim register and trim switch gates
   * - VSS
     - ground
     - input
     - 0 V
     - ground and substrate
   * - D0 to D5
     - digital
     - input
     - 0 or VDDD
     - trim word, D0 is the least significant bit
   * - LOAD
     - digital
     - input
     - 0 or VDDD
     - strobe, the word on D0 to D5 is taken on its rising edge
   * - RESETN
     - digital
     - input
     - 0 or VDDD
     - asynchronous reset, active low, sets the trim code to 32

Code 32 adds no current to the averager's input. Each code below 32 adds one
LSB of 125 nA (0.125% of I_B) and each code above 32 removes one, so code 0
adds 32 LSB and code 63 removes 31.

3. Typical conditions
=====================

The figures of Section 4 are given at the three corners below. The typical
corner is tt.

.. include:: datasheet/conditions.rst

The FS drive is measured once at the typical corner from the pair's device
currents (scripts/fs_calibrate.py) and used at every corner, so the input
peak current at FS moves with the pair's gain (row input_peak).

4. Electrical characteristics
=============================

The table below gives each row of the specification with its least,
typical and greatest figure over the corners, beside its limit. For rows
run over mismatch seeds the typical figure is the median of the typical
corner's seeds. The netlist column gives what was simulated, and "extracted
core" means that the squarer, averager and rooter ran from their extracted
layouts while the remaining cells ran from their schematics. The verdict is
that of the sign-off run, and "pending" marks a row that the project lists as
not met yet. The trim register's rows carry "configured" because its bench
and flow run on their own netlists.

.. include:: datasheet/characteristics.rst

The netlists of the run are listed below.

.. include:: datasheet/netlists.rst

Rows crest5 and range17 are stretch rows, which gate nothing. The sign-off
run notes that an operating point of the stress bench converged only through
ngspice's transient fallback, so its figures may carry a node that was not
settled.

5. Trim procedure
=================

5.1 Readings
------------

Each die is trimmed once at 27 C and 3.0 V. The tester loads the code through
D0 to D5 and LOAD, and takes three readings of IOUT, each averaged over whole
periods after settling:

1. R0, zero input at code 0.
2. R16, zero input at code 16.
3. R14, a 100 MHz sine 14 dB below FS at code 0.

The zero-input readings are taken at codes that add current, so that the
averager's input stays positive on every die that the trim can correct. The
squared zero-input readings are then proportional to epsilon + 32 and
epsilon + 16, where epsilon is the die's pedestal error in LSB at code 32.
With rho = R16^2/R0^2 this gives::

    epsilon = (32 rho - 16)/(1 - rho)

and the code is 32 + epsilon, rounded. The ratio holds no absolute value of
the LSB, so the trim's own LSB, which runs a few percent above its nominal
value, does not enter. The die's gain follows from R14^2 - R0^2 against I_B
times the nominal mean square at -14 dB (1.12% of I_B). Where R16 falls under
the reading that a quarter LSB in the averager gives, epsilon is taken from R0 and the gain alone,
with the nominal LSB. That is also the code that R0 and R14 alone would give,
which is the procedure in the specification, and the script prints it beside
the code it picks. A die with a pedestal so negative that both zero-input
readings stop at the rooter's keep-alive current is reported as clipped.

5.2 Trim script
---------------

The tester writes one file of readings per lot and runs

::

    python3 scripts/trim_dies.py lot.txt --out codes.txt

The file holds one die per line, with the fields listed below, separated by
blanks or commas. Lines that begin with # are comments, and a first line of
column names (die r0_a r16_a r14_a) is allowed.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Field
     - Contents
   * - die
     - die identifier of letters, digits and _ . : / -, not a number
   * - r0_a
     - R0 in amperes
   * - r16_a
     - R16 in amperes
   * - r14_a
     - R14 in amperes

Every die is judged on its own. A line with a missing or extra field, text or
nan in a number, a negative reading, R16 not below R0 or R14 not above R0 is
refused with its line number and die on the standard error, and the other
dies are still trimmed. A die that appears on two lines is refused on both,
because neither can be told right. An empty line between entries is an
error, since it can mark a lost record, while empty lines at the end of the
file are ignored. A file with no die is an error. The output has one line per
die, with the columns below.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Column
     - Contents
   * - die
     - die identifier
   * - code
     - code 0 to 63 to load, or above, below or clipped when the die cannot be trimmed
   * - pedestal_lsb
     - signed pedestal error epsilon at code 32, in LSB
   * - gain_db
     - die gain against the nominal, in dB
   * - two_reading_code
     - code from R0 and R14 alone, in the same words, or none where those readings are refused
   * - status
     - trimmed, out_of_range, clipped or error

A code outside 0 to 63 is reported, never clamped. The exit status is
given below.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Status
     - Meaning
   * - 0
     - every die trimmed
   * - 1
     - every line read, and at least one die out of range or clipped
   * - 2
     - at least one line refused, or the file missing, unreadable or empty

5.3 Untrimmed spread and trimmed gain
-------------------------------------

The trim bench applies this procedure to ten mismatch seeds at 27 C and
3.0 V, then reads the gain at -6 dB at each corner. It also measures each
seed's untrimmed pedestal directly, with the averager's node held. The table
below sets the untrimmed pedestal spread beside the gain errors after trim.

.. include:: datasheet/trim_summary.rst

Most seeds lie far outside the trim range of 32 LSB either way. The analysis
and the three attempts of the record "Trim range and trimmed gain" show that
the npn13G2 area mismatch makes this spread several times the range, so rows
trim_cover and trim_gain stay unmet. The seeds one by one are given below,
with the code that the procedure picked.

.. include:: datasheet/trim_seeds.rst

6. Typical performance curves
=============================

6.1 Transfer
------------

The transistor points are the transfer bench's readings at five levels. The
curves are the model's sweep of the same range.

.. include:: datasheet/transfer.rst

6.2 Crest factor
----------------

A detector that averages the rectified input and is scaled to read a sine
correctly misreads a gated carrier by 10 log10 of its duty. ishrms squares
the input before averaging, so its reading of a gated carrier stays within
a few hundredths of a dB of the sine of equal RMS.

.. include:: datasheet/crest.rst

6.3 Frequency
-------------

The pair and the squarer's loop nodes set the loss at 1 GHz, which is read at
-6 dB against the 100 MHz reading with equal drive.

.. include:: datasheet/flatness.rst

6.4 Step response
-----------------

The averager's time constant is shortest at FS, so a rising step settles
faster than a falling one.

.. include:: datasheet/settle.rst

6.5 Zero-input floor and recovery
---------------------------------

After an exact trim the net current into AV at zero input is minus the
rooter's keep-alive, so Q6 turns off, C_AV rests low, and the keep-alive
sets the output. A step from zero input therefore recovers more slowly than
the step of Section 6.4, and most slowly to a low level, where little more
than the level's own mean square charges C_AV. These figures are not rows of
the specification.

.. include:: datasheet/recovery_table.rst

.. include:: datasheet/recovery.rst

7. Layout
=========

The squarer with its replica and trim, the averager with C_AV, and the rooter
are drawn as three leaves with common-centroid npn quads. The bias,
attenuator and pair are not drawn yet.

.. figure:: datasheet/core.png
   :width: 100%

   Squarer, averager and rooter as drawn by layout/draw.py, from the pictures
   of ``make pictures``, composed by scripts/datasheet.py.

8. Open items
=============

The following items are open or lie outside the sign-off run's rows:

- Trim range (trim_cover) and trimmed gain (trim_gain) are not met: most
  mismatch seeds lie outside the 6-bit range (Section 5), and both rows stand
  in the project's pending list with the three recorded attempts.
- The bias, attenuator and input pair are simulated from their schematics
  and are not drawn (Section 7).
- Loading a code through the trim register is not a row of the sign-off
  run. `make load` runs it at every corner on the extracted core with the
  register's gate-level netlist on the kit's standard cells. In the CI run of
  7d38523 the reading with code 21 loaded through the strobe was within
  -0.026, -0.018 and -0.030 dB of the same word held on the trim inputs at
  tt, slow_cold and fast_hot.
- The zero-input floor and the recovery of Section 6.5 have no limit in the
  specification.
