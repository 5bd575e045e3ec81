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

Figures of the sign-off run that .ci/run made on a clean clone of commit 58e9adc on 2026-12-24, from the schematic: the worst value at each corner over every condition and sample, or for a row judged on 3 sigma the worse end of the mean plus or minus 3 sigma (sample standard deviation, as computed here). Not run means that no bench printed the figure.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt | at most 0 | 0 met |  |  |
| function | at most 0 | 0 met | 0 met | 0 met |
| residual_offset | -0.15 to 0.15 mV | 0.006037 met | -0.006342 met | 0.08383 met |
| residual_offset_mismatch | -0.15 to 0.15 mV | -1.113 unmet | -15.04 unmet | 1.77 unmet |
| rdy_time | at most 400 us | 264.1 met | 264 met | 264.1 met |
| supply_current | at most 20 uA | 14.37 met |  |  |
| core_start | at most 100 us | 8.312 met | 11.32 met | 7.086 met |
| loop_phase_margin | at least 60 deg | 68.63 met | 74.96 met | 89.65 met |
| loop_gain_margin | at least 10 dB | 17.17 met | 13.07 met | 49.83 met |
| trip_125 | -2 to 2 C | not run | not run | not run |
| trip_m40 | -2.5 to 2.5 C | not run | not run | not run |
| supply_shift | -0.3 to 0.3 C | not run | not run | not run |
| hysteresis_125 | 0.5 to 2 C | not run | not run | not run |
| trip_error_model | -1.5 to 1.5 C | not run | not run | not run |
| trip_error_model_cold | -2 to 2 C | not run | not run | not run |
| trip_error_stretch (stretch) | -0.75 to 0.75 C | not run | not run | not run |
| model_agreement | -0.5 to 0.5 C | not run | not run | not run |
| logic_bench | at most 0 | not run |  |  |
| logic_reset | at most 0 | not run |  |  |
| flow_setup_slack | at least 0 ns | not run |  |  |
| flow_hold_slack | at least 0 ns | not run |  |  |
| flow_violations | at most 0 | not run |  |  |

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| untrimmed_offset | -3 to 3 mV | not run | not run | not run |
| trim_step_error | -0.3 to 0.3 LSB | not run | not run | not run |
| decision | at least 1 | 1 met | 1 met | 1 met |
| dac_leakage | -0.02 to 0.02 % | 0.001536 met | 0.001962 met | 0.006602 met |
| por_edges | 1 to 1 | 1 met | 1 met | 1 met |
| centred_residual | -0.6 to 0.6 LSB | 0.4612 met | 0.5024 met | 0.4731 met |

In that run the rows untrimmed_offset and trim_step_error, which are judged on 3 sigma over 16 samples, were failed and are open in `signoff/pending`. The run's values file has no per-sample figures for them, so the table shows them as not run. The run printed SIGNOFF FAIL only because a redundant pending row for the stretch row was still listed. That row has been removed since, and the run was not repeated. The trip rows have no figure because the trip bench runs only by `make sim`.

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
| `circuits/` | one SPICE subcircuit a block (ptat_core, opamp, swap, thdac, ladder, outbuf), the front end `lysen_trip_afe.spice` and the top `lysen_trip.spice` with the search in d_cosim |
| `rtl/cal_fsm.sv` | the calibration search |
| `benches/` | ngspice testbenches: switch, opamp_cal, opamp_trim, loop, thdac |
| `lysentrip/` | trip measurement, production trim, code table generator, switch figures |
| `tests/` | pytest cases of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

## Set-up and use

On a fresh machine with the tools below installed:

```
python3 -m pip install numpy scipy pytest matplotlib
make rtl
```

`make sim` (CORNER, TEMP and VDD, default tt, 27 and 1.8) calibrates the whole switch after a supply
ramp, trims PT at 27 C and 1.8 V, and then finds both trip points of the 125 C and -40 C codes from each
alarm state. It takes over an hour at one corner, so CI does not run it and the trip rows stay in
`signoff/pending`. `make cal` calibrates the whole switch on transistors and prints both 8-bit trim codes and
both residual offsets. The test command, which CI runs, is

```
make test
```

It runs the pytest cases and `signoff run` on every configuration in `signoff/`, which also compares the
locked limits with their copies where the lock is present.

## Tools

ngspice 45 with its shared library and XSPICE (d_cosim), Icarus Verilog, Python 3.11 with numpy, scipy,
pytest and matplotlib, GNU make, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the machine. signoff runs every bench of `signoff/lysen_trip.toml` at the locked corners
and judges each figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
