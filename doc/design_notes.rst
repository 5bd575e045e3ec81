Design notes
============

Each failure met while the first cut was built, with its cause and the fix taken.

PTAT core
---------

Cascode bias from a diode stack
   A diode-connected copy of the unit source (W=1 L=4) under a diode-connected cascode (W=1 L=1) needs
   about 1.3 V and 1.1 V of gate drive, which puts VC below VSS at 1.8 V. VC is set instead by a long
   pfet diode (two W=1 L=16 in series) fed with a quarter of the core current through an nfet mirror,
   which leaves about 0.25 V across the unit source.

Long weak pfets
   A pfet_01v8 of W=0.42 L=20 stops the ss model with a fatal error (Pclm not positive), and the model
   accepts no L above about 20 um. Weak and long devices are stacks of W=0.5 or W=1 with L of 20 um or less.

Start-up release point
   A start-up comparator that released near half of the final current left the 1 us ramps at tt and
   ss_cold stuck at 0.13 to 0.6 uA, with the start-up device half on and fighting the loop. The release
   point went back to 20 to 25 % of the final current, where the core starts at every corner.

POR_N after a supply collapse
   The pfet threshold is high enough that a collapse could leave POR_N charged near 0.6 V, so that the
   latch would come back set. An lvt pfet with its gate on VDD drains POR_N while VDD is low.

Unit sources from the DAC unit
   Each core branch is ten copies of the DAC unit in parallel (ten W=1 L=4 in series under a W=1 L=1
   cascode, drawn with m=10 and mult=10) in place of one W=1 L=4 source under a W=4 L=1 cascode. The DAC
   unit is therefore a tenth of the core current whatever the length effects of the stack do with
   process, temperature and supply. Note that the ten copies share one mismatch draw, so a mismatch run
   overstates the mismatch of the core's sources.

   The code table and the 27 C trim were made with a DAC unit of about 0.096 of the core current, where
   thdac had read 0.0926 against its own reference. With eleven units (1/11) the trip bench at tt stopped
   with HOT low at PT 63 (comparator input -60.7 mV at PT 0, rising 0.73 mV a code), and with ten units
   HOT was already high at PT 0 (+3.71 mV). The ladder's R_g is therefore shortened (see Threshold DAC and
   ladder).

Biasing offset with eleven units
   With eleven units a branch, VG sat 8 mV higher at ss_cold and the loop testbench failed its
   operating-point check there. The biasing op-amp at code 129 held VR 8.07 mV below VBE (2.46 mV with the
   single-device core), so the core drop was 37.09 mV against 42.26 mV, with the first stage 18.8 mV out of
   balance. With ten units VR is 0.16 mV from VBE and the core drop 42.15 mV, with 102.5 mV of source
   headroom (xrep1c of the biasing op-amp), 72.4 degrees of phase margin and 53.0 dB of gain margin. The
   figures come from ``signoff sim signoff/lysen_trip.toml loop --corner ss_cold -j 1`` (schematic).

Op-amp
------

Operating points of the search bench
   One operating point for each trim code needed gmin stepping and took about seven minutes in all, and
   vectors formed with ``let`` stayed in the plot of the previous analysis. The offset against the code is
   taken from DC sweeps of a code level decoded by bench B-sources, with the results kept in ``set``
   variables.

False servo solutions
   The bench servo settled on railed solutions with INN at -0.5 V, because the PNP emitter was fed by a
   current. INN now comes from a stiff V_BE source through 10 kOhm, the sweeps run outward from code 0, and
   the bench rejects an offset above 50 mV.

Trim step 2.7 times too large
   Base fingers of 8.4 um fall in another model bin and carry 2.5 times less current per micron than the
   0.42 um trim fingers, so the step came out at 0.27 mV. The base is built from the same 0.42 um finger.

Decision time
   A plain mirror load gave the first stage a settling time constant of about 10 us, with a 0.4 V swing
   after the full-scale state. A low-gain load (a diode finger with follower clamps referred to a replica)
   keeps the first-stage swing small, so a 0.03 mV decision is made in 6.5 to 7.2 us.

Systematic offset
   The pair ran at another current density than its load, and at ff_hot the pair entered triode because
   the load level was too high, which gave 2 to 15 mV of systematic offset. Driver and load now use the
   same fingers at the same density, with wide short loads, and the offset is 0.1 to 0.4 mV.

Gain at ff_hot
   The gain was 84 to 86 dB at ff_hot. A smaller diode fraction and longer cascodes raise it to 89.4 dB at
   VDD/2 and 90.6 dB at VG, and longer loads, which would raise it further, slow the decision past 9 us.

Core loop unstable with 1 pF of Miller capacitance
   With the real swap, comparator op-amp and DAC on VG (about 4 to 5 pF) the core loop had -15 degrees of
   phase margin at tt. Near the crossover the second stage has a gain of only about 4, so the Miller
   capacitor did not split the poles, and the unity crossing hardly moved as it grew. A 5 pF MIM Miller
   capacitor with a 150 kOhm res_high_po nulling resistor on the first-stage side gives 70, 78 and 90
   degrees at tt, ss_cold and ff_hot in the loop testbench, with the search unchanged because the capacitor
   is open while CMPM is high.

Input pair headroom at ff_hot
   At ff_hot the tail of the input pair sits at 0.46 V, below V_BE at 0.49 V, so the pair is at the edge
   of triode and the loop gain falls to 35 dB. This is not fixed, and the core loop holds VR within 2.9 mV
   of VBE there before calibration.

Calibration under mismatch
   In the op-amp calibration testbench the residual after the search follows the mismatch of each sample,
   with either sign, up to 1.1 mV at tt, 15 mV at ss_cold and 1.8 mV at ff_hot over 16 samples, while the
   whole switch without mismatch settles within 0.084 mV at every corner. This was first taken as a
   search-state offset that does not carry over, but the figure came from a follower in a limit cycle, and
   with the testbench below 47 of the 48 values lie within 0.15 mV.

Follower in the calibration testbench
   The first calibration testbench closed the trimmed op-amp as a follower with 5 pF on its output, an
   operating point that the switch never uses. The follower rang in a limit cycle, so the residual was the
   average of an oscillation, up to -15.04 mV at ss_cold, and the 5 pF slowed the search so that some
   decisions were taken while OUT was still slewing. The testbench now searches with the switch's load
   (CMPO through the swap into the CMP inverter). Afterwards a proportional servo on the input holds OUT at
   the core's VG level in the biasing position and at the first CMPO inverter's own threshold in the
   comparing position. The servo needs a 1 us pole at its output, because without it the loop rang at
   ss_cold in the comparing position, as the follower did.

Gain in the biasing position
   In the biasing position the op-amp's output is VG, which also biases its own tail and second-stage
   source, so that source acts as a diode on OUT. The calibration testbench measures 47 to 59 dB there over
   the mismatch run, against 73 dB and more at the comparator threshold, so the 90 dB budget is not met where
   the op-amp biases the core. The residuals in the two positions agreed within 0.012 mV in every sample,
   so the low gain does not move the residual yet. The fix belongs to the op-amp's bias and is not made.

Slow decision from the rail
   With the switch's CMPO load, tt sample 11 of the calibration testbench keeps magnitude 15 and a residual
   of -0.217 mV, also with the swap's output gates on an lvt pfet of L=2 and its drive gates on a standard
   nfet. At the trial of magnitude 16 the first stage settles within 2 us and OUT leaves the upper rail to
   1.45 V in the same 2 us. From there OUT is in its linear range, falls with a time constant of about 26 us
   towards 0.70 V and reaches only 1.21 V at the end of the cycle, so the trial is read high. The first CMPO
   inverter switches at 0.80 V, so at the 99.6 dB that the testbench measures in the comparing position the
   net input of that trial is about 1 uV. The rail itself costs under 2 us of the cycle.

Carry gap behind a wrong decision
   The same sample, run again with a 100 us clock and every time of the calibration testbench scaled by ten
   (schematic), crosses the inverter threshold 52 us into the trial of magnitude 16, keeps that magnitude
   and gives +0.042 mV. The step from magnitude 15 to 16 is therefore 0.258 mV, or 2.6 steps, which is the
   threshold mismatch of the 31 fingers moved at that carry. A decision within the 0.03 mV that the
   residual budget allows costs one step where the steps are even, but the whole gap at such a carry, so
   the residual row follows the carry gaps and not the speed of the output stage. No change of the output
   stage resolves 1 uV within a 10 us cycle. Even a correct decision leaves the gap less half a step when the
   offset falls inside a gap wider than 2 steps.

Larger pair fingers
   The architecture's budgets (Operating point and budgets, trim step error) name a larger finger as the
   remedy if the carries reach the residual. Every finger of the input pair (the fixed base, the trim units
   and the half-LSB unit) was lengthened at W=0.42, which keeps the
   width ratios and the step and lowers each finger's threshold mismatch by the square root of its area. Both
   attempts keep all 48 residuals within 0.15 mV but slow the search decision at ss_cold past 8 us, where
   the trim testbench's decision row fails, so neither is kept. The figures come from the schematic.

   ======= ===================== ============================ =========================================
   Finger  Residual tt (mV)      Residual ss_cold, ff_hot     Decision at ss_cold
   ======= ===================== ============================ =========================================
   L=2     -0.217                within in the sign-off run    row met
   L=8     0.072                 0.066, -0.141                 7.45 to 12.8 us, 10 of 16 over 8 us
   L=4     0.142                 -0.107, 0.090                 6.25 to 8.24 us, 2 of 16 over 8 us
   ======= ===================== ============================ =========================================

   The residuals are the worst of 16 samples at each corner, from
   ``signoff sim signoff/lysen_trip.toml opamp_cal --corner CORNER -j 2`` for tt, ss_cold and ff_hot, and
   the decision times from ``signoff sim signoff/lysen_trip.toml opamp_trim --corner ss_cold -j 2``. With
   L=8 the other rows of the trim testbench at ss_cold move as follows: the untrimmed offset from 3.94 to
   3.78 mV, the trim step error from 9.28 to 4.21 LSB, the threshold part from 6.23 to 6.05 mV and the
   held-code drift from 2.00 to 2.05 mV (3 sigma), and the drift also rises at tt and ff_hot, from 1.97 to
   2.03 mV and from 2.08 to 2.11 mV. With L=4 at ss_cold they are 3.98 mV, 6.10 LSB, 6.27 mV and 1.87 mV. The
   untrimmed offset hardly falls, so the pair's threshold mismatch is not its main part. Why the larger
   gate area slows the decision at ss_cold is not found yet.

