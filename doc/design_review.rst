Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and each finding was
fixed in the plan. The table keeps each finding with its failing case, its severity, the fix, what covers
it in this project, and its state in the last sign-off run (see *Results* in the README for the run).
Findings DR13 to DR16 come from a second reading of the plan, DR17 to DR23 from a review of the first
cut of the switch, and DR24 to DR29 from a review of the plan for a rebuilt first stage, and all were
worked through the same way. The rebuilt stage is not in the product yet, so the state of DR24 to DR29
quotes its own runs as well.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR1
     - Miller capacitor on the first-stage node during a search at ss_cold, so a 0.1 mV reversal takes
       about 38 us against a 10 us cycle
     - high
     - CMPM opens the Miller capacitor at both plates, which are parked on local replicas
     - opamp_trim ``decision_ok`` (row decision) at every corner, row residual_offset_mismatch
     - met in the schematic: decision_ok = 1 in every one of the 16 samples at tt, ss_cold and ff_hot, and row
       residual_offset_mismatch is met in all 48 samples (sign-off run of d8fbe45, schematic)
   * - DR2
     - a plate parked on VG kicks the core, POR_N falls and the search restarts
     - high
     - plates parked on local replicas, POR_N latched and cleared only by a supply collapse, Schmitt input,
       two-flop release, four settle cycles
     - switch ``por_edges`` (row por_edges) at every corner and both ramps; the logic reset test
       ``unknown_outputs`` (row logic_reset) and the logic bench's POR_N pulse after every edge (row logic_bench)
     - met: por_edges = 1 at every corner and both ramps in the schematic, and on the RTL the reset test gives
       unknown_outputs = 0 and the logic bench failures = 0 (sign-off run of d8fbe45)
   * - DR3
     - the residual reaches about 0.25 mV at ff_hot with 80 dB of gain and late decisions
     - high
     - gain of at least 90 dB, decisions right to 0.03 mV within 8 us, residual budget 0.12 mV at 125 C
     - switch ``residual_offset_mv`` (row residual_offset) at ff_hot and both ramps, opamp_trim ``decision_ok``
     - met: the whole switch holds both residuals within 0.055 mV at every corner and ramp, and opamp_cal
       holds all 48 mismatch values from -0.134 to 0.098 mV (sign-off run of d8fbe45, schematic). The op-amp's
       gain in its biasing position is 53.7 to 72.7 dB against 90 dB and is listed in signoff/pending
   * - DR4
     - a plain binary pair has its largest carry and step error at mid-scale, where offsets cluster
     - high
     - sign-magnitude code with split units, so the large carries fall at 3.2 and 6.4 mV
     - opamp_trim ``step_error_lsb`` over 16 mismatch samples (row trim_step_error)
     - unmet: 3 sigma bounds up to 5.00, 7.42 and 4.21 LSB at tt, ss_cold and ff_hot against 0.3 (sign-off run
       of d8fbe45, schematic), listed in signoff/pending
   * - DR5
     - a PT trial after a high result is read through the hysteresis, two PT steps low
     - high
     - every trial starts from HOT low and is a rising edge, and the first rising code is kept
     - the trip bench starts every PT trial from the settled state of the highest code that left HOT low;
       tests ``test_pt_search_against_two_step_hysteresis`` from both sides and
       ``test_pt_search_without_reset_would_read_low``
     - met in the schematic and the tests: every PT trial of the trip bench starts with HOT low, first rising
       code 31, 33 and 30 at tt, ss_cold and ff_hot (sign-off run of d8fbe45, schematic)
   * - DR6
     - trimming the 27 C code to 27.0 C and not to its table temperature shifts every code by up to 0.85 C
     - high
     - the committed correction is applied after the search (with the sign of DR14)
     - trip ``error_125_c`` (row trip_125) at every corner; the model applies the same rule, and the model
       bench's ``agreement_125_c`` (row model_agreement) sets its nominal part against a transistor trip
     - met in the schematic: error_125_c -0.72, -0.63 and -1.23 C at tt, ss_cold and ff_hot; the model's
       nominal part takes the transistors' PT code at tt and ss_cold and one code lower at ff_hot, and agrees
       within 0.030, 0.046 and 0.290 C (model_agreement), both in the sign-off run of d8fbe45
   * - DR7
     - a part calibrated at -40 C and heated to the 125 C code keeps 0.71 of its threshold offset
     - medium
     - threshold part of the untrimmed offset at most 0.6 mV, power-up temperature drawn in the model
     - opamp_trim ``untrimmed_offset_mv`` (total only, row untrimmed_offset); ``make sim TEMP=-40`` powers up
       again at -40 C with PT held; the model draws the power-up temperature from -40 to 125 C and prints the
       125 C code's 3 sigma after a 27 C and after a -40 C power-up (``budget_125_powerup_27_c`` and
       ``budget_125_powerup_m40_c``)
     - unmet: the untrimmed total has 3 sigma bounds up to 3.11, 3.37 and 3.26 mV at tt, ss_cold and ff_hot
       against 3 mV, and the threshold part (opamp_trim ``threshold_offset_mv``, row threshold_offset) up to
       5.01, 4.94 and 5.57 mV against 0.6 mV (sign-off run of d8fbe45, schematic), both listed in
       signoff/pending. The model gives 2.06 to 2.11 C (3 sigma) at the 125 C code after a 27 C power-up and
       3.28 to 3.34 C after a -40 C one (same run, model)
   * - DR8
     - leakage of about 31 dumped units at ff_hot moves V_PTAT by 0.2%, which the 27 C trim can't take out
     - medium
     - all dumped units together at most 0.02% of I_TH at ff_hot
     - thdac ``leakage_pct`` (row dac_leakage), also printed by the trip bench
     - met in the schematic: thdac ``leakage_pct`` 0.0014, 0.0018 and 0.0061 % at tt, ss_cold and ff_hot
       against 0.02 % (sign-off run of d8fbe45)
   * - DR9
     - one supply per trip run, so the supply shift could not be measured
     - high
     - the trip bench trims at 1.8 V and finds the 125 C code's trip at 1.7 and 1.9 V in one loaded circuit
       (the supply is a parameter of the trial deck), each edge bracketed by trials 0.01 C apart
     - trip ``supply_shift_125_c`` (row supply_shift); tests ``test_supply_shift_in_both_orders`` and
       ``test_missing_supply_run_fails``
     - met in the schematic: supply_shift_125_c 0.0061, 0.0051 and 0.0134 C at tt, ss_cold and ff_hot against
       0.3 C (sign-off run of d8fbe45); both tests pass
   * - DR10
     - at ss_cold VDD ends at exactly 1.7 V, so a crossing finds nothing
     - high
     - t0 is ramp_us x 1.7 / vdd on the ideal source, and a missing RDY edge fails the run
     - switch ``rdy_us`` at ss_cold; tests ``test_vdd_trace_ending_at_exactly_1p7`` and ``test_missing_edge_fails``
     - met in the schematic: rdy_us at most 264.1 us at every corner and ramp, 264.0 at ss_cold (sign-off run
       of d8fbe45); both tests pass
   * - DR11
     - a stuck HOT is invisible at the range ends, and a registered HOT freezes with CLK stopped
     - medium
     - codes from -50 to 135 C, HOT a static gate of RDY and CMP, CLK stopped after RDY and both levels checked
     - switch ``function_errors`` (rows function_tt and function)
     - met in the schematic: function_errors = 0 at every corner and both ramps (sign-off run of d8fbe45)
   * - DR12
     - a core-start row at 2% of final fails while the untrimmed op-amp biases the core
     - medium
     - the core start is judged at 10% of final, the 2% condition stays with RDY
     - switch ``core_start_us`` and ``rdy_us`` at ss_cold, both ramps
     - met in the schematic: core_start_us at most 11.97 us (ss_cold, 1 us ramp), and the 2% settling is
       inside rdy_us (sign-off run of d8fbe45)
   * - DR13
     - a half-LSB unit present in the search and in use only adds to the searched offset, so the residual
       reaches a whole step (0.13 mV at 125 C, 0.18 mV with the decision and gain terms)
     - high
     - the half-LSB unit is balanced while CMPM is high and moves to the side that TRIM[7] selects when the
       search ends, so the residual lies within half a step
     - opamp_trim ``centred_residual_lsb`` for input offsets just under one step of either sign
       (row centred_residual)
     - met in the schematic: centred_residual_lsb within -0.41 and +0.46 at tt, ss_cold and ff_hot (sign-off
       run of d8fbe45)
   * - DR14
     - the committed correction was added, so the 27 C code trips two steps wrong (about 0.7 C at the 125 C code)
     - high
     - the correction is subtracted, which with a negative trim step in C per PT step is
       round((T(n27) - 27 C) / step)
     - test ``test_committed_correction_on_each_side_of_27`` with T(n27) on both sides of 27 C, checking the trip
       of n27 itself
     - met in the tests; the trip bench applies the subtracted correction at every corner in CI
   * - DR15
     - no bench measures the offset drift with codes held, the largest term of the trip error
     - high
     - opamp_trim calibrates mismatch samples at -40, 27 and 125 C and measures each held code at the other
       temperatures, as a project row that feeds the model
     - opamp_trim ``offset_drift_mv`` and ``offset_drift_worst_mv`` (row offset_drift, 0.426 mV from the
       budget's 0.71 of the 0.6 mV threshold part)
     - unmet: 3 sigma bounds up to 1.52, 1.56 and 1.67 mV at tt, ss_cold and ff_hot against 0.426 mV (sign-off
       run of d8fbe45, schematic), nearly all from a code found at -40 C and read at 125 C. The first-stage
       load reaches the input about 2.2 times as strongly in the threshold part as in the offset; five
       attempts are recorded in the design notes and the row is listed in signoff/pending. The model takes
       each held code's residual from its own sixteen op-amp samples, and the op-amps alone give 1.61 to 1.66
       C (3 sigma) at the 125 C code (same run, model)
   * - DR16
     - the cold alarm is HOT falling, which comes below the rising trip, so a rising-edge row misses it
     - medium
     - the -40 C code is judged on both edges against its table temperature
     - trip prints ``error_m40_c`` for the rising and the falling edge, and row trip_m40 judges both
     - met in the schematic: error_m40_c from 0.65 to 1.02 C at tt, 0.58 to 0.94 C at ss_cold and 0.64 to 1.01
       C at ff_hot against the stale code table (sign-off run of d8fbe45)
   * - DR17
     - the residual over mismatch is read from a follower that oscillates, and the 5 pF on the output
       slowed the search so that decisions were taken mid-slew
     - high
     - the search sees the load of the switch, and a slow bench servo then holds the output at the core's
       VG level and at the first CMPO inverter's threshold, with no follower loop
     - opamp_cal ``residual_offset_mv`` (row residual_offset_mismatch), opamp_trim ``decision_ok`` over the
       samples (row decision)
     - fixed in the testbench: no follower and no oscillation, and two runs of ss_cold sample 15 agree
       (-0.0745 mV). Row residual_offset_mismatch is met in all 48 values, from -0.134 to 0.098 mV (sign-off
       run of d8fbe45, schematic), in the mismatch draws of the op-amp whose trim halves, loads and drive are
       one device each. The carry gaps behind the earlier misses stay with trim_step_error. decision_ok is met
       over the 16 samples at every corner
   * - DR18
     - the core current depends on the alarm state at ff_hot, because the biasing loop has little gain there
     - high
     - every source on VG and VC keeps 100 mV over its saturation voltage, and the op-amp's gain is met in
       its biasing position, or the op-amps get a bias that the biasing one does not drive
     - switch ``core_shift_pct`` (row core_shift), trip ``hysteresis_125_c`` at ff_hot
     - core_shift met: the shift came from the swap's off lvt pfets leaking 0.2 uA into VG at ff_hot, and with
       the swap's gates rebuilt core_shift_pct is 0.00003, 0.00015 and 0.018 % at tt, ss_cold and ff_hot.
       Source headroom met with a lower VC and wider cascodes: loop ``source_headroom_mv`` 203.2, 106.4 and
       216.3 mV (row source_headroom), both (sign-off run of d8fbe45, schematic). The op-amp's gain in its
       biasing position is 53.7 to 72.7 dB against 90 dB, cause not found, and is listed in signoff/pending
   * - DR19
     - no trip row has a figure, because a trip trial cost about 100 s
     - high
     - each trial starts from a settled state of its own branch, each edge comes from two trials on its
       branch and a confirming pair 0.01 C apart, three workers side by side
     - trip bench at every corner in CI
     - met: the trip bench runs in CI at every corner, 47.4 CPU-minutes over the three corners in the sign-off
       run of d8fbe45 (run-log spans and trial CPU, an upper bound), and the whole CI run took 180.6 CPU-
       minutes and 28.8 minutes on 8 cores, after each trim half, load and drive group of the op-amp became
       one device. The comparator's static threshold is read in the loop, because the comparator integrates
       through its Miller capacitor (see the design notes)
   * - DR20
     - the loop gain is taken around an operating point that only the transient fallback found
     - medium
     - the loop bench checks the core drop, VR - VBE and POR_N before the AC and fails when they are off
     - loop bench
     - met in the schematic: the testbench also fails when OUT is more than 10 uV from VG, because the
       transient fallback had stopped before the loop settled at tt and gave 72.6 degrees there, and when an
       AC analysis's own operating point lies more than 1 uV from the checked one. With the biasing op-amp
       at code 1 the phase margin is 84.5 to 89.3, 91.8 to 93.1 and 80.0 to 80.5 degrees at tt, ss_cold and
       ff_hot over TH 128 and 311 (sign-off run of d8fbe45)
   * - DR21
     - the DAC unit ratio can move with temperature, which the 27 C trim can't remove
     - medium
     - thdac prints the ratio change, and above 0.1 % core and DAC are built from one unit device
     - thdac ``ratio_drift_pct``, trip_125 at every corner
     - met: each core branch is ten DAC units, and thdac ``ratio_drift_pct`` is within -0.0077 to +0.0085 % at
       tt, ss_cold and ff_hot (thdac runs at each corner, schematic). trip_125 is met at every corner (-0.72,
       -0.63 and -1.23 C, sign-off run of d8fbe45); the code table was not regenerated for the rebuilt core,
       and the ladder foot was shortened to fit it. The mismatch of the DAC units against the core, a
       different term, takes 1.53 to 1.61 C (3 sigma) at the 125 C code in the model, with R_bias and R_g
       built from sixteen-fold segments (3.1 to 3.2 C before)
   * - DR22
     - the trim step error is far above the 0.3-step row, with no known cause
     - medium
     - the bench prints the signed error at each carry for each sample, to tell a one-sign error from
       mismatch, and the cause is fixed first
     - opamp_trim ``carry_*_lsb`` and ``step_error_lsb`` (row trim_step_error)
     - unmet and explained: no systematic part (0.031 LSB without mismatch), finger threshold mismatch of 0.20
       to 0.27 LSB a finger; the row would need 180 to 220 times the finger area. 3 sigma bounds up to 7.42
       LSB at ss_cold (sign-off run of d8fbe45, schematic), listed in signoff/pending
   * - DR23
     - a code change kicks the core, and the hysteresis can latch the kick
     - high
     - the kick is measured and reduced, trip trials do not rely on HOT after a code change, and the
       settling after a code change is quoted
     - switch ``code_settle_us``; the trip bench reaches every falling edge by a temperature step from the
       rising branch and reads the comparator input on its branch
     - reduced: 5 pF on VBE and 5 pF on VPTAT, switch ``code_kick_pct`` 15.0, 21.2 and 3.1 % at tt, ss_cold
       and ff_hot (about 89 % at ss_cold before), code_settle_us 6.9, 8.6 and 13.7 us (sign-off run of
       d8fbe45, schematic)
   * - DR24
     - the held-code drift is four to five times its budget: offset_drift 1.52 to 1.67 mV (3 sigma)
       against 0.426, because the first-stage load in weak inversion reaches the input at a gm ratio of 1.1
       to 1.4
     - high
     - a first stage whose load and folding devices reach the input at an effective gm ratio of at most
       0.25
     - opamp_trim ``offset_drift_worst_mv`` and ``threshold_offset_mv`` over 16 samples at every corner, and
       the model's trip_error rows
     - open in the product, which still has the first cut (offset_drift up to 1.67 mV in the sign-off run
       of d8fbe45). A rebuilt folded stage, not yet in the switch, meets offset_drift at tt (-0.31 to
       0.32 mV over 16 samples, schematic) with a sink ratio of 0.24 and a mirror ratio of 0.06 to 0.09
       (design notes, *Rebuilt first stage against the held-code drift*)
   * - DR25
     - overdrive alone does not reach the load ratio, and more overdrive breaks the pair's headroom at
       ff_hot with the input at 0.45 V
     - high
     - each folding sink degenerated by a res_high_po drop, the device in weak inversion
     - the op-amp's operating point at ff_hot and ss_cold, and offset_drift
     - open in the product. In the rebuilt stage the drop is 0.19 to 0.24 V, the effective ratio 0.24 at
       every corner and the pair 0.15 V over saturation at ff_hot, from an operating point of the trim
       testbench (schematic, not yet printed by a bench)
   * - DR26
     - the folded stage's output level does not fit a weak-inversion nfet driver, which drives the cascode
       and sink into triode
     - high
     - the driver's gate level at least 100 mV inside the first stage's output window, and a nulling
       resistor for the lower second-stage gm
     - the op-amp's operating point in opamp_trim and the loop bench, and gain_bias_db in opamp_cal
     - open in the product. The rebuilt stage puts an lvt follower before the driver, with 0.27 and 0.10 V
       of margin at ff_hot and ss_cold (operating point of the trim testbench), and reads 86.6 dB in the
       biasing position at tt (nominal sample, schematic)
   * - DR27
     - a high-gain first stage rests at a rail after the opposite full-scale trial and misses the 8 us
       decision
     - high
     - each decision starts with the first-stage output at its switching level
     - opamp_trim ``decision_ok`` over the samples at every corner, and the residual in opamp_cal at both
       levels
     - open in the product. The rebuilt stage holds FIRST at a replica of the switching level during the
       high half of CLK (RST from outbuf), and decides in all 16 samples at tt (design notes, *Decision
       reset of the rebuilt stage*)
   * - DR28
     - the core loop loses phase margin once the pair grows to about 5,000 um2 a side
     - high
     - the pair's capacitance is part of the core loop, with a larger Miller capacitor and its nulling
       resistor
     - loop bench phase_margin_deg and gain_margin_db at every corner with the rebuilt op-amp, switch rdy_us
     - open in the product. With 13 pF the rebuilt stage gives 73.1 and 67.9 deg and 46.1 and 46.3 dB at tt
       and ff_hot, and the loop bench found no operating point at ss_cold
   * - DR29
     - the tail source runs out of headroom at ss_cold with the input at 0.80 V
     - medium
     - a wide uncascoded tail pfet on its own gate node
     - loop ``tail_headroom_mv`` at every corner
     - open in the product. The rebuilt stage's tail keeps 0.37 V over saturation at ss_cold (operating
       point of the trim testbench, schematic)
   * - DR30
     - the comparing op-amp's pair couples V_PTAT onto VBE, leaving 56.3 deg and 10.0 dB at ss_cold
     - low
     - 5 pF MIM on VPTAT
     - loop bench at TH 128 and 311
     - met, at least 80.0 deg and 50.1 dB (sign-off run of d8fbe45)
