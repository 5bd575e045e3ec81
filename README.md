# lysen-trip

lysen-trip is a programmable over- and under-temperature switch for SKY130, designed at transistor level.
It compares the V_BE of a substrate PNP with a programmable PTAT voltage and raises HOT when the die is
above the programmed threshold. A cold alarm is the same comparison with a cold threshold code, read as
HOT low. At every power-up both op-amps of the front end trim their own offsets by a binary search on the
polarity of their own output, one biasing the PTAT core while the other is searched, and then trade places.

```
        VDD ──┬────────────┬──────────────┬───────────────┐
              │            │              │               │
        ┌─────┴─────┐  ┌───┴────┐   ┌─────┴──────┐  ┌─────┴─────┐
        │ ptat_core │  │ opamp A│   │  thdac     │  │  outbuf   │── HOT
        │ Q1, Q8x8  │  │ opamp B│   │  ladder    │  │           │── RDY
        │ R_bias    │  │ (RDP)  │   │  (TH, PT,  │  │           │
        │ start-up  │  └───┬────┘   │   HYS)     │  └─────┬─────┘
        └─┬──┬──┬───┘      │        └─────┬──────┘        │
       VBE│VR│VG│     ┌────┴─────┐        │VPTAT    ┌─────┴──────┐
          └──┴──┴─────┤   swap   ├────────┘         │  cal_fsm   │── CLK
                      └────┬─────┘  CMP ───────────▶│ (SV, SAR)  │
                           └──── SEAT, CAL, TRIMA, TRIMB ◀───────┘
```

## Results

Figures of the sign-off run that .ci/run made on a clean clone of commit d8fbe45 on 2026-12-25, with an
empty HOME. The columns tt, ss_cold and ff_hot give the least and the greatest value that the benches printed
at each corner, over every condition and sample. For the rows judged on 3 sigma over 16 mismatch samples they
are the bounds of the mean plus or minus 3 sigma, as sign-off computed them. Worst, Where and Sign-off are
copied from sign-off's own table of that run (`doc/results_table.py` lays the two out). The switch's
configuration ended SIGNOFF OPEN, with every row that missed listed in `signoff/pending`, and its three planted
faults caught. The drawn cells' configuration ended SIGNOFF PASS.