Trim step error at the carries
   The step error at the carries comes from the threshold mismatch of the moved fingers and has no
   systematic part. Without mismatch every transition into a power of two is within 0.031 LSB of one step
   at every corner, and over the 16 samples the signed errors divided by their expected spread average
   -0.03 with an rms of 0.95 to 0.97. The pair runs in weak inversion and one step is one finger, so a
   finger's threshold error changes its own step by sigma(Vth) / (n Vt), 0.27, 0.24 and 0.20 LSB at
   ss_cold, tt and ff_hot, and the carry into 16 (31 fingers) reaches 1.1 to 1.5 LSB at 1 sigma. Holding
   0.3 LSB at 3 sigma would take 150 to 190 um2 a finger, so the fingers were not resized and the row is
   in the pending list.

Offset drift of a held code
   The trim testbench searches a code with the inputs shorted at -40, 27 and 125 C and reads each held
   code at the other two temperatures in the biasing state. Over 16 samples the largest residual has 3 sigma
   bounds of -1.97 to 1.59 mV at tt, -2.00 to 1.64 mV at ss_cold and -2.08 to 1.17 mV at ff_hot against
   0.426 mV, nearly all from a code found at -40 C and read at 125 C. The threshold part of the untrimmed
   offset reaches 6.5, 6.2 and 7.4 mV (3 sigma) against 0.6 mV, more than the total, because the untrimmed
   offset of most samples falls in magnitude from -40 to 125 C while the step grows. The cause is the
   first-stage load (see Load mismatch in the threshold part), and both rows are in the pending list.

Trim step against temperature
   The budget takes the held-code drift as 0.71 of the threshold part, with the step proportional to
   absolute temperature. In the testbench the step grows only 1.28 to 1.30 times from -40 to 125 C (0.093
   to 0.120 mV at tt), so a line of the offset against absolute temperature misplaced the threshold part
   (3 sigma 5.0 mV at tt). The threshold part is the intercept of a line through the untrimmed offset
   against the measured step, which predicts the held codes' residuals within about 0.1 mV.

Systematic offset at ff and 125 C
   Without mismatch the untrimmed offset at ff is -0.10, -0.12 and -0.38 mV at -40, 27 and 125 C, so the
   code found at 125 C reads 0.24 mV at 27 C and the threshold part is 0.95 mV. The step at 125 C does not
   follow this jump. It fits the input pair's headroom at ff_hot, which was not checked here, and it is not
   fixed.

Bias of the op-amp testbenches after the lower VC
   The trim and calibration testbenches made VC from a pfet diode fed by an ideal current. With the core's
   lower VC that stand-in either stayed 0.25 V above the core's VC (trim testbench) or, fed half the unit
   current, pulled VC below ground at ss (calibration testbench), and the unit source that makes VG sat
   in triode, so every op-amp current came out about 10 % above the switch's at ss_cold. Both testbenches
   now build VC as the core does, from a quarter of the unit current through two nfet mirrors into the
   pfet diode of L=32, with the core's W=4 cascode on the reference unit. VC is then 0.087 V at ss_cold
   against 0.119 V in the loop testbench's operating point of the core.

Decision with the unit source saturated
   With that bias the ss_cold decision took 7.86 to 9.84 us over the 16 samples (11 over 8 us) and 8.18 us
   without mismatch, because the tail and second-stage currents fell to their nominal value. A third tail
   unit, a second-stage source of 1.5 units (the side current of the pair, so driver and load keep one
   density) and a cascode of W=6 make it 6.08, 5.62 and 6.66 us at ss_cold, tt and ff_hot without mismatch,
   and the decision row is met over the 16 samples at ss_cold and ff_hot. The same change moves the
   untrimmed offset's 3 sigma bounds to 3.31 mV at ss_cold (3.67 before) and -3.20 mV at ff_hot, the
   threshold part to 5.53 and 6.77 mV and the held-code drift to -1.63 and -1.93 mV. The switch testbench
   at tt draws 17.4 uA against 20 uA. The loop testbench keeps 104.4 mV of source headroom, 83.8 degrees and
   24.4 dB at ss_cold. Runs: ``signoff sim signoff/lysen_trip.toml opamp_trim --corner ss_cold`` (and
   ff_hot, and ``--samples 0`` at the three corners), ``switch --corner tt`` and ``loop --corner ss_cold``,
   schematic.

Residual over mismatch with the faster op-amp
   With the op-amp testbenches biased as the core and the faster op-amp, every one of the 48 residuals is
   within 0.15 mV: -0.079 to 0.047 mV at tt, -0.120 to 0.059 mV at ss_cold and -0.058 to 0.081 mV at
   ff_hot (``signoff sim signoff/lysen_trip.toml opamp_cal`` at each corner, schematic). tt sample 11,
   which gave -0.217 mV at a carry gap, gives -0.161 mV with the new bias alone and is within with both.

Gain in the biasing position
   opamp_cal reads 52.6 to 78.2 dB at the bias level and 74.6 to 114.8 dB at the comparing level over the
   samples of the three corners, against 90 dB. Holding the second-stage source's gate at the VG level with
   a bench source lowered the gain at the bias level from 60.8 to 36.4 dB (tt sample 1), so the source's
   gate on its own output is not the cause. The cause is not found yet.

Load mismatch in the threshold part
   The kit draws mismatch as a threshold shift of each device and nothing else, so every random part of the
   offset is of the threshold kind. Without mismatch, a 1 mV source in series with the gates of one group of
   devices shows how that group reaches the input in the search state. The runs are copies of the trim
   testbench at tt with the op-amp of two tail units (``ngspice -b`` on the copy, codes 0 and +/-127 at each
   temperature, schematic). The intercept is that of a line through the three weights against the step, as
   the testbench forms the threshold part.

   ============================== ======= ======= ======= =========
   1 mV on the gates of           -40 C   27 C    125 C   Intercept
   ============================== ======= ======= ======= =========
   base fingers of side A         0.868   0.868   0.869   0.87
   31 load fingers on FIRST       1.364   1.196   1.087   2.19
   eight driver units             -0.072  -0.064  -0.070  -0.07
   clamp follower on FIRST        -0.003  -0.002  -0.002  0.00
   step (mV)                      0.0920  0.1008  0.1197
   ============================== ======= ======= ======= =========

   The load reaches the input with gm_load/gm_pair of 1.1 to 1.4, because the narrow lvt pair has a larger
   slope factor than the wide nfet load, and this ratio falls by a fifth from -40 to 125 C while the step
   rises by 30 %. Against the step the load's part therefore extrapolates to 2.2 times its value. The kit
   gives 3.36 mV um for nfet_01v8 (times 1.24 for the W=2.5 L=0.5 finger) and 10.89 mV um for pfet_01v8_lvt,
   so the two load groups differ by 0.95 mV (1 sigma) and the pair by 0.54 mV at the input. That predicts 3
   sigma of 3.8 mV for the untrimmed offset, 6.4 mV for the threshold part and 2.0 mV for a code found at
   -40 C and read at 125 C, against 3.54, 6.54 and 1.97 mV (upper bounds) in the sign-off run at tt. The
   first-stage load is the main part of all three rows. The pair alone still leaves a threshold part of 1.6
   mV (3 sigma), so 0.6 mV would need about seven times the pair's gate area even with a load that adds
   nothing.

   The testbench's threshold part is the quantity that the architecture's budget names. It is the part of
   the offset that a held code does not follow, and a code found at one temperature and read at another
   drifts by this part times the step ratio less one. The budget takes that factor as 0.71 with a step
   proportional to absolute temperature, and the measured step gives 0.30, so the drift row is the looser of
   the two here. The testbench is unchanged.

Degenerated first-stage load
   On the op-amp of two tail units, the load's sources were lifted 40 mV on equal res_high_po resistors of
   about 40 kOhm (L=40), one under each load group with the FIRST diode on the FIRST group's resistor, one
   under the eight driver units and 200 kOhm under the clamp replica's BALANCE and VGREP pair, so that every
   level still matches. The load's weight at the input falls to 0.59, 0.50 and 0.46 and its intercept to
   0.96. The figures come from the schematic, with ``signoff sim signoff/lysen_trip.toml opamp_trim --corner
   CORNER -j 2`` and ``opamp_cal --corner tt`` (3 sigma bounds of 16 samples, and at ff_hot of the 11
   samples whose output crossed within 20 us for the threshold part and the drift).

   =============== ================ ================ ================ ==================================
   Row             tt               ss_cold          ff_hot           Before (sign-off run)
   =============== ================ ================ ================ ==================================
   untrimmed       -2.41 to 2.28    -2.46 to 2.37    -5.23 to 1.83    3.54, 3.94 and 3.64 mV
   threshold part  -2.32 to 4.09    -2.80 to 3.46    -0.86 to 14.2    6.54, 6.23 and 7.39 mV
   held-code drift -1.26 to 1.05    -1.07 to 1.00    -4.48 to 1.27    1.97, 2.00 and 2.08 mV
   decision        8.80 to 9.46 us  9.61 to 10.5 us  no crossing in 5  met
   =============== ================ ================ ================ ==================================

   At tt and ss_cold the rows move as predicted and the untrimmed offset is met, but no sample decides
   within 8 us. At ff_hot, where the input pair is already at the edge of its headroom, the offset grows and
   5 samples make no decision within 20 us, which fits the lift taking that headroom (not checked). The
   calibration testbench at tt gives -0.073 to 0.159 mV (sample 7 at final code 143). A smaller lift does
   not save the decision: without mismatch the ss_cold decision takes 8.09, 8.37 and 8.64 us with 8, 12 and
   16 kOhm and the ff_hot one 9.58 us with 8 kOhm, against 7.35 and 7.91 us without the resistors. The
   change is not kept.

