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
   whole switch without mismatch settles within 0.084 mV at every corner. The offset that the search sees
   (CMPM high, Miller capacitor parked, output near VDD/2) is therefore not the offset of the compensated
   op-amp under mismatch. The cause is not found yet. The low-gain first-stage load, whose clamps are
   referred to a replica, is the first suspect, because a second-stage or clamp mismatch divided by a
   first-stage gain of 20 to 30 is of this size.

Unloaded follower in the calibration testbench
   With 20 fF on its output, the op-amp as a follower, compensated for the 4 to 5 pF on VG, did not
   settle, and a window average of the output read -0.17 mV at tt where the settled value is 0.24 mV. The
   follower now drives 5 pF, the load of VG on an op-amp in use.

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
   parallel, so that R_g is exactly 190 R_s and 19/4 of R_bias.

Swap and tap tree at ss_cold
   Standard-threshold transmission gates reached 470 kOhm at 0.80 V and 1.6 MOhm at 0.9 V at ss_cold,
   where both devices are weak. Low-threshold devices bring the worst gate to 19.5 kOhm, with at most
   74 pA of leakage at ff_hot.

Hysteresis chain
   A chain of 100 unit devices for I_u/10 was the largest single part of the DAC. Twenty W=1 L=20 devices
   in series give 0.093 to 0.099 of the unit current with 80 fewer devices.

Whole switch
------------

Core kick on a large code change
   When TH steps from 511 to a small code, the core current dips by about 11 to 17 % for a few
   microseconds. The comparator's large input pair carries the fall of VPTAT onto VBE, which feeds INN of
   both op-amps. This is not fixed. It happens only when the code changes, and RDY is not affected.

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

Supply shift at ff_hot
   The rising trip of the 125 C code moves 0.371 C from 1.7 to 1.9 V at ff_hot, 0.291 C at tt and 0.279 C
   at ss_cold, against 0.3 C. The comparator threshold read at each supply accounts for 0.025 C of it at
   ff_hot. This is not fixed, and the row is in the pending list.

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
