"""Each block's shortest bench at the crossings that the specification's ranges allow, run once outside CI."""

import argparse
import concurrent.futures
import re
import sys

from .ngspice import ROOT, Setup, SimulationError, bench_body, kit_header, write_cells

# process, resistor and capacitor corner, supply and temperature
CROSSINGS = {
    "ss_cold_1v9": ("ss", ("high", "high"), 1.9, -40.0),
    "ff_hot_1v7": ("ff", ("low", "low"), 1.7, 125.0),
    "sf_cold": ("sf", ("nom", "typical"), 1.8, -40.0),
    "sf_hot": ("sf", ("nom", "typical"), 1.8, 125.0),
    "fs_cold": ("fs", ("nom", "typical"), 1.8, -40.0),
    "fs_hot": ("fs", ("nom", "typical"), 1.8, 125.0),
    "ff_hot_rc_high": ("ff", ("high", "high"), 1.9, 125.0),
    "ss_cold_rc_low": ("ss", ("low", "low"), 1.7, -40.0),
}
# the shortest bench of each block: core and op-amps in their loop, the op-amp alone, the DAC and ladder
BENCHES = {
    "loop": ["phase_margin_deg", "gain_margin_db", "core_mv", "expected_mv", "vr_vbe_mv"],
    "opamp_trim": ["untrimmed_offset_mv", "step_error_lsb", "decision_ok", "centred_residual_lsb"],
    "thdac": ["leakage_pct", "pt_step_mv", "ratio_drift_pct"],
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def crossing_setup(name):
    process, rescap, vdd, temp = CROSSINGS[name]
    setup = Setup.__new__(Setup)
    setup.signoff = False
    setup.corner, setup.vdd, setup.temp = name, vdd, temp
    setup.folder = ROOT / "build" / "crossings" / name
    setup.folder.mkdir(parents=True, exist_ok=True)
    setup.header = kit_header(process, rescap, temp, vdd)
    setup.cells = write_cells(setup.folder / "cells.spice")
    return setup


def run(crossing, bench):
    setup = crossing_setup(crossing)
    try:
        text = setup.run(bench, f"{bench} at {crossing}", bench_body(ROOT / "benches" / f"{bench}.sp", {}), minutes=30)
    except SimulationError as error:
        return crossing, bench, None, str(error).splitlines()[0]
    found = {}
    for name, value in FIGURE.findall(text):
        if name in BENCHES[bench]:
            found.setdefault(name, []).append(float(value))
    missing = [name for name in BENCHES[bench] if name not in found]
    return crossing, bench, found, f"no {', '.join(missing)} printed" if missing else ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="crossings to run, by default all")
    args = parser.parse_args()
    jobs = [(crossing, bench) for crossing in (args.only or CROSSINGS) for bench in BENCHES]
    failed = 0
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        for crossing, bench, found, problem in pool.map(run, *zip(*jobs)):
            process, (resistor, _), vdd, temp = CROSSINGS[crossing]
            where = f"{crossing} ({process}, res {resistor}, {vdd:g} V, {temp:g} C)"
            figures = ", ".join(f"{name} {' '.join(f'{value:.4g}' for value in values)}"
                                for name, values in (found or {}).items())
            print(f"{where} {bench}: {figures}{'; ' if figures and problem else ''}{problem}", flush=True)
            failed += bool(problem)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