Larger load finger
   On the op-amp of two tail units, every finger of the load family (load, FIRST diode, drivers, clamp
   followers) went from W=2.5 L=0.5 to W=3.5 L=0.7, and the clamp replica's xclamp, xbal and xrep2 kept
   their finger counts at the new size. This keeps every density and level, doubles the area and lowers a
   finger's threshold mismatch from 3.73 to 2.46 mV, while the load's weight at the input (1.40, 1.23 and
   1.12, intercept 2.27) stays. The figures come from the same commands on the schematic.

   =============== ================ ================ ================ ==================================
   Row             tt               ss_cold          ff_hot           Before (sign-off run)
   =============== ================ ================ ================ ==================================
   untrimmed       -2.60 to 2.76    -2.75 to 3.04    -2.62 to 2.50    3.54, 3.94 and 3.64 mV
   threshold part  -3.53 to 4.89    -3.42 to 4.74    -3.32 to 5.18    6.54, 6.23 and 7.39 mV
   held-code drift -1.50 to 1.20    -1.52 to 1.23    -1.55 to 1.13    1.97, 2.00 and 2.08 mV
   decision        8.17 to 8.89 us  8.72 to 9.48 us  8.06 to 8.79 us  met
   =============== ================ ================ ================ ==================================

   The calibration testbench at tt gives -0.082 to 0.096 mV. The gate area on FIRST and MIRROR slows every
   decision past 8 us, at tt too, so the change is not kept. Both changes cost decision time on the
   first-stage nodes, which the op-amp of two tail units did not have to spare.

Larger load finger on the faster op-amp
   With three tail units and a second-stage source of 1.5 units the decision without mismatch takes 5.62,
   6.12 and 6.65 us at tt, ss_cold and ff_hot, which leaves room for a smaller step of the load finger.
   Every finger of the load family went from W=2.5 L=0.5 to W=3 L=0.6, and xclamp, xbal and xrep2 to
   W=192, 12 and 12 at L=0.6, so every density and level is kept. The area grows 1.44 times and a
   finger's threshold mismatch falls from 3.73 to 2.96 mV. Without mismatch the decision takes 6.69 and
   6.63 us at ss_cold and ff_hot (W=3.5 L=0.7 would take 7.41 us at ss_cold). The figures come from the
   same commands on the schematic, and the column before gives the faster op-amp's own figures where they
   were run (Decision with the unit source saturated).

   =============== ================ ================ ================ ==================================
   Row             tt               ss_cold          ff_hot           Before
   =============== ================ ================ ================ ==================================
   untrimmed       -2.59 to 2.48    -2.72 to 2.76    -2.83 to 2.02    3.31 at ss_cold, -3.20 at ff_hot
   threshold part  -3.53 to 4.70    -3.53 to 4.50    -2.72 to 5.53    5.53 and 6.77 mV
   held-code drift -1.34 to 1.04    -1.29 to 1.10    -1.71 to 1.15    -1.63 and -1.93 mV
   decision        5.99 to 6.44 us  6.45 to 7.07 us  6.44 to 6.82 us  met
   =============== ================ ================ ================ ==================================

   Every decision is kept within 8 us, the untrimmed offset is met at the three corners, and the threshold
   part and the held-code drift fall by a tenth to a fifth. The calibration testbench gives -0.036 to
   0.139 mV at tt, -0.059 to 0.052 mV at ss_cold and -0.085 to 0.110 mV at ff_hot, so all 48 residuals
   stay within 0.15 mV. The loop testbench at ss_cold keeps 83.1 degrees, 23.5 dB and 104.5 mV of source
   headroom. The change is kept.

Carry gap at ff_hot sample 13
   In the sign-off run of 67ac037 ff_hot sample 13 ended at final code 143 (magnitude 15, negative) with
   0.205 mV. The sample's own deck, rerun with the decision of each cycle printed, gives the same figure
   with the op-amp of 67ac037, and the trial of magnitude 16 ends its cycle with OUT at 0.846 V against the
   first CMPO inverter's 0.889 V. At 85.6 dB that is about 2 uV from its trip, so the offset at magnitude 16
   is near zero and the step from 15 to 16 is about 0.2 mV, or 1.7 steps. The search decided correctly and
   kept the whole gap, as in tt sample 11 (see Carry gap behind a wrong decision). Neither the gain (85.6 dB
   comparing, 48 dB biasing, with the two residuals within 0.016 mV) nor the range (magnitude 15 of 127) is
   involved. On the op-amp of d33c88e the same sample ends at the same code with 0.085 mV, because the
   replica and cascode changes since moved its systematic offset by about one step, and all 13 samples that
   were run at ff_hot lie within 0.086 mV (``signoff sim signoff/lysen_trip.toml opamp_cal --corner ff_hot
   --samples 13 -j 2``, schematic).

Bias from a core branch of DAC units
   Once each core branch is ten DAC units, the op-amp testbenches take VG from one such branch under its
   cascode instead of a single W=1 L=4 device. The op-amp's single-device sources then carry about 4 % more
   current for the same core current, as in the switch. With that bias opamp_trim gives untrimmed offsets of
   2.99 mV at tt and 3.34 mV at ss_cold (3 sigma), and opamp_cal has tt sample 10 at -0.293 mV at final code
   15, a carry gap from magnitude 15 to 16 (``signoff sim signoff/lysen_trip.toml opamp_trim`` and
   ``opamp_cal`` at tt and ss_cold, schematic). Both rows are in the pending list. The decision row stays met
   at tt and ss_cold. The switch testbench at tt draws 18.7 uA against 20 uA.

Operating points of the trim testbench with a core branch
   With VG from a core branch of ten series units and its cascode as ten parallel W=1 L=1 devices, every
   operating point of the trim testbench at tt fell back to gmin stepping (120 in one sample against 16
   before), and opamp_trim took 39 minutes of run time at tt in CI, which put the whole run at 204
   CPU-minutes. The cascode is now one W=10 L=1 device, electrically the same, and one tt sample takes 53 s
   against 88 s with the same figures (untrimmed offset 0.6628 mV, decision 5.75 us). The stack itself is
   kept, because a single W=1 L=4 reference moves that sample's untrimmed offset by 1.5 mV.