The switch (`signoff/lysen_trip.toml`). The transistor rows come from the schematic. The rows trip_error_model,
trip_error_model_cold, trip_error_stretch and code_step come from the error model, whose parameters are block
simulations of the schematic, and model_agreement sets the model against a transistor trip of the schematic.
The logic and flow rows come from the RTL and from the routed standard-cell netlist.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Where | Sign-off |
|---|---|---|---|---|---|---|---|
| function_tt | at most 0 | 0 |  |  | 0 | tt ramp_us=1 | met on the schematic |
| function | at most 0 | 0 | 0 | 0 | 0 | tt ramp_us=1 | met on the schematic |
| residual_offset | at least -0.15, at most 0.15 mV | 0.02229 to 0.02661 | -0.05508 to -0.04799 | 0.006392 to 0.007508 | -0.055084 mV | ss_cold ramp_us=1 | met on the schematic |
| residual_offset_mismatch | at least -0.15, at most 0.15 mV | -0.01468 to 0.07866 | -0.08454 to 0.09782 | -0.1343 to 0.07359 | -0.13429 mV | ff_hot sample 13 | met on the schematic |
| rdy_time | at most 400 us | 240.6 to 264.1 | 245 to 264 | 235.5 to 264.1 | 264.12 us | ff_hot ramp_us=1 | met on the schematic |
| supply_current | at most 20 uA | 18.68 |  |  | 18.682 uA | tt ramp_us=1 | met on the schematic |
| core_start | at most 100 us | 0 to 8.991 | 0 to 11.96 | 0 to 8.397 | 11.965 us | ss_cold ramp_us=1 | met on the schematic |
| loop_phase_margin | at least 60 deg | 84.52 to 89.26 | 91.79 to 93.15 | 79.97 to 80.46 | 79.972 deg | ff_hot | met on the schematic |
| loop_gain_margin | at least 10 dB | 50.21 to 50.21 | 50.24 to 50.24 | 50.11 to 50.15 | 50.108 dB | ff_hot | met on the schematic |
| trip_125 | at least -2, at most 2 C | -0.7215 | -0.631 | -1.232 | -1.2319 C | ff_hot | met on the schematic |
| trip_m40 | at least -2.5, at most 2.5 C | 0.6474 to 1.021 | 0.5752 to 0.9439 | 0.6357 to 1.012 | 1.0208 C | tt | met on the schematic |
| supply_shift | at least -0.3, at most 0.3 C | 0.0061 | 0.0051 | 0.0134 | 0.0134 C | ff_hot | met on the schematic |
| hysteresis_125 | at least 0.5, at most 2 C | 1.088 | 1.119 | 1.047 | 1.0471 C | ff_hot | met on the schematic |
| trip_error_model | at least -1.5, at most 1.5 C | -3.01 to 2.212 | -2.959 to 2.155 | -3.326 to 2.481 | -3.326 C | ff_hot | missed on the schematic |
| trip_error_model_cold | at least -2, at most 2 C | -2.195 to 4.141 | -2.264 to 4.034 | -2.142 to 4.363 | 4.3631 C | ff_hot | missed on the schematic |
| trip_error_stretch | at least -0.75, at most 0.75 C | -3.01 to 2.212 | -2.959 to 2.155 | -3.326 to 2.481 | -3.326 C | ff_hot | missed on the schematic (stretch) |
| model_agreement | at least -0.5, at most 0.5 C | 0.0299 | 0.0457 | 0.29 | 0.29 C | ff_hot | met on the schematic |
| logic_bench | at most 0 | 0 |  |  | 0 | tt | met |
| logic_reset | at most 0 | 0 |  |  | 0 | tt | met |
| flow_setup_slack | at least 0 ns | 4.104 |  |  | 4.104 ns | tt | met |
| flow_hold_slack | at least 0 ns | 0.11 |  |  | 0.11 ns | tt | met |
| flow_violations | at most 0 | 0 |  |  | 0 | tt | met |
| code_step | at most 1 C | 0.8346 |  |  | 0.8346 C | tt | met on the schematic |
| untrimmed_offset | at least -3, at most 3 mV | -3.11 to 2.478 | -3.373 to 2.793 | -3.262 to 2.026 | -3.3726 mV | ss_cold, 3sigma of 16 samples | missed on the schematic |
| trim_step_error | at least -0.3, at most 0.3 LSB | -4.105 to 4.999 | -7.416 to 6.122 | -3.412 to 4.208 | -7.4161 LSB | ss_cold, 3sigma of 16 samples | missed on the schematic |
| decision | at least 1 | 1 | 1 | 1 | 1 | tt sample 1 | met on the schematic |
| threshold_offset | at least -0.6, at most 0.6 mV | -5.011 to 4.91 | -4.936 to 4.714 | -4.167 to 5.573 | 5.573 mV | ff_hot, 3sigma of 16 samples | missed on the schematic |
| offset_drift | at least -0.426, at most 0.426 mV | -1.482 to 1.516 | -1.514 to 1.557 | -1.672 to 1.234 | -1.6721 mV | ff_hot, 3sigma of 16 samples | missed on the schematic |
| dac_leakage | at least -0.02, at most 0.02 % | 0.001403 | 0.001783 | 0.00612 | 0.0061196 % | ff_hot | met on the schematic |
| por_edges | at least 1, at most 1 | 1 | 1 | 1 | 1 | tt ramp_us=1 | met on the schematic |
| centred_residual | at least -0.6, at most 0.6 LSB | -0.3902 to 0.4248 | -0.4054 to 0.462 | -0.3639 to 0.4103 | 0.462 LSB | ss_cold | met on the schematic |
| core_shift | at most 0.1 % | 2.717e-05 to 2.761e-05 | 0.0001426 to 0.0001464 | 0.01778 to 0.01778 | 0.01778 % | ff_hot ramp_us=100 | met on the schematic |
| source_headroom | at least 100 mV | 203.2 | 106.4 | 216.3 | 106.39 mV | ss_cold | met on the schematic |

The drawn op-amp and swap (`signoff/opamp.toml`): DRC with no violation, LVS matched, capacitance
extracted, and the planted layout fault caught by LVS. Its row simulates opamp_cal with both the op-amp and
the swap extracted (extracted layout):

