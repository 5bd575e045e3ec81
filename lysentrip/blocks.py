"""Block simulations behind the error model, at one corner: the core, the threshold DAC with its ladder, and
the op-amp, each without mismatch and over a fixed set of mismatch samples."""

import re
from dataclasses import dataclass

import numpy

from . import measure, spicedata
from .codetable import worker_setup
from .ngspice import ROOT, inline

# nominal temperatures, reaching past the codes' trips at both ends
TEMPERATURES = (-65.0, -40.0, -15.0, 10.0, 27.0, 50.0, 75.0, 100.0, 125.0, 155.0)
# mismatch samples and the op-amp are read at the temperatures of the trim testbench's held codes
SAMPLE_TEMPERATURES = (-40.0, 27.0, 125.0)
TH_BITS = (4, 5, 6, 7, 8)
PT_BITS = (0, 1, 2, 3, 4, 5)
TAPS = 16
VG_STEP = 0.01
# points on either side of the core's balance that its quadratic fit takes
FIT_POINTS = 3
# the threshold path: V_BE of Q1, then each current into the ladder times R_g, then each tap's R_t / R_g
PATH = (["vbe", "base"] + [f"th{bit}" for bit in TH_BITS] + ["hys"] + [f"pt{bit}" for bit in PT_BITS]
        + [f"ratio{tap}" for tap in range(1, TAPS)])
OPAMP = ("search", "use", "step")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BlockError(ValueError):
    """A block simulation that ran but whose result can't be a parameter of the model."""


def sample_setup(setup, name, seed):
    """A run folder whose header draws mismatch sample seed, as the kit's mismatch sections do."""
    copy = worker_setup(setup, name)
    header, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", setup.header)
    header, seeded = re.subn(r"(?m)^(\.option\s+)seed=\d+", rf"\g<1>seed={seed}", header)
    if switched != 1 or seeded != 1:
        raise BlockError("the corner's header has no single MC_MM_SWITCH=0 and .option seed line to draw a sample")
    copy.header = header
    return copy


def core_body(vdd, temperatures):
    """ptat_core with VG from a source, swept at each temperature, so the biasing loop is open."""
    lines = [".option gminsteps=0", "vsupply vdd 0 {vdd}", "vvg vg 0 0.5", "xcore vbe vr vg vc porn vdd 0 ptat_core",
             "btemperature die 0 v=temper", ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(vbe) v(vr) v(xcore.e8) v(vc) v(die)"]
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature:g}", f"dc vvg 0.1 {vdd - 0.8:.3f} {VG_STEP:g}",
                  f"wrdata core_{index}.dat v(vbe) v(vr) v(xcore.e8) v(vc) v(die)"]
    return "\n".join(lines + [".endc"])


def balance(table):
    """The core where V(VR) = V(VBE), and the slopes of V_BE and ln I_core against V(VR) - V(VBE)."""
    vg = spicedata.column(table, "v-sweep")
    vbe = spicedata.column(table, "v(vbe)")
    difference = spicedata.column(table, "v(vr)") - vbe
    core = spicedata.column(table, "v(vr)") - spicedata.column(table, "v(xcore.e8)")
    falls = numpy.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    if falls.size != 1:
        raise BlockError(f"V(VR) - V(VBE) crosses zero {falls.size} times over VG {vg[0]:.2f} to {vg[-1]:.2f} V")
    index = falls[0]
    near = slice(max(index - FIT_POINTS + 1, 0), index + FIT_POINTS + 1)
    if numpy.any(numpy.diff(difference[near]) >= 0) or numpy.any(core[near] <= 0):
        raise BlockError("the core does not move with VG near its balance")

    def at_balance(values):
        fit = numpy.polyfit(difference[near], values[near], 2)
        return fit[2], fit[1]

    vbe_value, kv = at_balance(vbe)
    core_value, slope = at_balance(core)
    return {"vg": measure.crossing(vg, -difference, 0.0), "vc": at_balance(spicedata.column(table, "v(vc)"))[0],
            "vbe": vbe_value, "core": core_value, "kv": kv, "ki": slope / core_value}


def run_core(setup, temperatures, name="core"):
    setup.run(name, f"core with VG swept at {setup.corner}", core_body(setup.vdd, temperatures))
    found = []
    for index, temperature in enumerate(temperatures):
        table = spicedata.read_table(setup.folder / f"core_{index}.dat")
        if numpy.any(numpy.abs(spicedata.column(table, "v(die)") - temperature) > 1e-6):
            raise BlockError(f"{setup.folder / name}.log: sweep {index} did not run at {temperature:g} C")
        found.append(balance(table))
    return found