Residual over mismatch with merged fingers
   Once each trim half, load and drive group is one device (see *Equations of the op-amp's fingers*), the
   mismatch samples draw new values, and every one of the 48 residuals of the calibration testbench lies
   within 0.15 mV: from -0.015 to 0.079 mV at tt, -0.085 to 0.098 mV at ss_cold and -0.134 to 0.074 mV at
   ff_hot (``signoff sim signoff/lysen_trip.toml opamp_cal --corner C -j 2``, schematic). The carry gaps
   behind the earlier misses are still there, with trim_step_error up to 5.0, 7.4 and 4.2 steps (3 sigma)
   in the same draws, so a sample whose offset falls in a gap can still keep more than half a step. The
   row is met in these draws and no longer in the pending list, and the carry gaps stay with
   trim_step_error.

Rebuilt first stage, not yet in the switch
   A folded first stage was built to the plan of the architecture (First stage and the offset that a
   held code keeps) and run in the op-amp and loop testbenches and in the whole switch at every corner. It
   is kept out of circuits/opamp.spice until the switch meets every row with it that it meets today. The
   row figures below come from ``signoff sim`` runs of that circuit (schematic), one bench at one corner,
   and the node voltages, currents and time constants from transients and operating points of those
   runs' decks.
   The stage has a pfet_01v8_lvt pair of W=4 L=2 fingers (850 a side, 6,800 um2, body on VDD), a tail of
   four W=5 L=2 pfets on its own gate, nfet sinks of W=24 L=8 each degenerated by about 0.2 V of
   res_high_po, lvt cascodes on the sinks' gate, and a top mirror of W=2 L=20 pfet pairs in series. The
   second stage is an lvt follower and a driver in weak inversion, with a 13 pF Miller capacitor and the
   150 kOhm nulling resistor. Each op-amp draws 2.03 uA at tt (1.66 at ss_cold, 2.68 at ff_hot) and the
   switch 10.99 uA at tt, against 18.7 with the first cut.

Rebuilt first stage against the held-code drift
   Three attempts, each over 16 samples of ``opamp_trim`` at tt (3 sigma):

   1. Sinks W=24 L=8, top mirror W=1 L=20: threshold_offset -0.94 to 1.62 mV, offset_drift -0.81 to
      0.42 mV, untrimmed_offset 1.07 mV, decision met in all 16 samples.
   2. Sinks and top mirror at four times the area: threshold_offset -0.51 to 0.75 mV and offset_drift
      -0.37 to 0.30 mV, met, but decision met in only 2 samples. The mirror's gate node, now about 0.9 pF,
      settles with a time constant of about 1.5 us after a full-scale trial, and its residual current is
      several times the 0.2 nA that 0.03 mV gives. An lvt top mirror at the first size was also run and
      was worse (threshold_offset sigma 0.48 mV).
   3. The large top mirror with its gate driven by a follower from the mirror side's cascode. Alone this
      gave threshold_offset -0.50 to 0.75 mV, offset_drift -0.41 to 0.31 mV and decision in 15 of 16
      samples (8.17 us in the one that missed), with decision 6.6 us at ss_cold and ff_hot on the
      nominal sample.
      With a catch device that holds the first-stage output within about 0.3 V below its level, a bias
      floor and the overflow pfets below, in another draw of 16 samples: threshold_offset -0.58 to
      0.63 mV against 0.6, offset_drift -0.31 to 0.32 mV (met), untrimmed_offset -0.77 to 0.49 mV,
      decision met in all 16 samples, trim_step_error -3.40 to 2.88 steps. The step is 0.075 mV at
      27 C, because the pair is deeper in weak inversion than the first cut's.

   The threshold part is now set mostly by the top mirror, since four times its area halved the spread
   while the pair's share stayed small. A further halving needs the top mirror at four times this area again,
   which only pays once its gate node stays fast. The mismatch runs at ss_cold and ff_hot are not made yet.

Decision reset of the rebuilt stage
   With a folded stage's gain the first-stage output rests at a rail after a full-scale trial, so each
   decision starts from a reset: RST (CLK and the search state, from outbuf) holds FIRST for the high
   half of the clock cycle. Joining FIRST to OUT, so that the second stage found its own switching level,
   pulled FIRST below the folding nodes through the follower and dumped about 2 pF of folding-node charge,
   and the decision took 8.5 us. A diode replica of the follower and driver sat 48 mV from the switching
   level through the driver's drain voltage at L=0.5. The reset target is now BALANCE, a replica of the
   second stage closed on itself at the devices' densities and near their drain voltages. Joining the
   folding nodes during the reset was tried and dropped, because their 4 mV systematic difference moved
   FIRST by 0.16 V at release. The Miller capacitor's first plate parks on a replica of its own (PARK),
   because charging 13 pF through BALANCE moved the reset level for about 100 us.

Start-up of the rebuilt stage
   The pair's drains sit in the n-well at VDD, which lifts the folding nodes to about 1.4 V with a 1 us
   ramp, and the sinks alone took 50 to 100 us to pull them down while the core starved. Three changes
   bring the core within 10 % in 62 us at tt: the tail's reference is a copy of the sinks' replica, so the
   tail comes up with the sinks, a pulse from the ramp holds the folding nodes and the tail low until NB
   is up, and half of NB comes from a stack on a grounded gate, so the stage keeps its slew when VG starts
   far from its balance. At ss_cold the core still takes 117 us (1 us ramp) and 105 us (100 us ramp)
   against 100 us, because the biasing op-amp slews its first stage into 13 pF with a starved bias.

Alarm with the Miller capacitor open
   With 13 pF of Miller capacitance the comparing op-amp's first stage started each turn from its rail
   and had not turned HOT by the end of either 50 us high phase of the switch testbench. The capacitor is now open while the op-amp
   compares (a new OPEN pin, high for A after both searches), so the comparing position is the search
   position with the half-LSB unit applied. The calibration testbench bisects the comparing residual in DC
   levels, because a linear servo around an uncompensated op-amp rang.
   At tt on the nominal sample it reads -0.034 mV biasing and -0.033 mV comparing, and 86.6 dB of gain in
   the biasing position, with the biasing servo's gain raised from 0.1 to 0.5, because the 13 pF stage
   left it unsettled in its windows.

Creep of the comparator's tail
   Once the comparator flips, its pair carries the whole tail current on one side, which that side's sink
   cannot take. The folding node and the tail then crept up for about 100 us and fed about 90 nA into VBE
   through the pair's gate capacitance, which shifted the core current by 3.6 % at tt. A pfet on each
   folding node, opening about 0.55 V above the sink's degeneration node, takes the excess. At tt the core
   is then within 0.02 % at the end of each 50 us hold, and code_kick_pct falls to 3.0 %, but the 20 us
   window still reads 0.13 % against 0.1 %. At ff_hot the shift stays at 2.8 %, because the pfet opens at
   an estimated 0.64 V, above the tail's own 0.63 V, so the creep returns. Both figures are read with
   50 us holds.

Still open in the rebuilt stage
   Before the stage replaces circuits/opamp.spice, the following must be met at every corner. The overflow
   level must sit between the folding node (0.41 V) and the tail less 0.1 V (0.52 V) at ff_hot. The start
   at ss_cold must come within 100 us. The loop testbench found no operating point at ss_cold with a
   300 us ramped transient, and at tt and ff_hot its headroom list reads the top device of a series
   source (phase margin 73.1 and 67.9 deg, gain margin 46.1 and 46.3 dB). The trip and model benches were
   not run on it. The calibration testbench's bisection takes 45 to 53 CPU-seconds a nominal run against
   31 to 38, and 12 CPU-minutes for 16 samples at tt. The drawing of the rebuilt op-amp is 232 x 182 um
   (0.042 mm2) with 27 fF of wiring on FIRST and about 1.5 pF on each folding node, DRC and LVS clean.
   Extracted, its search ends at code 2 and the residual reads +0.17 to +0.18 mV at tt and ss_cold,
   because of that folding-node wiring (without the wiring capacitors both match the schematic), and at
   ff_hot the comparator chatters at the trip in the bisection, with the wiring or without it.

Threshold DAC and ladder
------------------------

Unit ratio
   Ten W=1 L=4 devices in series give 0.0926 of the core unit and not 0.1, from the length effects of
   the model at L=4. The ladder was scaled instead of the unit (R_s of 1.37 kOhm, R_g of 190 R_s), which
   keeps V_PTAT and G.

Off-leakage
   One steering pair for every unit put about 51 off drains on ITH and IFOOT, about 8.8 pA each at ff_hot,
   or 0.021 % of I_TH against 0.02 %. One steering pair for each bit group gives 0.0066 %.

Leakage read from the channel current
   The channel current of an off switch is near 1e-23 A, and almost all of its leakage flows through the
   drain junction. The leakage is read as the drain current less the bulk-drain junction current plus
   GIDL, which agrees with an ammeter in series.

Operating point time
   Gmin stepping took about 6000 iterations for the DAC and ladder, most of them on the body-resistor
   nodes of the kit's devices. Source stepping (``gminsteps=0``) finds the same point about ten times faster.

DC sweeps across a code change
   A DC sweep that changes the current code between points accepted solutions up to 12 % off on the first
   point after a large change, and two codes at ss_cold came out 1.8 % off even at reltol=1e-6. The DAC
   bench solves each code separately.

Resistor tracking
   The ladder was first built from res_high_po_1p41 while R_bias uses res_high_po_0p35, so G drifted
   across the resistor corners, and a G error at the 125 C code is not removed by the 27 C trim. The ladder
   is now built from the core's own segment, with R_g as 19 segments in series and each tap step as 10 in
   parallel, so that R_g is exactly 190 R_s and 19/4 of R_bias. R_bias and R_g now take each segment as
   sixteen of the same device (*Gain match of the threshold path*).

Swap and tap tree at ss_cold
   Standard-threshold transmission gates reached 470 kOhm at 0.80 V and 1.6 MOhm at 0.9 V at ss_cold,
   where both devices are weak. Low-threshold devices bring the worst gate to 19.5 kOhm, with at most
   74 pA of leakage at ff_hot.

Hysteresis chain
   A chain of 100 unit devices for I_u/10 was the largest single part of the DAC. Twenty W=1 L=20 devices
   in series give 0.093 to 0.099 of the unit current with 80 fewer devices.

Unit ratio over temperature
   thdac reads the base DAC current against the core unit's PTAT current at 27, 125 and -40 C. It moves
   by -0.44 to -0.52 % at 125 C and +0.31 to +0.41 % at -40 C at the three corners and the crossings, where
   0.1 % is about 0.15 C at the 125 C code and the 27 C trim can't take it out. The core and the DAC are not
   yet built from one unit device at one current density, and the item is in the pending list.

Unit ratio from one unit device
   With the core built from the DAC unit, thdac reads the base current against one core branch of ten
   units fed the ideal PTAT current, under the core's own cascode bias (a W=1 L=16 copy, an nfet mirror
   and the L=32 diode). From 27 C to 125 C and to -40 C the ratio moves by -0.0069 to +0.0085 % at tt,
   -0.0069 to +0.0077 % at ss_cold and -0.0077 to +0.0085 % at ff_hot, against 0.1 %. The base current
   is 1.2997 uA at tt, 13/10 of the core's 1 uA, and the leakage is 0.0014, 0.0018 and 0.0061 % of I_TH.
   The trim step is 0.830 mV at tt against the 0.8 mV of the budget, because PT5 is one unit and the
   unit is now larger against R_g than before. The figures come from ``signoff sim signoff/lysen_trip.toml thdac --corner CORNER -j 1`` (schematic).

Foot of 18 1/4 segments
   A DAC unit of exactly a tenth of the core current put V_PTAT about 4.5 % above the code table's, out
   of the PT range at 27 C, and a foot of 18 segments put it about 1.3 % below, where the trim at tt
   landed at PT 42 and the trip errors moved by about 2 C at both ends. R_g is 18 core segments and a
   quarter segment of four in parallel (182.5 R_s), which brings the trim back to PT 31 at tt and PT 28
   at ff_hot.

Whole switch
------------

Core current against the alarm state
   At ff_hot the switch testbench's core drop fell 3.57 % whenever the comparator's output was high. Trials
   of the front end at 125 C with code 0 and code 511 reproduced it (V(VBE) - V(VR) of 0.085 against
   2.66 mV), and the same shift followed the comparator op-amp's input alone when V_PTAT was taken off the
   swap. The path was the swap's off gates between the comparator op-amp's output (at 1.72 V on CMPO) and
   VG. Their shortest lvt pfet, with its gate at VDD and its source 80 mV below it, leaks 0.2 uA at ff_hot
   against 0.17 nA at tt, and the biasing op-amp had to absorb that current on VG. The drive gates are now
   a standard nfet alone, because VG stays within 0.4 to 0.6 V, and the output and input gates have an lvt
   pfet of L=2 and L=1. The two trials then differ by 0.023 mV, and the switch testbench gives
   core_shift_pct 0.033 at ff_hot (``signoff sim signoff/lysen_trip.toml switch --corner ff_hot``,
   schematic).