| Row | Limit | tt | ss_cold | ff_hot | Worst | Where | Sign-off |
|---|---|---|---|---|---|---|---|
| residual_offset | at least -0.15, at most 0.15 mV | 0.01743 | -0.06361 | -0.00258 | -0.063612 mV | ss_cold | met |

The switch testbench also prints the settling after a code change (`code_settle_us`: 6.9, 8.6 and 13.7 us at
tt, ss_cold and ff_hot) and the core's largest excursion after a code change (`code_kick_pct`: 15.0, 21.2
and 3.1 %). The trip rows come from the trip bench, which finds each edge from the comparator input on its
own branch against the comparator op-amp's threshold read in the loop at the same temperature and supply
(see the design notes, *Slow comparator in a transient trial*). The trip noise, an estimate from .noise, is
given in the datasheet.

The whole CI run took 28.8 minutes of wall time on 8 cores and 180.6 CPU-minutes (user 176.9, system 3.8),
against 45 minutes and 200 CPU-minutes. `doc/bench_times.py` gives each bench's time from the spans of its
run logs and the trip trials' own CPU seconds: model 49.5 minutes, trip 47.4, switch 34.9, opamp_trim 28.6,
loop 10.1, opamp_cal 7.1, flow 6.5, thdac 2.0, logic 0.8, the planted faults of the switch's configuration
14.2 and the drawn cells' configuration 1.9. These spans add up to more than the measured CPU time, because
more runs than cores were active for most of the run, so each is an upper bound. The model bench's own count
is 13.7, 13.3 and 13.6 CPU-minutes at tt, ss_cold and ff_hot, and the flow's 2.4. The model bench did the
same work in the run of a3e1df0 and counted 10.2, 9.6 and 10.3 CPU-minutes there, so the machine was about a
third slower in this run.

## Error model

The error model (`lysentrip/model.py`) finds each code's trip from quantities of the blocks, which
`lysentrip/blocks.py` simulates at the corner being signed off: the core with VG swept (V_BE of Q1 at the
balance V(VR) = V(VBE), and how the biasing op-amp's offset moves V_BE and the core current), thdac and the
ladder on the core's balance VG and VC (each bit group's current times R_g, the base current with the
off-leakage of the dumped groups, and each tap's ratio to R_g), and the trim testbench's op-amp (untrimmed
offset in the searched and the held state, and the trim step, at -40, 27 and 125 C). Sixteen mismatch samples
of the threshold path and sixteen of the op-amp, with seeds 1 to 16, give the spreads. A population of
16,000 parts (seed 1) draws each part's threshold path and its two op-amps with the samples' own covariance,
trims PT by the production rule at 27 C after a power-up at 27 C, powers up again at a temperature drawn
from -40 to 125 C, and reads every code's rising trip, and below 0 C also its falling trip, against the code
table. The same draws with both op-amps left at code 0 give the error before calibration. The bench also runs
the trip bench's power-up, production trim and rising trip of the 125 C code on transistors, and prints the
model's nominal part less that trip as `agreement_125_c`.

The model bench writes two tables in its run folder for the datasheet:

| File | Columns |
|---|---|
| `trip_error.csv` | code, table_c, and the 3 sigma bounds of the error before (before_low_c, before_high_c) and after calibration (after_low_c, after_high_c), from the rising edge at 0 C and above and from both edges below |
| `parts.csv` | code, table_c, and the rising error after calibration of each of the first five parts (part_1_c to part_5_c) |

Figures of the model bench in the sign-off run of d8fbe45 (see *Results*), from the model on the schematic's
blocks, except the transistor trip in the agreement. The 3 sigma
terms give the 125 C code's error with the power-up at 27 C or at -40 C, and with the spread of the threshold
path (DAC, mirrors, ladder and PNPs) or of the op-amps alone.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| trip_error_c (codes 0 to 125 C) | -3.01 to 2.21 C | -2.96 to 2.16 C | -3.33 to 2.48 C | trip_error_model, ±1.5 C, missed |
| trip_error_cold_c (codes -40 to 0 C) | -2.19 to 4.14 C | -2.26 to 4.03 C | -2.14 to 4.36 C | trip_error_model_cold, ±2 C, missed |
| trip_error_uncal_c (codes 0 to 125 C, before calibration) | -9.06 to 8.38 C | -8.96 to 8.36 C | -9.27 to 7.97 C | none |
| agreement_125_c | 0.030 C | 0.046 C | 0.290 C | model_agreement, ±0.5 C, met |
| code_step_c | 0.835 C | 0.835 C | 0.831 C | code_step, at most 1 C at tt, met |
| 3 sigma at the 125 C code, power-up at 27 C | 2.07 C | 2.11 C | 2.06 C | |
| 3 sigma at the 125 C code, power-up at -40 C | 3.31 C | 3.34 C | 3.28 C | |
| 3 sigma at the 125 C code, threshold path alone | 1.53 C | 1.53 C | 1.61 C | |
| 3 sigma at the 125 C code, op-amps alone | 1.61 C | 1.64 C | 1.66 C | |
| bench CPU time, its own count | 13.7 min | 13.3 min | 13.6 min | |

At the 125 C code the threshold path and the op-amps take about equal shares. The threshold path's part is a
gain error of V_PTAT against Delta V_BE that the 27 C trim can't take out: the DAC currents times R_g move by
about 0.31 % (1 sigma) against 0.77 % before R_bias and R_g were built from sixteen-fold segments, and what is
left is the mirror of the DAC units against the core's sources and Q1 against Q8 (see the design notes, *Gain
match of the threshold path*). The op-amps' part is the held-code drift of the biasing op-amp. The model's
nominal part lies -0.77 to 1.39 C from the committed code table over -40 to 125 C at tt, and -0.69 C and 0.69
to 1.06 C at the 125 C and -40 C codes, where the trip bench reads -0.72 C and 0.65 to 1.02 C on transistors,
so much of the mean error is the stale table's.

