=================================
Conversion gain over temperature
=================================

The reference holds I_B R_E at V_REF/2, so the peak I_IN at the full-scale
drive stays near 0.75 I_B over process and temperature. The reading at a
fixed drive voltage then follows the pair's conversion gain,
1/(R_E + r_e). With R_E of rsil alone that gain falls with rsil's
temperature coefficient (about +3100 ppm/K) and with r_e = V_T/I_B. The
plan offered a compound degeneration, rhigh (about -2300 ppm/K) in series
with rsil in R_E and in R_REF, to cancel both. It was tried once, and it
was kept only if every locked row stayed met.

1. Baseline
===========

A DC study of the pair alone with an ideal reference (schematic, rsil
R_E, build/study of commit 7db4b7d, not committed) gave a gain change of
+1.62 dB at -20 C and -1.33 dB at 70 C against 27 C at tt. The reading at
the typical corner's -6 dB drive, with the earlier fixed I_B, was 31.415,
26.787 and 23.579 uA at -20, 27 and 70 C (``make gain-temperature`` of
commit 7db4b7d, extracted core and schematic front end), +1.38 and -1.11 dB
against 27 C.

2. Compound degeneration
========================

Each side's R_E became an rhigh piece (w = 4 um, l = 2.3 um) next to the
emitter in series with two 25 um rsil segments, about 30% of R_E in rsil,
and R_REF sixteen of each piece, drawn interleaved with them (commit
dc79bd1). In the pair study the gain then stayed within 0.03 dB from -20 to
70 C at each resistor corner, while I_B ran from 80 to 129 uA, and the gain
spread over the resistor corners grew from about 1.2 dB to about 1.8 dB.

On the extracted chain the compound design moved the pedestal that the
replica cancels. Table 1 gives the nominal die's trim at 27 C and 3.0 V
and its residual pedestal at each sign-off corner.

.. list-table:: Table 1. Nominal trim and residual pedestal, extracted leaves
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Compound R_E
     - rsil R_E
   * - Nominal codes at tt, ss, ff (27 C, 3.0 V)
     - 32, 31, 35
     - 32, 32, 32
   * - Pedestal at code 32, tt, ss, ff (27 C)
     - +0.32, -1.14, +2.58 LSB
     - +0.08, -0.005, +0.13 LSB
   * - Pedestal row at tt, slow_cold, fast_hot
     - +0.40, -3.07, +7.81 LSB
     - +0.16, +0.12, +0.47 LSB
   * - I_B at slow_cold and fast_hot
     - about 85 and 123 to 146 uA
     - not printed

The compound column comes from ``make trim-code`` of commit beacb33 and the
pedestal bench at commit 024e5a5, the rsil column from ``make
trim-code`` and the pedestal bench on commit a6a0f69's circuits. Q5
carried 85.57 uA against 85.12 uA for four times QR5 at slow_cold, and
144.04 uA against 145.86 uA at fast_hot, so the replica no longer followed
the squarer once I_B moved by a quarter either way. At fast_hot the crest
bench then read +1.50 dB and +1.48 dB against RMS(I_IN) at -10 dB (gated
and sine) and +2.13 dB for the -12 dB sine (build/time_crest_fh_before of
commit beacb33), so the transfer row, 1 dB from full scale to 14 dB below,
could not hold there. The offset from rhigh's mismatch and the flatness
were not measured, because the pedestal alone ruled the option out.

3. Result
=========

The compound degeneration was not kept, and R_E is rsil alone. With the
reference, the reading at the fixed -6 dB drive against temperature is
given in Table 2 (``make gain-temperature`` of commit a6a0f69,
extracted leaves). The conversion gain is the reading over the drive's RMS
voltage per side.

.. list-table:: Table 2. Reading and conversion gain at the -6 dB drive, extracted leaves
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - -20 C
     - 27 C
     - 70 C
   * - tt
     - 31.94 uA, 116.4 uA/V, +1.62 dB
     - 26.51 uA, 96.6 uA/V
     - 22.75 uA, 82.9 uA/V, -1.33 dB
   * - slow_cold
     - 28.03 uA, 102.1 uA/V, +1.63 dB
     - 23.24 uA, 84.7 uA/V
     - 19.91 uA, 72.6 uA/V, -1.34 dB
   * - fast_hot
     - 37.04 uA, 135.0 uA/V, +1.61 dB
     - 30.77 uA, 112.1 uA/V
     - 26.43 uA, 96.3 uA/V, -1.32 dB

The drive is the typical corner's -6 dB sine, 0.194 V peak per side, or
0.274 V RMS across RFP and RFN, and each corner keeps its process, supply
and passives while its temperature is set to -20, 27 and 70 C. The drift is
against 27 C of the same corner, and the chain's reading stays within
-0.042 to +0.083 dB of RMS(I_IN) at all nine points, so the drift is the
pair's conversion gain alone. ``make gain-temperature`` writes the same
table as a generated file.
