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

@RESULTS@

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