## Layout

![op-amp layout](doc/opamp_layout.png)

The op-amp is drawn by `layout/opamp.tcl` from the PDK's device generators (area 206,200 um2). The base
fingers and both halves of every trim unit share one centroid in one array of pfet_01v8_lvt fingers with
a ring of dummies. The second stage sits beside the output pfets, so OUT is a short local net (9.6 fF of
wiring), and each trim drain bus reaches only the rows that it serves. The swap is drawn by `layout/swap.tcl`
in the same way, pfets in one well above a channel and nfets below it, one device for each switch (area
2,637 um2). Both are extracted with capacitance only, and opamp_cal is signed off on both extracted
netlists. The whole switch still simulates the schematics of both, because the extracted op-amp misses the
search decision in opamp_trim (9.37, 10.18 and 8.76 us at tt, ss_cold and ff_hot on the nominal sample
against 8 us, extracted, from `signoff sim ... opamp_trim --samples 0` runs outside CI on a copy of the
configuration with the op-amp's layout keys): each first-stage node still carries about 1.1 pF of wiring inside the input array (see the
design notes, *Floorplan for the search decision*). With the extracted op-amp and swap in the core loop
after RDY, the loop's phase and gain margins are met at threshold codes 128 and 311 at tt and ss_cold and at
codes 0 and 311 at ff_hot (see the design notes, *Core loop margin at cold codes*).

## Calibration logic

The search (`rtl/cal_fsm.sv`) is clocked by CLK and released from POR_N through two flops. The table gives
its outputs after each rising edge of CLK, counted from the rise of POR_N. Edge 3 leaves reset, so the
four settle cycles end at edge 7. Each decision reads CMP at the edge, 10 us after the trial code that it
judges was set.

| Edges | Step | SEAT | CAL | RDY | Codes |
|---|---|---|---|---|---|
| 1 to 7 | synchroniser, reset and settle | 0 | 1 | 0 | both zero |
| 8 to 14 | search A, the sign at edge 8 and TRIMA[6:0] MSB first from edge 9 | 0 | 1 | 0 | TRIMA on trial |
| 15 to 17 | swap, TRIMA final from edge 15 | 1 | 1 | 0 | TRIMB zero |
| 18 to 24 | search B, in the same order | 1 | 1 | 0 | TRIMB on trial |
| 25 and 26 | swap back, TRIMB final from edge 25 | 0 | 0 | 0 | both held |
| 27 on | ready | 0 | 0 | 1 | both held, also with CLK stopped |