DUMPS = [f"th{bit}" for bit in TH_BITS] + ["hys"] + [f"pt{bit}" for bit in PT_BITS]


def threshold_body(vdd, points):
    """thdac and ladder on the core's VG and VC at each temperature, every unit dumped, taps probed.

    With every code at zero each bit group's current flows through its dump switch, so one operating point
    gives every group, the base into ITH and the off-leakage into the ladder. Each point starts afresh with
    reset, because Newton from the previous temperature took three times the iterations of source stepping.
    """
    lines = [".option gminsteps=0", "vsupply vdd 0 {vdd}", "vvg vg 0 0.5", "vvc vc 0 0.2",
             "xdac vg vc 0 0 0 0 0 0 0 0 0 0 0 0 ith_dac ifoot_dac vdd 0 thdac",
             "vith ith_dac ith 0", "vifoot ifoot_dac ifoot 0", "xladder ith ifoot 0 0 0 0 vptat vdd 0 ladder",
             "btemperature die 0 v=temper", ".control", "set wr_singlescale", "set wr_vecnames"]
    taps = " ".join(f"v(xladder.tap{tap})" for tap in range(1, TAPS - 1))
    for index, (temperature, vg, vc) in enumerate(points):
        # reset reloads the circuit, so it comes before the temperature and the alters
        lines += ["reset", f"option temp={temperature:g}", f"alter vvg dc = {vg:.9g}", f"alter vvc dc = {vc:.9g}",
                  "op", "let current_ith = i(vith)", "let current_ifoot = i(vifoot)"]
        lines += [f"let dump_{name} = @m.xdac.xdump_{name}.msky130_fd_pr__pfet_01v8[id]" for name in DUMPS]
        dumps = " ".join(f"dump_{name}" for name in DUMPS)
        lines.append(f"wrdata threshold_{index}.dat v(die) v(vg) v(ith) v(ifoot) {taps} current_ith current_ifoot {dumps}")
    return "\n".join(lines + [".endc"])


def read_point(path):
    """The one row of an operating point's wrdata table, by column name."""
    table = spicedata.read_table(path)
    if any(column.size != 1 for column in table.values()):
        raise BlockError(f"{path}: not one operating point")
    return {key: float(column[0]) for key, column in table.items()}


def path_point(values):
    """Currents times R_g and tap ratios from one operating point of thdac and ladder."""
    names = ["current_ith", "current_ifoot", "v(ith)", "v(ifoot)"] + [f"dump_{name}" for name in DUMPS]
    missing = [name for name in names + [f"v(xladder.tap{tap})" for tap in range(1, TAPS - 1)] if name not in values]
    if missing:
        raise BlockError(f"the operating point holds no {', '.join(missing)}")
    ith, ifoot = values["current_ith"], values["current_ifoot"]
    if ith <= 0 or values["v(ifoot)"] <= 0:
        raise BlockError(f"no threshold current into the ladder (I_TH {ith:.3g} A)")
    r_g = values["v(ifoot)"] / (ith + ifoot)
    point = {"base": ith * r_g}
    for name in DUMPS:
        current = values[f"dump_{name}"]
        if current <= 0:
            raise BlockError(f"group {name} carries {current:.3g} A through its dump switch")
        point[name] = current * r_g
    top = [values[f"v(xladder.tap{tap})"] for tap in range(1, TAPS - 1)] + [values["v(ith)"]]
    for tap, voltage in enumerate(top, start=1):
        point[f"ratio{tap}"] = (voltage - values["v(ifoot)"]) / (ith * r_g)
    return point


def run_path(setup, temperatures, name="path"):
    """The threshold path at each temperature: the core's balance, then thdac and ladder at its VG and VC."""
    cores = run_core(setup, temperatures, f"{name}_core")
    points = [(temperature, core["vg"], core["vc"]) for temperature, core in zip(temperatures, cores)]
    setup.run(name, f"threshold DAC and ladder at {setup.corner}", threshold_body(setup.vdd, points))
    rows = []
    for index, (temperature, vg, _) in enumerate(points):
        values = read_point(setup.folder / f"threshold_{index}.dat")
        if abs(values["v(die)"] - temperature) > 1e-6 or abs(values["v(vg)"] - vg) > 1e-6:
            raise BlockError(f"{setup.folder / name}.log: point {index} ran at {values['v(die)']:g} C and VG "
                             f"{values['v(vg)']:.4f} V, not {temperature:g} C and {vg:.4f} V")
        core = cores[index]
        rows.append({"vbe": core["vbe"], "kv": core["kv"], "ki": core["ki"], "core": core["core"],
                     **path_point(values)})
    return {key: numpy.array([row[key] for row in rows]) for key in rows[0]}


