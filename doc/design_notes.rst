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

Benches
-------

Temperature in a current source
   ngspice does not accept ``temper`` in the value of an independent source, so bench PTAT currents are
   B-sources.

Measurements in the control block
   ``meas`` in a control block does not take ``par()`` expressions, and deck parameters are not vectors
   there. Differences are formed with ``let`` first, and analysis lengths are dot cards that read the
   parameters.