A magnitude bit is kept while CMP keeps the polarity that chose the sign. The logic bench (`benches/logic.sh`,
command bench logic) runs two testbenches. `benches/cal_fsm_bench.sv` runs in Verilator around a model of
both op-amps, whose outputs are the sign of the offset less the trim's correction, with hysteresis, 8 us
after a code change. The half-LSB unit of each model is balanced while its CMPM (CAL and the SEAT level that
searches it) is high, and joins the side of TRIM[7] afterwards. At every edge the testbench checks the
outputs against the table and the trial code against the previous decision, and at the end each code
against its offset: exactly where no trial lies within the hysteresis, and otherwise by a residual within
half a step plus half the hysteresis. Its 996 power-ups, drawn with fixed seeds, hold every code of either
sign near its centre, offsets around each carry from 1 to 128 steps, offsets under one step of either sign,
zero and beyond full scale, a POR_N pulse after every edge of the sequence, and CLK stopped high and low
for 1 ms after RDY. It prints `failures` and the first 20 failed power-ups. `benches/cal_fsm_reset.sv`
runs in Icarus from unknown flops and releases POR_N 10,001 times at 1 ns steps from 5 us before to 5 us
after a rising edge of CLK. It counts every output bit that is x or z at any change and 1 ns after each CLK
edge, prints `unknown_outputs`, and fails unless RDY comes on edge 27 (or 26 when the release meets the edge).

The flow bench (`flow/run.sh`, command bench flow) runs the stock OpenROAD-flow-scripts in `$FLOW_HOME` on
sky130hd, with `flow/config.mk` and `flow/constraint.sdc`, to `finish` and the flow's KLayout DRC, in
`build/flow` or in the bench's run folder. The flow's `make lvs` fails as installed and is not run. The flow
repairs at CORNERS slow (ss_100C_1v60) and fast (ff_n40C_1v95) with a hold margin of 0.1 ns, and the SDC
sets early and late derates of 5%. CLK is constrained at 10 ns rather than its 10 us, so that repair and
slack work on the cells' own delays. OpenROAD then reads the final database with its extracted SPEF at both
corners and prints the worst setup and hold slack, recovery and removal included, and the routing,
antenna and DRC violations summed as `violations`.

Figures of `signoff sim signoff/lysen_trip.toml logic` and `signoff sim signoff/lysen_trip.toml flow` on
commit 3e63bc9:

| Row | Figure | Limit | Value |
|---|---|---|---|
| logic_bench | failures | at most 0 | 0 |
| logic_reset | unknown_outputs | at most 0 | 0 |
| flow_setup_slack | setup_slack_ns | at least 0 ns | 4.104 ns at slow (4.978 at fast) |
| flow_hold_slack | hold_slack_ns | at least 0 ns | 0.110 ns at fast (0.214 at slow), a removal check of the synchronised reset |
| flow_violations | violations | at most 0 | 0 (routing 0, antenna 0, DRC 0) |

The logic bench took 36 CPU-seconds (most of it the C++ build of the testbench) and the flow bench 1.7
CPU-minutes on one core in those runs. The planted fault `tests/faults/trial_not_cleared.patch` keeps the
trial code from the search of A into the search of B, and fails row logic_bench with 869 failures.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| CLK | input | 100 kHz calibration clock, which may stop once RDY is high |
| TH[8:0] | input | threshold code: TH[8:4] is the current DAC code, TH[3:0] the ladder tap |
| PT[5:0] | input | PTAT-trim code, found once at 27 C and 1.8 V and held |
| HOT | output | RDY and CMP, a static gate that follows the die with CLK stopped |
| RDY | output | high once both op-amps are calibrated and the core has settled |