def opamp_body(vdd, temperatures):
    """The trim testbench's op-amp and bias, searched state at codes 0 and +-127 and held state at code 0.

    The held state is read with CMPM low and OUT held by the bench servo at the VG level of that temperature,
    as the trim testbench reads its held codes.
    """
    netlist = inline(ROOT / "benches" / "opamp_trim.sp").split("\n.control")[0].splitlines()[1:]
    lines = netlist + [".control"]
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature:g}", "alter eservo gain = 0.1", f"alter vhalf dc = {vdd / 2:g}",
                  f"alter vcmpm dc = {vdd:g}", "alter vsign dc = 0"]
        for name, code in (("zero", 0), ("top", 127), ("bottom", -127)):
            lines += [f"alter vcode dc = {code}", "op", "let offset = -(v(INP) - v(INN))*1000",
                      f'echo "{name}_{index} = $&offset"']
            if code == 0:
                lines += ["let level = v(VG)", 'set level = "$&level"']
        lines += ["alter vcode dc = 0", "alter vcmpm dc = 0", "alter vhalf dc = $level", "op",
                  "let offset = -(v(INP) - v(INN))*1000", "let miss = abs(v(OUT) - $level)",
                  f'echo "use_{index} = $&offset"', f'echo "miss_{index} = $&miss"']
    return "\n".join(lines + [".endc"])


def opamp_offsets(text, count, where):
    """Offsets in mV of the searched and held states at code 0 and the trim step, from the op-amp deck's log."""
    found = dict(PRINTED.findall(text))
    rows = []
    for index in range(count):
        try:
            values = {key: float(found[f"{key}_{index}"]) for key in ("zero", "top", "bottom", "use", "miss")}
        except KeyError as missing:
            raise BlockError(f"{where}: ngspice printed no {missing}") from None
        except ValueError:
            raise BlockError(f"{where}: an offset at point {index} is not a number") from None
        if not all(map(numpy.isfinite, values.values())):
            raise BlockError(f"{where}: an offset at point {index} is not finite")
        if max(abs(values[key]) for key in ("zero", "top", "bottom", "use")) > 50 or values["miss"] > 0.05:
            raise BlockError(f"{where}: the servo left its operating point at point {index}")
        rows.append({"search": values["zero"], "use": values["use"], "step": (values["top"] - values["bottom"]) / 254})
    if min(abs(row["step"]) for row in rows) < 0.01:
        raise BlockError(f"{where}: the trim step is below 0.01 mV")
    return {key: numpy.array([row[key] for row in rows]) for key in OPAMP}


def run_opamp(setup, temperatures, name="opamp"):
    text = setup.run(name, f"op-amp offsets at {setup.corner}", opamp_body(setup.vdd, temperatures))
    return opamp_offsets(text, len(temperatures), f"{setup.folder / name}.log")


@dataclass
class Blocks:
    """Nominal quantities at TEMPERATURES and SAMPLE_TEMPERATURES, and the samples at SAMPLE_TEMPERATURES."""
    corner: str
    path: dict
    path_samples: list
    opamp: dict
    opamp_samples: list


def simulate(setup, path_samples, opamp_samples):
    """Every block at the corner: nominal, then the mismatch samples of the threshold path and of the op-amp,
    with seeds 1, 2 and so on."""
    seeds = list(range(1, max(path_samples, opamp_samples) + 1))
    jobs = [("path", run_path, setup, TEMPERATURES), ("opamp", run_opamp, setup, SAMPLE_TEMPERATURES)]
    jobs += [(f"path_{seed}", run_path, sample_setup(setup, f"path_{seed}", seed), SAMPLE_TEMPERATURES)
             for seed in seeds[:path_samples]]
    jobs += [(f"opamp_{seed}", run_opamp, sample_setup(setup, f"opamp_{seed}", seed), SAMPLE_TEMPERATURES)
             for seed in seeds[:opamp_samples]]
    done = {job[0]: job[1](job[2], job[3], job[0]) for job in jobs}
    return Blocks(setup.corner, done["path"], [done[f"path_{seed}"] for seed in seeds[:path_samples]],
                  done["opamp"], [done[f"opamp_{seed}"] for seed in seeds[:opamp_samples]])