Core kick on a large code change
   When TH steps from 511 to a small code, V_PTAT falls by several hundred millivolts and the comparator's
   input pair, with its tail following the lower input, carries the step onto VBE through the gates of the
   VBE side. At ss_cold V(R_bias) fell from 42.3 to 4.6 mV, nearly emptying the core for about a
   microsecond. A 5 pF MIM capacitor from VBE to VSS holds the dip to 27 mV in a trial of the front end
   (20 pF gives 31.6 mV, so the rest of the dip does not come through VBE's own charge, and the larger
   capacitor was not taken). In the switch testbench the largest excursion of the core after a code change
   (``code_kick_pct``) is then 19.1 % at tt and 38.6 % at ss_cold, and the core is within 1 % and HOT final
   after 5.7 and 11.9 us (``code_settle_us``, 9.4 us at ss_cold before), from ``signoff sim
   signoff/lysen_trip.toml switch --corner tt`` and ``--corner ss_cold`` on the schematic. The kick is
   reduced, not removed, and RDY is not affected.

Core loop margin at cold codes
   The comparing op-amp's input pair couples V_PTAT onto VBE, and V_PTAT follows VG through the DAC and the
   ladder, so a second path ran from the biasing op-amp's output back to its own input. It is strongest
   with HOT low and the threshold 15 to 50 C above the die. At ss_cold the loop testbench read 56.3 deg and
   10.0 dB at TH 311 (about -10 C) against 60 deg and 10 dB, 56.3 to 61.4 deg from TH 200 to 350, and
   9.97 dB at TH 290. Three circuits were tried:

   ========================================== =============================== ===============================
   Circuit                                    Loop testbench, least margin at Switch testbench, ss_cold,
                                              ss_cold                         1 us ramp
   ========================================== =============================== ===============================
   VBE capacitor of 20 pF in place of 5 pF    81.6 deg, 50.4 dB               core_start_us 75.9 against 12.0
   VBE capacitor of 40 pF                     not run                         the core never came within 10 %
                                                                              before the first swap
   5 pF MIM capacitor on VPTAT, kept          90.9 deg, 50.3 dB               core_start_us 12.0
   ========================================== =============================== ===============================

   A larger VBE capacitor slows the core's start. The capacitor on VPTAT holds V_PTAT still near the loop's
   crossing and leaves the core alone. With it the least margin is 84.0 deg at tt and 80.0 deg at ff_hot,
   and every gain margin is 50.1 dB or more, over 14 codes from 0 to 511 at tt, 12 at ss_cold and 6 at
   ff_hot, which hold HOT low and high at each corner. V_PTAT now settles more slowly after a code change,
   so the switch testbench's code_settle_us on a 1 us ramp is 6.8, 8.6 and 13.7 us at tt, ss_cold and
   ff_hot, and its code_kick_pct falls to 15.0, 21.2 and 3.1 %. In the waveform at ff_hot, when TH returns
   from 511 to the 135 C code, V_PTAT comes within 1 % of its final 0.462 V after 9.9 us, 27 mV below VBE,
   and HOT falls at 13.7 us. The loop figures come from copies of the
   loop testbench's deck with other codes in its list, and the switch figures from ``signoff sim
   signoff/lysen_trip.toml switch --corner C --at ramp_us=1``, all on the schematic. With the extracted
   op-amp and swap in place of their schematics, the same copies give 64.7 to 76.5 deg and at least 51.8 dB
   at TH 128 and 311 at tt and ss_cold and at TH 0 and 311 at ff_hot, against 12.1 deg and 1.9 dB at
   ss_cold and TH 311 without the capacitor.

Source headroom
   The unit sources on VG and the cascodes on VC sat 9 to 41 mV below saturation at every corner in the
   loop testbench's operating point, because VC stood about 0.35 V below VDD minus the unit's drain swing.
   A second VC-branch mirror lowers VC by about 0.19 V, and the cascodes of the core (W=4, L=1), of the
   op-amp's second stage (W=4, L=1) and of its replicas are wide enough to keep their own margin at the
   lower gate voltage. At ss_cold the clamp replica source of the op-amp then had 91 mV, because its
   cascode's source rode on CLAMP. A clamp diode of 64 fingers and a replica cascode of W=8 lower CLAMP by
   19 mV and give it 104 mV. The loop testbench prints the smallest margin (``source_headroom_mv``) as
   179.3, 104.0 and 260.7 mV at tt, ss_cold and ff_hot (``signoff sim signoff/lysen_trip.toml loop``,
   schematic). The core unit left triode with this change, so it gives more current at a given VG than
   before, and the DAC's long stacks, which have far less channel-length modulation, lost 3.6 % against it
   at tt.

Swap glitch in the core current
   At each swap the op-amp leaving the comparator position meets VG from a rail, so the core current
   leaves its 10 % band for a short time after the first swap. The core start is judged up to the first
   swap, and the 2 % settling of the RDY row up to the first code change after RDY.

No operating point of the front end
   Newton, gmin stepping and source stepping all fail on the front end with its codes held (about 11,500
   equations), even from a nodeset of its own solution. The core with one op-amp converges with gmin
   stepping, and the core with both op-amps and the swap does not. The PT trim ladder, an R-2R of MOS
   stacks, makes the DAC alone take 2588 iterations against 24 without it, and the node between the two
   off pfets of the POR latch (xcore.p1) is held only by leakage at 2.16 V, but removing either did not make
   the whole front end converge. A ``dc temp`` sweep does not continue from the previous point, so every
   point costs a whole operating point, and a lone DAC unit swept over five temperatures took more
   iterations than five separate ``op`` runs. This is not fixed. The trip bench uses transient trials
   instead.

Cost of a trip trial
   A power-up of the front end from 0 V runs at 85 to 105 Newton iterations a time point for the first
   2 us of the ramp and takes 6 to 8 minutes. A trial therefore starts from the settled state of an earlier
   trial, with an ``.ic`` for every node of the front end and ``tran ... uic``, in one ngspice session
   through the shared library that reloads the deck for each trial. A 20 us trial after a step of up to
   2 C settles the comparator input to a few microvolts and costs 5 to 8 CPU-seconds at tt, and the first
   trial of a chain, which also changes the code and the temperature by up to 100 C, takes 60 us and 11 to
   30 CPU-seconds. The whole trip bench at tt runs 35 to 45 trials after the power-up.

Slow comparator in a transient trial
   After RDY the comparator op-amp keeps its Miller capacitor, so it integrates its input at about 5 V/ms
   for 1 mV. The first trip bench read HOT at the end of 20 us trials, so HOT rose 3 to 5 mV past the
   threshold and fell as far below it. It read 5.0 C of hysteresis at the 125 C code and 2.3 C at the
   -40 C code at tt, found the first rising PT code at 38 where the static answer is 34, and gave edges that
   moved by 0.2 C with the path of trials. The bench now takes each edge from the comparator input on its
   own branch, V(VPTAT) - V(VBE), against the comparator's static threshold. The threshold is the
   comparator op-amp's input difference in the loop, read in one trial with the op-amps swapped at the
   code's table temperature and supply. Each edge is estimated from two trials on its branch and accepted
   once a pair of trials 0.01 C apart falls on either side of the threshold. HOT is read only to confirm
   that a trial stayed on its branch. The circuit is unchanged, because the die temperature moves far
   slower than the comparator. Note that the threshold is read with the op-amp's output at VG and not at
   the threshold of the CMP buffer, and that opening the Miller capacitor after RDY would also balance the
   half-LSB unit again, since both follow CMPM.

Threshold reading and the alarm state
   The first threshold trials kept RDY high, so HOT followed the other op-amp's decision while the
   comparator op-amp biased the core. At the 125 C code at tt (PT 33) the reading was 0.144 mV with HOT
   high and -0.020 mV with RDY held low, and the supply shift at tt came out at 0.301 C with HOT high
   during the readings and 0.291 C with RDY held low. The biasing op-amp's input difference therefore moves with the alarm state at tt too,
   as it does by more at ff_hot. RDY is now held low in a threshold trial.

Edges from trials 0.01 C apart
   A line through the two trials nearest the threshold used the confirming pair itself, whose inputs
   differ by about 30 uV while each still carries up to 17 uV of settling on the high branch. At ss_cold
   and ff_hot the line turned over and the search failed. The line now runs through the trial nearest the
   threshold and the nearest one at least 0.1 C from it, and a pair that lands on one side of the threshold
   steps along by 0.01 C when the line moves by less than that.

Trials that start high
   The power-up ends at the 27 C code and 27 C, where HOT can be left high, and a 60 us trial from that
   state at 3 C below the 125 C edge stayed high because the input was only 0.8 mV past the falling
   threshold. Each chain starts from the last state of the PT search with HOT low, and a branch that does
   not start on its level is started again 8 and 12 C further away.

Unsettled branch starts
   With V_PTAT decoupled, the first trial of the 1.7 V branch at ff_hot turned HOT over and back within its
   60 us and ended with its input still moving by 3.37 mV over the last quarter (trials.csv of the trip
   bench in the clean-clone CI run of 8cc90cd, whose waveforms were not kept). The branch started from that
   state, and every trial near the edge then left HOT low, so no pair 0.01 C apart bracketed the edge
   and the trip bench failed at ff_hot. A branch start that has not settled now runs once more from its own
   end state. ``signoff sim signoff/lysen_trip.toml trip --corner C`` then meets every trip row at tt,
   ss_cold and ff_hot with 43, 35 and 37 trials (schematic).

Supply shift at ff_hot
   The rising trip of the 125 C code moves 0.371 C from 1.7 to 1.9 V at ff_hot, 0.291 C at tt and 0.279 C
   at ss_cold, against 0.3 C. The comparator threshold read at each supply accounts for 0.025 C of it at
   ff_hot. This is not fixed, and the row is in the pending list.