Codes reach from -50 to 135 C. The code table (`tables/code_table.csv`) gives each code's trip temperature
at tt and is written by `make table` from block simulations.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (ptat_core, opamp, swap, thdac, ladder, outbuf, and res_segment, the sixteen-fold resistor segment of R_bias and R_g), the front end `lysen_trip_afe.spice` and the top `lysen_trip.spice` with the search in d_cosim |
| `rtl/cal_fsm.sv` | the calibration search |
| `benches/` | ngspice testbenches: switch, opamp_cal, opamp_trim, loop, thdac, noise (the trip noise for the datasheet, which no row uses, so `make datasheet` runs it), and the logic bench (`logic.sh`) with its Verilator testbench `cal_fsm_bench.sv` and Icarus reset test `cal_fsm_reset.sv` |
| `flow/` | the flow bench `run.sh`, the stock flow's `config.mk` and `constraint.sdc` for the search, and `report.tcl`, which reads slack and violations from the finished flow |
| `lysentrip/trip.py` | the trip bench, a command bench of the sign-off configuration |
| `lysentrip/model.py`, `lysentrip/blocks.py` | the error model and the block simulations that it takes its parameters from, the model bench of the sign-off configuration |
| `lysentrip/` | trip measurement, production trim, code table generator, switch figures, crossings |
| `layout/` | the op-amp's and the swap's layouts as Magic Tcl scripts from the PDK's device generators, their checks and the op-amp's picture |
| `tests/` | pytest cases of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the switch (`lysen_trip.toml`) and of the drawn op-amp and swap (`opamp.toml`), the locked limits and the pending list |
| `doc/` | design review, design notes, the picture of the op-amp's layout, the datasheet (`datasheet.rst` and its plots, written by `datasheet.py`), and the scripts that lay out the README's results (`results_table.py`) and the time of each bench (`bench_times.py`) from a sign-off run |

## Set-up and use

On a fresh machine with the tools below installed:

```
python3 -m pip install numpy scipy pytest matplotlib
make rtl
```

`make sim` (CORNER, TEMP and VDD, by default tt, no second power-up and the corner's supply) powers the
whole switch up on a supply ramp at 27 C and 1.8 V, calibrates it, trims PT at 27 C and 1.8 V, and then
finds both trip points of the 125 C and -40 C codes from each alarm state at the corner's supply, and the
rising trip of the 125 C code at 1.7 and 1.9 V. With TEMP set, the switch is powered up and calibrated
again at TEMP with PT held before the trips are found. It is the trip bench of the sign-off configuration
and took 7.0 minutes of wall time and 9.9 CPU-minutes at tt on three workers in a `signoff sim` run of the
trip bench while other runs shared the machine, 5.2 CPU-minutes of it in 38 trials and most of the rest in the power-up.
`make model` (CORNER, by default tt) runs the model bench outside sign-off, writes `trip_error.csv` and
`parts.csv` in `build/runs/CORNER`, and prints the trip error against the threshold code before and after
calibration with the model's figures.
`make cal` calibrates the whole switch on transistors and prints both 8-bit trim codes and both residual
offsets. `make layout` draws the op-amp and the swap, extracts them with capacitance only, and runs DRC in Magic
and LVS in netgen against `circuits/opamp.spice` and `circuits/swap.spice`. Both are signed off in
`signoff/opamp.toml`, which also simulates opamp_cal on their extracted netlists. The whole switch still
simulates their schematics. `make crossings` runs the shortest benches at the crossings of the specification's ranges,
once and outside CI (see the design notes). `make logic` runs the logic bench in `build/logic` and `make flow`
the flow bench in `build/flow` (see *Calibration logic*). `make datasheet` writes `doc/datasheet.rst` and its
plots from the last sign-off runs in `build/signoff/lysen_trip` and `build/signoff/opamp` (SWITCH_RUN and
OPAMP_RUN name other run folders). It names the runs' commit, HEAD unless COMMIT is given, after checking it
against the inputs that each report lists, and the date of each report unless DATE is given. With SIM set it
reads `signoff sim` folders, which have no report, takes COMMIT as given and marks the sheet as a draft. It
stops without writing when a run, a file or a figure that it needs is missing. No row uses the noise bench,
so the sign-off run leaves it out, and `make datasheet` first runs it at every corner in `build/noise`. The test command, which CI runs, is

```
make test
```

It runs the pytest cases, draws the op-amp, and runs `signoff run` on every configuration in `signoff/`,
which also compares the locked limits with their copies where the lock is present.

## Tools

ngspice 45 with its shared library and XSPICE (d_cosim), Icarus Verilog 13, Verilator 5.046 (or Debian's 5.032, which CI installs) with g++,
Yosys 0.69 with its built-in slang front end, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`,
KLayout 0.30 for the flow's DRC and its Python module for the layout picture, Magic and netgen, Python 3.11
with numpy, scipy, pytest and matplotlib, GNU make and GNU time, the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command
installed on the machine. signoff runs every bench of each configuration at the locked corners
and judges each figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