Supply shift from the unit ratio
   Operating points of the core, the DAC and the ladder at ff_hot and 125 C, with a bench transconductor
   in place of the biasing op-amp and the 125 C code (14) and PT 32 held, show what moves the trip. With
   the single-device core the base current against the core current falls from 1.20974 at 1.7 V to
   1.20716 at 1.9 V (0.21 %), and V_PTAT - V_BE falls by 1.00 mV, about 0.31 C at 3.2 mV/K, which with
   the comparator's 0.025 C makes the row's 0.346 C. The core's single W=1 L=4 source under its wide
   cascode gains current with VDD where the DAC's long stacks do not, so the loop raises VG and the DAC
   loses current. With each branch built from the DAC unit (eleven units in that run) the ratio is
   1.18198 at 1.7, 1.8 and 1.9 V and V_PTAT - V_BE moves by 0.016 mV (0.005 C). The runs are ``op`` at
   each supply in a scratch deck of the blocks (schematic).

   The attempts against the row, each run with ``signoff sim signoff/lysen_trip.toml trip --corner CORNER
   --out build/DIR -j 1`` on the schematic, are listed below.

   ======================================= ===================================================================
   Circuit                                 Trip bench
   ======================================= ===================================================================
   core from eleven DAC units              tt fails, HOT low at PT 63
   core from ten DAC units                 tt fails, HOT already high at PT 0
   ten units, R_g of 18 segments           tt: supply_shift 0.010 C, trip_125 -2.50 C, trip_m40 1.69 to
                                           2.06 C, hysteresis 1.07 C at PT 42. ff_hot: the 125 C rising
                                           branch found no pair 0.01 C apart after 6 estimates, and the
                                           trials put the edge near 122.66 C at 1.7 V and 122.68 C at 1.9 V
   ten units, R_g of 18 1/4 segments       supply_shift 0.006 C at tt, 0.003 C at ss_cold and 0.017 C at
                                           ff_hot. trip_125 -1.06, -0.71 and -0.59 C, trip_m40 up to 1.33,
                                           1.34 and 1.28 C, hysteresis 1.09, 1.12 and 1.10 C
   ======================================= ===================================================================

   With the last circuit the switch testbench at tt (``signoff sim signoff/lysen_trip.toml switch --corner
   tt -j 1``, schematic) gives core_shift_pct 0.00003, code_settle_us 5.30 and idd_ua 15.33 at both
   ramps, against 14.37 uA before, because the DAC unit carries a tenth of the core current.

   With R_g of 18 segments the trip errors at tt moved by about -2.1 C at the 125 C code and +2.1 C at the
   -40 C code, because V_PTAT lay about 1.3 % below the code table's and the PTAT trim, which grows with
   absolute temperature, made up that gain only at 27 C.

Code table after the rebuilt core
   The generator's block bench does not start the core at tt, on this branch and before the core was
   rebuilt alike. VG ends at 6 to 9 V, above VDD, driven by the bench transconductor while VR sits 0.2 to
   0.4 V above VBE, so the table was not made again. One such point costs 9 CPU-seconds at tt and 35 at
   ff_hot, and a whole table needs 134 points. The ladder's foot is sized instead to keep V_PTAT at the
   table's (see Threshold DAC and ladder, Foot of 18 1/4 segments).

Code table between DAC codes
   A first pass measured three DAC codes and interpolated the others, which is exact only while every unit
   is saturated. The largest code leaves saturation where V(ITH) is high, and the middle code came out
   8.7 % off the interpolation at the hot end. Each DAC code is now also measured at three temperatures
   around the trips of its own taps, where V(ITH) is below 0.9 V.

Operating points away from room temperature
   An operating point of the core, DAC and ladder converged at 25 C but failed at -9 C and below, where
   source stepping ended in a singular matrix at a Q8 emitter. The table takes each point from the end of
   an 80 us power-up transient instead, with a bench transconductor into 10 pF holding VR at VBE. A faster
   bench amplifier (a voltage source of gain 1e5) stopped the transient with a time step too small.

Slow cascode bias after power-up
   The cascode bias VC settles slowly after a power-up, so the DAC current is still 0.17 % low 30 us after
   the ramp and within 0.02 % only after about 50 us. The code table waits 80 us before it reads a point.

Error model
-----------

Core balance from a swept VG
   The code table's bench transconductor does not start the core (see Whole switch, *Code table after the
   rebuilt core*). The model's core bench holds VG from a source and sweeps it in 10 mV steps at each
   temperature, so the biasing loop is open and every point converges. The balance V(VR) = V(VBE) and the
   slopes of V_BE and of ln I_core against V(VR) - V(VBE), which carry the biasing op-amp's offset into the
   trip, come from a quadratic over three sweep points on either side of the balance.

Operating points of the DAC across temperature
   A DC sweep of VG through the core, thdac and the ladder fell back to source stepping at every point and took
   71 CPU-seconds for 21 points at tt. thdac and the ladder load VG and VC with gates only, so the sweep runs on
   the core alone, and thdac and the ladder are solved once at each temperature on the core's balance VG and
   VC. An ``op`` that started from the previous temperature's solution took 46 to 1828 iterations against 381
   for a fresh one, so each point starts with ``reset``. These runs were scratch decks of the blocks at tt
   (schematic).

Reset reloads the circuit
   With ``reset`` after the alters of VG and VC and ``option temp``, every point of the DAC ran at 27 C and
   VG = 0.5 V, because ``reset`` loads the deck again. The deck now resets first, and the bench checks each
   point's temperature (from a B-source on ``temper``) and VG. A mismatch sample keeps its draw across the
   reset: two points at one temperature gave the same currents to the printed digits.

A vector named after a node
   ``let ith = i(vith)`` took the place of the node voltage v(ith), and the tap ratios came out near 1e5.
   Vectors made in the control block take names that no node has.

DAC and mirror mismatch against the budget
   The budget gives the DAC and mirror mismatch 0.4 C (3 sigma) of the 125 C code's error. In the model the
   threshold path alone, with the op-amps' spread taken out, gives 3.12, 3.13 and 3.23 C at tt, ss_cold and
   ff_hot (``budget_125_path_c``). Over the sixteen path samples at 27 C the base DAC current and the TH8
   group, each times R_g, move by 0.77 to 0.78 % (1 sigma), while the core drop I_core R_bias moves by 0.14 to
   0.16 %. The figures come from ``signoff sim signoff/lysen_trip.toml model --corner CORNER`` on commit
   34e6ce1 (model on the schematic's blocks). The kit's coefficients give about 0.29 mV (1 sigma) of threshold
   mismatch for each core branch, ten m=10 devices in series, and 0.26 mV for the thirteen base units, which
   is 0.6 to 1 % of current between them, and 0.95 % for each res_high_po segment, so 0.47 % for R_bias of
   four segments against 0.22 % for R_g. The 27 C PTAT trim adds one voltage at every code, so a gain error
   epsilon of V_PTAT leaves epsilon (G(n) - G(n27)) Delta V_BE at code n, about 0.42 epsilon V or 130 epsilon
   C at the 125 C code. *Gain match of the threshold path* has the attempts on it.

Gain match of the threshold path
   Three attempts were made on epsilon. The spread of the base current times R_g was read over 48 mismatch
   samples at 27 C with scratch decks of the model's path blocks at tt (schematic). It was 0.77 % (1 sigma)
   before. The core drop alone moves by 0.13 to 0.21 % in these runs (0.16 to 0.17 % over the model bench's
   sixteen samples in the sign-off run of a3e1df0), which is Q1 against Q8 (the kit gives each PNP 0.22 % of
   saturation current and 2.5 % of beta), so that part stays whatever the mirror and the resistors do.

   #. R_bias and R_g with every segment built from sixteen 0.35 um segments, four groups in series of four
      in parallel (circuits/res_segment.spice), the same value at 16 times the area. The spread fell to
      0.38 %. Wide res_high_po_1p41 segments of l=60.43, equal at 27 C, gave 0.35 %, but the tap steps'
      narrow segment then moves against them by +2.4 to +2.7 % at ss and -2.4 to -2.7 % at ff (the kit's poly
      CD acts on the narrow width four times as much), which would put a corner-dependent gain error on
      the upper taps. The loop's phase margin at tt stayed at 61.4 deg (61.1 before), and the switch and trip
      benches at tt read the same figures as before, at the same CPU. ``signoff sim
      signoff/lysen_trip.toml model --corner tt`` then gave budget_125_path_c 1.53 C (was 3.12) and
      trip_error_c -3.01 to 2.19 C (was -4.30 to 3.04), with budget_m40_path_c 1.01 C (was 1.76). This is
      kept.
   #. With the wide segments, every core and DAC unit device at W=2 L=8 for W=1 L=4, four times the area at
      the same W/L. The spread fell to 0.26 %, but the loop's phase margin at tt fell to 34.9 deg (``signoff
      sim signoff/lysen_trip.toml loop --corner tt``), because the units' gates, about 2,800 um2 before, load
      VG, the biasing op-amp's output, and move its output pole in. Not kept.
   #. The unit devices at W=1.41 L=5.66, twice the area. The spread was 0.29 % and the phase margin 47.3 deg.
      Not kept.

   The mirror part of epsilon, about 0.29 % after the first attempt, needs unit gate area on VG. The
   biasing op-amp's output stage sets how much VG can carry, so the next gain in the mirror comes with the
   rebuilt op-amp and its loop, where the VG load is a design input.

Copies of a resistor made with m
   A first build of the sixteen-fold segment put m=4 on each kit resistor. With the sign-off headers' models,
   where the width's subcircuit calls a second one, ngspice dropped the m without a word, and R_bias came
   out four times its value (V_BE of Q1 36 mV lower at the balance). The segment repeats its instances.

Layout of the op-amp
--------------------

Device generators draw at the origin
   The kit's device procedures reset the box and paint at the edit cell's origin, so devices drawn in the
   top cell stacked at (0, 0) and shorted INP to INN. Each distinct device is drawn once into its own cell,
   placed by its origin, and flattened at the end.

Ports stop the flatten
   ``flatten -nosubcircuit`` keeps a cell with port labels whole, so the flattened op-amp came out empty.
   The ports are added after flattening.

Half widths in Tcl
   With w=1 and l=1, ``$w / 2`` is 0 in Tcl, which put the w=1 pfets 0.5 um low and gave metal1 spacing
   errors. Every half is taken with 2.0.

Resistors lost after DRC
   With ``drc check`` before ``extract`` in one Magic session, the res_high_po segments came out as plain
   poly and shorted FIRST to zero0. The checks extract first, in a fresh session on the saved layout. Why
   DRC has this effect was not found.

Trailing comments in netgen
   netgen reads a trailing ``$`` comment of circuits/opamp.spice as more tokens, so an instance became one
   of a cell named after a word of its comment. ``make layout`` gives netgen a copy without them. signoff's
   own LVS reads the file as it is.

Shorted dummies
   The kit's netgen setup kept the dummy fingers, whose four terminals are on tail, as one extra merged
   device. ``make layout`` drops every device with one net on all four terminals before the compare, as
   signoff does.

Latch-up distance
   Half-rows 65 um long left fingers up to 50 um from the ring's taps. N-tap strips between every pair of
   rows fixed it without adding area.

Decision of the extracted op-amp
   With the extracted op-amp in place of the schematic, opamp_trim found no output crossing within 20 us
   after the 0.03 mV input that follows the opposite full-scale state, at tt, ss_cold and ff_hot, where the
   schematic decides in 6.5 to 7.3 us. The devices are not the cause. The netlist matches the schematic
   finger for finger (850 base fingers a side, 64 down to 1 in the trim halves, m and mult alike), and with
   every extracted capacitor removed the extracted op-amp falls in 3.3 us and rises in 6.2 us at tt, a little
   faster than the schematic (3.9 and 6.5 us) because neighbouring fingers share their diffusion.

   The cause is wiring capacitance on the nodes that set the decision. OUT carries 145 fF of wiring (36 fF
   to CASN, 26 fF to VC, 22 fF to VSS), because its track runs to the port label at the left edge, rises to
   the lower channel there and runs back to the cascode and the plate switches. Each of the 16 trim drain
   nets carries 132 to 225 fF, mostly in its two full-height buses and its tracks in both channels, and the
   drain switches always hold eight of them on FIRST and eight on MIRROR. An AC run at the balanced point
   gives FIRST 1.14 pF in the schematic and 3.37 pF extracted (0.96 pF with no wiring). With the wiring
   removed from OUT, FIRST, MIRROR and the drain nets alone, the extracted op-amp decides in 6.4 us again.
   From there, 50 fF more on OUT makes the rise 9.7 us and 100 fF makes it 13.0 us, while 200 and 400 fF
   more on each first-stage node make it 7.0 and 7.6 us. The decision therefore leaves room for less than
   about 20 fF of wiring on OUT, which the first floorplan, with the cascode and the plate switches below
   the channels and the source cascode above them, couldn't give. The whole switch still simulates the op-amp's
   schematic. The figures come from ngspice runs at tt of the opamp_trim deck that ``signoff sim`` wrote for
   the extracted op-amp, with its capacitors removed, scaled or added, and with its transients alone.

Floorplan for the search decision
   The second stage is now drawn beside the output pfets. The drive fingers, the plate switches, the Miller
   capacitor with its output plate facing them, the nulling resistor, the output cascode and its bias diode
   sit on the substrate between the bus columns and the pfet well, and the OUT port is on the net's own short
   track in the upper channel. Each drain bus reaches only the rows that it serves and lies among the drain
   buses of the halves that rest on the same side, at a pitch of 1.2 um. FIRST, MIRROR and the drain nets
   leave the array on metal2 columns through the upper channel and have one track each in the lower channel,
   under which the drain switches are placed. These nets take the highest lower tracks, so no other stub of
   the lower row reaches a column, and the script stops with an error where a stub of theirs would cross one.
   The area grows from 194,140 to 203,954 um2.

   ================================= ================= =================
   Wiring                            First floorplan   This floorplan
   ================================= ================= =================
   OUT                               149 fF            9.6 fF
   FIRST with its eight drain nets   2.00 pF           1.10 pF
   MIRROR with its eight drain nets  2.01 pF           1.07 pF
   one trim drain net                132 to 225 fF     56 to 137 fF
   ================================= ================= =================

   Each figure is the sum of the capacitors from the net, or from the group, to every other net in the
   merged netlist that ``make layout`` extracts. Capacitors between the members of a group are left out,
   because at code zero the switches hold them on one node. With this layout the extracted op-amp decides as follows on the
   nominal sample, from ``signoff sim`` of opamp_trim with ``--samples 0`` on a copy of
   signoff/lysen_trip.toml that gives the op-amp and the swap their layout and extracted keys.

   ========== ============ ============ ===========================
   Corner     Fall (us)    Rise (us)    Decision, 16 samples (us)
   ========== ============ ============ ===========================
   tt         9.08         11.53        10.94 to 12.29
   ss_cold    9.52         12.18        11.73 to 18.87
   ff_hot     6.75         10.46        10.02 to 10.90
   ========== ============ ============ ===========================

   The last column comes from the same copy with the mismatch run (``signoff sim ... opamp_trim --corner C
   -j 2``), where no sample of any corner meets the row. On that copy the switch bench at tt calibrates both
   op-amps to code 129 with residuals of 0.072 to 0.101 mV, against -0.004 to 0.006 mV on the schematic, and
   takes 16.9 CPU-minutes against about 12. opamp_trim takes 7.8, 6.7 and 8.6 CPU-minutes at tt, ss_cold and
   ff_hot. The loop bench stops on the extracted op-amp, because its headroom check reads the op-amp's devices
   by their schematic names, which the extracted netlist renumbers.

   With the third tail unit and the 1.5-unit second stage (see *Decision with the unit source saturated*)
   the extracted op-amp decides in 9.37, 10.18 and 8.76 us at tt, ss_cold and ff_hot on the nominal sample,
   against 5.62, 6.08 and 6.66 us in the schematic (same command with ``--samples 0``). The row is still
   missed extracted, and the whole switch simulates the schematic.

   The first-stage wiring that is left lies mostly in the array. Each group couples 359 fF to tail, about
   200 fF to its input and 210 to 240 fF to VSS outside the well. The pair's well is on tail, and by the
   kit's extraction rules a drain strap over it carries about 0.09 fF for each um in any metal, which gives
   about 240 fF for the 34 base half-rows of FIRST alone. At tt the
   decision takes 7.3 us with the wiring of both groups removed, 9.4 us with half of it, and 6.6 us with no
   wiring at all, so the 8 us row at ss_cold needs less than about 0.2 pF on each group, which this array of
   850 fingers a side can't give by placement. A bus order with FIRST and MIRROR next to the array gave 1.08
   and 1.12 pF, because the source straps then run farther, and was not kept. These figures come from the
   decision transients of the same deck at tt on the extracted netlist with its capacitors removed or scaled.

Second-stage current against the decision
   A larger second-stage current speeds the rise, because OUT integrates the drive's transconductance times
   the small first-stage signal. With the unit source widened in the extracted netlist at tt, the decision
   takes 8.65 us at twice the current and 7.00 us at three times. The drive fingers then run at two or three
   times the load's current density, on which the systematic offset rests, and the supply current grows by 2
   to 4 uA. With the drive widened to 64 fingers to keep the density, FIRST carries the extra gate area and the
   decision takes 12.05 us. Neither was run through the schematic rows, so the second stage is unchanged, and
   the whole switch still simulates the op-amp's schematic.

Whole switch on the extracted op-amp
   Three recorded attempts of this drawing have not brought the extracted op-amp's search decision within
   8 us, so the whole switch still simulates the op-amp's schematic. The first floorplan, with the
   cascode and plate switches below the channels, put 145 fF of wiring on OUT and gave no output crossing
   within 20 us. The second, with the second stage beside the output pfets, decided in 9.08 to 12.18 us on
   the nominal sample. The third, the same floorplan with a third tail unit and a 1.5-unit second stage,
   decided in 9.37, 10.18 and 8.76 us at tt, ss_cold and ff_hot, which is the best figure (each above, see
   *Decision of the extracted op-amp* and *Floorplan for the search decision*). The remaining cause is the
   wiring of about 1.1 pF on each first-stage group inside the input array of 850 fingers a side, which a
   placement of this array can't lower to the 0.2 pF that the decision allows, so the item waits for a
   first stage that is rebuilt and drawn again.

Stale products
   A Tcl error in the drawing script left the previous layout in place, and the checks passed on it.
   ``make layout`` deletes its products before drawing.

Lone tracks under the metal3 area rule
   In the swap's layout, nets with one stub in the lower channel, such as VSS, got a metal3 track no longer
   than its via pad and broke the minimum metal3 area. Every track is now at least 1 um long.

Benches
-------

Temperature in a current source
   ngspice does not accept ``temper`` in the value of an independent source, so bench PTAT currents are
   B-sources.

Measurements in the control block
   ``meas`` in a control block does not take ``par()`` expressions, and deck parameters are not vectors
   there. Differences are formed with ``let`` first, and analysis lengths are dot cards that read the
   parameters.

Vectors across analyses
   In the search of the op-amp testbench a candidate code formed with ``let`` was gone after the next
   operating point, which opens a new plot, so the magnitude was never kept and the centred residual was
   read at magnitude zero. The candidate is kept in a ``set`` variable, and so is the VG level that the
   servo holds OUT at, which was lost the same way and voided the nominal runs.

$ROOT in an included netlist
   The trip bench's power-up deck included the top netlist, whose d_cosim model names its compiled search
   through $ROOT, and only the deck's own text had $ROOT filled in, so the search never ran. Command-bench
   decks now inline the project's own includes before $ROOT is filled in.

Cost of the trim testbench
   The offset against the code came from DC sweeps over all 255 codes. At about one point in four Newton
   did not converge from the previous code, even with itl2 at 200, and ngspice solved the point again with
   gmin stepping, so the sweeps took 40 of 51 CPU-seconds at tt. A separate operating point converges in
   about 30 iterations. The bench now solves only the codes that its figures read, and each decision
   transient starts from the settled full-scale operating point, so a run takes 13 to 20 CPU-seconds
   against 50 to 74 with the same figures.

Equations of the op-amp's fingers
   Each trim half was drawn in the schematic as its fingers, 258 pfet instances an op-amp, and the
   first-stage loads and the drive as 94 more nfets, so the op-amp carried about three times the devices
   that its groups need. Each group of parallel fingers is now one device
   with m and mult equal to its finger count, as the base already was. The kit scales a device's mismatch
   by the square root of its area times mult, so a group still draws one value at its own area, and the
   extracted netlist merges the drawn fingers the same way. Without mismatch every figure is the same to
   four or five digits. At tt, in ``signoff sim`` runs of one bench at a time on the schematic, the nominal
   trim testbench took 19.6 CPU-seconds against 59.5, the nominal calibration testbench 7.0 against 13.2,
   the switch testbench with a 1 us ramp 209 against 315, and the loop testbench 80 against 320. The mismatch
   samples draw new values, so the mismatch rows move within their spread.

Operating point of the loop testbench
   sign-off notes that the loop testbench's operating point comes from ngspice's transient fallback. The
   bench now checks the core drop against the switch's (54.4 mV at 27 C, PTAT), VR - VBE and POR_N before
   the AC. With the biasing op-amp at code 0 the core was 4.4 % low at tt, because the untrimmed op-amp held
   VR 1.1 mV off VBE. At code 129, where the search leaves it at every corner without mismatch, the point
   equals the switch's to the printed digits at tt and ss_cold. At ff_hot it equals the switch's HOT-high
   hold (69.62 mV, VR 2.66 mV off VBE), because the comparator's output is high in this bench.

Loop margin read around an unsettled point
   At tt the loop testbench's operating point, from ngspice's transient fallback, had stopped before the
   loop settled: OUT sat 78 uV from VG across the closed swap gate, which carries no current at a true
   operating point, and the first stage stood 0.6 mV off balance where the settled point has 2.2 mV. The
   AC around that point gave 72.6 degrees of phase margin. A transient operating point of 300 us, and the
   default fallback once the op-amp's fingers were merged, both reach the settled point, where the margin is
   61.1 degrees at tt, with 66.9 at ss_cold and 79.6 at ff_hot unchanged. The testbench now fails when OUT is
   more than 10 uV from VG. It also biases its op-amp at code 1, within two steps of the codes 1, 0 and 3
   that the switch's search leaves at tt, ss_cold and ff_hot without mismatch, because the earlier code
   129 held VR 0.28 mV off VBE at tt. The figures come from ``signoff sim`` of the loop testbench at each
   corner on the schematic.

AC operating points of the loop testbench
   ngspice solves a new operating point before each AC analysis. Started from the previous solution, the
   two AC analyses failed Newton, gmin and source stepping and fell back to a 10 us transient, while the
   checked operating point had converged by source stepping from the fresh circuit. With a 20 pF VBE
   capacitor at ss_cold and TH 290 the transient had not settled, and the loop gain at 1 Hz read 47 dB
   against 92 dB. The testbench now resets the circuit before the operating point and before each AC
   analysis, so that all three start alike, and fails when the AC analysis's own operating point, kept
   with keepopinfo, lies more than 1 uV from the checked one at VBE, VR, VG, VC, OUT, VPTAT or AOUT.

Crossings
   ``python3 -m lysentrip.crossings --workers 5`` (``make crossings`` with five workers) ran loop,
   opamp_trim and thdac once at eight crossings on 2026-12-25, from the tree of commit 8cc90cd. The loop
   testbench reads TH 128 and TH 311, in that order. Every figure is from the schematic without mismatch.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - loop
        - opamp_trim
        - thdac
      * - ss, -40 C, 1.9 V, high R and C
        - core 42.28 mV (42.26 expected), PM 92.5 and 90.9 deg, GM 50.3 dB
        - untrimmed -0.092 mV, decision 1
        - leakage 0.0026 %
      * - ff, 125 C, 1.7 V, low R and C
        - core 72.52 mV (72.16), VR - VBE 0.23 mV, PM 80.4 and 80.2 deg, GM 50.0 dB
        - untrimmed -0.461 mV, decision 1
        - leakage 0.0060 %
      * - sf, -40 C, 1.8 V
        - core 42.15 mV, PM 86.5 and 84.2 deg, GM 50.4 dB
        - untrimmed -0.056 mV, decision 1
        - leakage 0.0020 %
      * - sf, 125 C, 1.8 V
        - core 72.26 mV, PM 81.4 and 81.1 deg, GM 50.4 dB
        - untrimmed -0.172 mV, decision 1
        - fails its range check: the largest code gives 2.95 times the base current, V_PTAT 1.51 V
      * - fs, -40 C, 1.8 V
        - fails its check: OUT 38 uV from VG at TH 128, with the core at 42.30 mV
        - untrimmed -0.154 mV, decision 1
        - leakage 0.0020 %
      * - fs, 125 C, 1.8 V
        - core 74.74 mV (72.16), VR - VBE 2.43 mV, PM 92.6 deg at both codes, GM 49.9 dB
        - fails: decision 0, untrimmed -3.26 mV
        - fails its range check: 2.96 times the base current, V_PTAT 1.51 V
      * - ff, 125 C, 1.9 V, high R and C
        - core 72.58 mV, PM 87.0 and 86.6 deg, GM 50.4 dB
        - untrimmed -0.451 mV, decision 1
        - fails its range check: 2.75 times the base current, V_PTAT 1.66 V
      * - ss, -40 C, 1.7 V, low R and C
        - core 42.15 mV, PM 81.4 and 78.6 deg, GM 49.9 dB
        - untrimmed -0.080 mV, decision 1
        - leakage 0.0020 %

   At fs and 125 C the op-amp, with slow pfets and fast nfets, holds VR 2.4 mV off VBE and misses the
   search decision, and at fs and -40 C the loop testbench's operating point has not settled. At 125 C with
   sf, fs, or ff and high resistors, the largest DAC codes leave saturation, so the largest code's current
   falls short of three times the base current that thdac checks for. The range figures were read by
   printing the bench's variables before its check in a copy of each failing deck. None of these is fixed,
   and each is in the pending list. centred_residual stays within 0.53 LSB and the DAC leakage within
   0.0060 % at every crossing that ran.

Trip noise at the comparator's threshold
   The noise bench needs the comparator op-amp in its linear range at its threshold, with the whole front
   end around it. Closing it as a follower on V_PTAT held the threshold, but the follower rang in a limit
   cycle from about 18 us of a power-up transient at tt, as the calibration testbench's follower once did,
   and the transient operating point crawled. A servo whose filter pole sat at about 0.2 uHz kept its loop out of
   the noise band, but a transient operating point can't charge such a capacitor, so the servo never acted.
   With a plain follower the DC methods found the core's state with no current, and source stepping found it
   again with the follower's correction clamped. The bench now holds the comparator with the proportional
   servo of the calibration testbench (gain 0.1, a 1 us pole) behind an ideal buffer, takes its operating
   points from ngspice's own sequence, checks the core drop against its PTAT value, and recovers the
   comparator's own open-loop gain from the closed loop's AC response and the servo's known transfer. The
   input-referred noise from .noise does not depend on the loop. It is weighted by the comparator's
   open-loop response, whose corner lies at 4, 3.5 and 10 Hz at tt, ss_cold and ff_hot, and integrated from
   1 Hz. The sensitivity comes from a second operating point 1 C warmer (4.12, 5.14 and 3.33 mV/C). The
   estimate is 0.022, 0.027 and 0.018 C rms (``signoff sim signoff/lysen_trip.toml noise``, schematic). A
   decision in a trip trial takes hundreds of microseconds, over which the comparator integrates a wider
   band than its corner, so the figure is a small-signal estimate and not a bound.

Held-code figures for a statistic row
   signoff takes a statistic only from one value a sample, so a 3 sigma row on the six held-code residuals
   can't run. The testbench prints the six values for reading and the largest, with its sign, as the row's
   figure. Each temperature is set with ``option temp`` before an analysis of its own, and the run stops if
   the emitter source's level does not match its temperature.

Calibration logic
-----------------

Width warnings in Verilator
   The search compares its 3-bit count with int constants (``SettleCycles - 1``), which Verilator reports
   as WIDTHEXPAND and stops on by default. The constants fit in three bits, so the comparison is right. The
   logic bench builds with that warning off, and the RTL is unchanged.

A copy of the search for each release
   The first reset test held one copy of the search for each of its 10,001 release times. Icarus took 136 s
   to compile it and 33 s to run it. The test now releases one copy 10,001 times, each after three cycles of
   POR_N low, and runs in 12 s. Only the first release starts from unknown flops, and every later one from
   the state that POR_N has just reset.

Placement density of the flow
   In a core of 60 x 60 um the cells took about 54 % of the area, and global placement warned that a target
   density of 0.5 was below that (GPL-0302). The core is now 70 x 70 um with the platform's density of 0.6.

POR_N without a clock
   OpenSTA's check_setup found POR_N with no input delay, because only a max delay of 5 ns bounded it. It
   now has an input delay of 0 on CLK beside that max delay and its false hold path.
