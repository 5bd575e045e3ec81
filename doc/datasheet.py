"""Writes the datasheet (doc/datasheet.rst) and its plots from the last sign-off runs of both configurations."""

import argparse
import csv
import datetime
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT)]

import results_table  # noqa: E402
from lysentrip import spicedata  # noqa: E402

CORNERS = results_table.CORNERS
CONFIGS = {"lysen_trip": "signoff/lysen_trip.toml", "opamp": "signoff/opamp.toml"}
GENERATOR = "doc/datasheet.py (make datasheet)"
SHEET = "datasheet.rst"
LAYOUT_PNG = "opamp_layout.png"
PLOTS = {"trip_error": "datasheet_trip_error.png", "hysteresis": "datasheet_hysteresis.png",
         "power_up": "datasheet_power_up.png", "residual": "datasheet_residual.png"}
TRIP_ERROR_COLUMNS = ["code", "table_c", "before_low_c", "before_high_c", "after_low_c", "after_high_c"]
PARTS = 5
PART_COLUMN = re.compile(r"^part_(\d+)_c$")
RESIDUAL_LIMIT_MV = 0.15
# benches whose figures come from no transistor netlist
OWN_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


class SheetError(RuntimeError):
    """A run, file or section that the sheet needs is missing or can't be read."""


@dataclass
class Row:
    name: str
    about: str
    bench: str
    limit: str
    status: str
    spread: dict
    source: str
    reason: str = ""

    @property
    def measured(self):
        return not self.status.startswith(("not measured", "not run"))


@dataclass
class Run:
    name: str
    folder: Path
    config: Path
    sim: bool
    commit: str
    date: str
    verdict: str = ""
    rows: dict = field(default_factory=dict)

    def describe(self):
        kind = "signoff sim runs" if self.sim else "sign-off run"
        return f"the {kind} of ``{self.config.relative_to(ROOT)}`` at commit {self.commit} of {self.date}"

    def row(self, name):
        if name not in self.rows:
            raise SheetError(f"{self.config}: no row {name}")
        return self.rows[name]

    def point(self, bench, corner, parameter=None):
        """Run folder of one bench at one corner, the one with the smallest value of parameter if it varies."""
        folder = self.folder / "spec" / bench
        if not folder.is_dir():
            raise SheetError(f"{folder}: no run folder of bench {bench}")
        pattern = re.compile(rf"^{corner}(?:_{parameter}_({NUMBER}))?$" if parameter else rf"^{corner}()$")
        found = [(float(match[1] or 0.0), path) for path in folder.iterdir()
                 if path.is_dir() and (match := pattern.match(path.name))]
        if not found:
            raise SheetError(f"{folder}: no run folder at {corner}")
        return min(found)[1]


def read_report(folder, name):
    path = folder / "report.json"
    if not path.is_file():
        raise SheetError(f"{path}: no report; {folder} holds no finished sign-off run "
                         f"(give --sim, or SIM=1 with make, for signoff sim runs)")
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SheetError(f"{path}: not a sign-off report ({error})") from None
    if report.get("name") != name:
        raise SheetError(f"{path}: a run of {report.get('name')!r}, not of {name}")
    if report.get("not_run"):
        raise SheetError(f"{path}: a partial run, which left out {', '.join(report['not_run'])}")
    return report, checks, verdict


def reasons(checks):
    """Why each unmeasured row has no value: the spec check's item for a binding row, its note for a stretch row."""
    found = {}
    spec = checks.get("spec", {})
    for item in spec.get("items", []):
        text = item.get("pending") or item.get("text", "")
        found[item["name"]] = text
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), not measured: (.*)", note)
        if match:
            found[match[1]] = match[2]
    return found


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """The run's values.csv, checked line by line, then each row's values at each corner as results_table reads
    them, and the netlists (schematic, layout or configured) that each row's values come from."""
    used = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise SheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        for number, record in enumerate(reader, start=2):
            if len(record) != len(VALUES_HEADER):
                raise SheetError(f"{path}:{number}: {len(record)} fields, not {len(VALUES_HEADER)}")
            row, where, value, _, netlist = record
            try:
                float(value)
            except ValueError:
                raise SheetError(f"{path}:{number}: {value!r} is not a number") from None
            corner = where.split()[0].rstrip(",") if where.split() else ""
            if corner not in CORNERS:
                raise SheetError(f"{path}:{number}: {where!r} names no corner of the sheet")
            used.setdefault(row, set()).add(netlist)
    return results_table.spreads(path), used


def config_rows(config):
    """Each row of a configuration and of the limits that it includes: (name, about, figure)."""
    settings = tomllib.loads(config.read_text())
    paths = [ROOT / settings["include"]] if "include" in settings else []
    found = []
    for path in paths + [config]:
        found += [(row["name"], row["about"], row["figure"]) for row in tomllib.loads(path.read_text()).get("spec", [])]
    return found, settings


def planned_source(settings, kind, bench):
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    library = settings.get("library", {})
    if "layout" not in library:
        return "schematic"
    if kind == "analog":
        return "extracted"
    return "extracted " + ", ".join(library.get("cells", [])) + ", other blocks schematic"


def source_of(settings, kind, bench, used):
    """Where a row's values come from, by its bench and the netlist that the run names."""
    if bench in OWN_SOURCES or not used:
        return planned_source(settings, kind, bench)
    if used == {"schematic"}:
        return "schematic"
    if used == {"layout"}:
        return "extracted"
    return planned_source(settings, kind, bench)


def load_rows(folder, config, checks, sim):
    """Every row of the configuration with its figure at each corner, status, source and reason."""
    spec = folder / "spec"
    for needed in ("table.md", "values.csv"):
        if not (spec / needed).is_file():
            raise SheetError(f"{spec / needed}: missing from the run")
    try:
        table = results_table.signoff_table(spec / "table.md", config)
    except (ValueError, KeyError) as error:
        raise SheetError(str(error)) from None
    values, used = read_values(spec / "values.csv")
    listed, settings = config_rows(config)
    kind = tomllib.loads((ROOT / settings["include"]).read_text()).get("kind", "") if "include" in settings else ""
    why = reasons(checks)
    rows = {}
    for name, about, figure in listed:
        bench = figure.split(".")[0]
        if name not in table:
            if not sim:
                raise SheetError(f"{spec / 'table.md'}: no line for the row {name} ({about})")
            rows[name] = Row(name, about, bench, "", "not run", {corner: [] for corner in CORNERS},
                             planned_source(settings, kind, bench),
                             "its bench was not run in these runs")
            continue
        entry = table[name]
        spread = {corner: values.get((name, corner), []) for corner in CORNERS}
        measured = any(spread.values())
        if measured == entry["status"].startswith("not measured"):
            raise SheetError(f"{spec}: the row {name} is {entry['status']} in table.md and has "
                             f"{'values' if measured else 'no values'} in values.csv")
        rows[name] = Row(name, about, bench, entry["limit"], entry["status"], spread,
                         source_of(settings, kind, bench, used.get(name, set())), why.get(name, ""))
    return rows


def corner_vdd(config, corner):
    settings = tomllib.loads(config.read_text())
    paths = [ROOT / settings["include"]] if "include" in settings else []
    for path in paths + [config]:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            if entry["name"] == corner:
                return float(entry["vdd"])
    raise SheetError(f"{config}: no corner {corner}")


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True)
    if done.returncode != 0:
        raise SheetError(f"git {' '.join(words)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def check_commit(report, commit):
    """Every tracked file among the run's inputs must be as the commit holds it."""
    tracked = set(git("ls-tree", "-r", "--name-only", commit).decode().splitlines())
    inputs = report.get("inputs", {})
    if not inputs:
        raise SheetError("the report lists no inputs, so its commit can't be checked")
    if not tracked & set(inputs):
        raise SheetError(f"no input of the run is a file of commit {commit}")
    for path, digest in sorted(inputs.items()):
        if path in tracked and hashlib.sha256(git("show", f"{commit}:{path}")).hexdigest() != digest:
            raise SheetError(f"the run's {path} differs from commit {commit}'s; "
                             f"give the run's commit with --commit (COMMIT with make)")


def open_run(name, folder, sim, commit, date):
    config = ROOT / CONFIGS[name]
    folder = Path(folder)
    if not folder.is_dir():
        raise SheetError(f"{folder}: no run of {name}; run signoff run {CONFIGS[name]}, or name the run's folder")
    if sim:
        if not commit:
            raise SheetError("signoff sim runs carry no record of their commit; "
                             "give it with --commit (COMMIT with make)")
        checks, verdict = {}, ""
        stamp = (folder / "spec" / "table.md").stat().st_mtime if (folder / "spec" / "table.md").is_file() else 0
    else:
        report, checks, verdict = read_report(folder, name)
        if commit:
            git("rev-parse", "--verify", f"{commit}^{{commit}}")
        else:
            commit = git("rev-parse", "--short", "HEAD").decode().strip()
        check_commit(report, commit)
        stamp = (folder / "report.json").stat().st_mtime
    date = date or datetime.date.fromtimestamp(stamp).isoformat()
    run = Run(name, folder, config, sim, commit, date, verdict)
    run.rows = load_rows(folder, config, checks, sim)
    return run


def printed(folder):
    """Every 'name = number' line that a bench run printed: its deck's run.log, its post script's post.log or its
    command's command.log."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise SheetError(f"{folder}: no run log")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                found.setdefault(match[1], []).append(float(match[2]))
    return found


def printed_one(figures, name, folder):
    if name not in figures:
        raise SheetError(f"{folder}: the bench printed no {name}")
    return figures[name]


def read_csv(path, columns, gaps=()):
    """Columns of a numeric CSV file by name, every listed column required. Only the columns named in gaps
    may hold nan, where the writer had no value."""
    if not path.is_file():
        raise SheetError(f"{path}: missing from the run")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise SheetError(f"{path}: empty")
        header = [name.strip() for name in header]
        absent = [name for name in columns if name not in header]
        if absent:
            raise SheetError(f"{path}: no column {', '.join(absent)} among {', '.join(header)}")
        rows = []
        for number, record in enumerate(reader, start=2):
            if not record:
                continue
            if len(record) != len(header):
                raise SheetError(f"{path}:{number}: {len(record)} values under {len(header)} names")
            try:
                rows.append([float(word) for word in record])
            except ValueError:
                raise SheetError(f"{path}:{number}: not a number in {record}") from None
    if not rows:
        raise SheetError(f"{path}: no data rows")
    table = numpy.array(rows)
    allowed = numpy.array([name in gaps for name in header])
    if not numpy.all(numpy.isfinite(table) | (numpy.isnan(table) & allowed)):
        raise SheetError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(header)}


def read_trip_error(path):
    """Bounds of each code's error; a bound is nan where a part's trip lies outside the model's temperatures."""
    table = read_csv(path, TRIP_ERROR_COLUMNS, gaps=TRIP_ERROR_COLUMNS[2:])
    if numpy.any(numpy.diff(table["code"]) <= 0):
        raise SheetError(f"{path}: the codes do not rise")
    for stage in ("before", "after"):
        if numpy.any(table[f"{stage}_low_c"] > table[f"{stage}_high_c"]):
            raise SheetError(f"{path}: a {stage}-calibration low bound lies above its high bound")
    return table


def read_parts(path, codes):
    """After-calibration error of the first parts at every code, from the columns part_1_c, part_2_c and on."""
    table = read_csv(path, ["code"])
    numbered = sorted((int(match[1]), name) for name in table if (match := PART_COLUMN.match(name)))
    if not numbered:
        raise SheetError(f"{path}: no column part_1_c, part_2_c and on")
    if not numpy.array_equal(table["code"], codes):
        raise SheetError(f"{path}: its codes are not those of trip_error.csv")
    return {f"part {number}": table[name] for number, name in numbered[:PARTS]}


def error_bounds(table, low, high):
    """Widest bounds over the codes whose table temperature lies from low to high."""
    inside = (table["table_c"] >= low) & (table["table_c"] <= high)
    if not inside.any():
        raise SheetError(f"no code of trip_error.csv lies from {low:g} to {high:g} C")
    bounds = {}
    for stage in ("before", "after"):
        low_bounds, high_bounds = table[f"{stage}_low_c"][inside], table[f"{stage}_high_c"][inside]
        if numpy.isnan(low_bounds).any() or numpy.isnan(high_bounds).any():
            raise SheetError(f"trip_error.csv: a {stage}-calibration bound from {low:g} to {high:g} C is nan")
        bounds[stage] = (float(low_bounds.min()), float(high_bounds.max()))
    return bounds


def read_trials(path, code, vdd):
    """Trials at one code and supply with the comparator input read (not the swapped threshold trials)."""
    table = read_csv(path, ["code", "vdd", "seat", "temperature_c", "hot", "toggled", "reading_mv"])
    keep = (table["code"] == code) & (numpy.abs(table["vdd"] - vdd) < 1e-6) & (table["seat"] == 0)
    if not keep.any():
        raise SheetError(f"{path}: no trial at code {code:g} and {vdd:g} V")
    return {name: values[keep] for name, values in table.items()}


def trim_codes(table, side, vdd):
    names = [f"v(xdut.lt{side}{bit})" for bit in range(8)]
    return sum((spicedata.column(table, name) > vdd / 2).astype(int) << bit for bit, name in enumerate(names))


def signed(code):
    """Sign-magnitude trim code as a signed number of steps, bit 7 the sign."""
    return numpy.where(code >= 128, -(code - 128), code)


def png(figure, title):
    """A small PNG: rendered at a low resolution and reduced to a palette of 64 colours."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    pyplot.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Description", f"generated by {GENERATOR}: {title}")
    out = io.BytesIO()
    image.save(out, format="PNG", optimize=True, pnginfo=info)
    return out.getvalue()


def plot_trip_error(table, parts, corner):
    codes, temperatures = table["code"], table["table_c"]
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    top.fill_between(codes, table["before_low_c"], table["before_high_c"], color="0.75")
    top.set_ylabel("before (C)")
    top.set_title(f"trip error against threshold code, 3 sigma bounds, model at {corner}", fontsize=9)
    bottom.fill_between(codes, table["after_low_c"], table["after_high_c"], color="C0", alpha=0.3,
                        label="3 sigma bounds")
    for index, error in enumerate(parts.values()):
        bottom.plot(codes, error, linewidth=0.7, color=f"C{index + 1}",
                    label=f"first {len(parts)} parts" if index == 0 else None)
    # the specification's bounds: 1.5 C for codes from 0 to 125 C, 2 C below, none above
    limit = numpy.where(temperatures < 0, 2.0, numpy.where(temperatures <= 125, 1.5, numpy.nan))
    for sign in (-1, 1):
        bottom.plot(codes, sign * limit, color="0.3", linestyle="--", linewidth=0.8,
                    label="specification" if sign > 0 else None)
    bottom.set_ylabel("after (C)")
    bottom.set_xlabel("threshold code")
    bottom.legend(fontsize=7, loc="upper right")
    order = numpy.argsort(temperatures)
    to_temperature = lambda code: numpy.interp(code, codes, temperatures)
    to_code = lambda temperature: numpy.interp(temperature, temperatures[order], codes[order])
    upper = top.secondary_xaxis("top", functions=(to_temperature, to_code))
    upper.set_xticks(numpy.arange(numpy.ceil(temperatures.min() / 20) * 20, temperatures.max() + 1e-9, 20))
    upper.set_xlabel("table temperature (C)", fontsize=8)
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    return figure


def plot_hysteresis(trials, rise, fall, code, source):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for level, colour, words in ((0, "C0", "HOT low"), (1, "C3", "HOT high")):
        on = trials["hot"] == level
        order = numpy.argsort(trials["temperature_c"][on])
        axes.plot(trials["temperature_c"][on][order], trials["reading_mv"][on][order], "o-", color=colour,
                  markersize=3, linewidth=0.8, label=f"trials ending with {words}")
    axes.axvline(rise, color="C0", linestyle="--", linewidth=0.8, label=f"rising trip {rise:.2f} C")
    axes.axvline(fall, color="C3", linestyle="--", linewidth=0.8, label=f"falling trip {fall:.2f} C")
    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("V(VPTAT) - V(VBE) (mV)")
    axes.set_title(f"comparator input at code {code:.0f} on each alarm level, {source} at tt", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def plot_power_up(table, vdd, source):
    time = spicedata.column(table, "time") * 1e6
    core = (spicedata.column(table, "v(xdut.xafe.vr)") - spicedata.column(table, "v(xdut.xafe.xcore.e8)")) * 1e3
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 5.0))
    top.plot(time, spicedata.column(table, "v(vdd)"), label="VDD")
    top.plot(time, spicedata.column(table, "v(rdy)"), label="RDY")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    middle.plot(time, core, color="C2")
    middle.set_ylabel("V(R_bias) (mV)")
    bottom.step(time, signed(trim_codes(table, "a", vdd)), where="post", label="TRIMA")
    bottom.step(time, signed(trim_codes(table, "b", vdd)), where="post", label="TRIMB")
    bottom.set_ylabel("trim code (steps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="lower right")
    for axes in (top, middle, bottom):
        axes.grid(linewidth=0.3)
    top.set_title(f"power-up to RDY, {source} at tt", fontsize=9)
    figure.tight_layout()
    return figure


def plot_residual(samples, extracted, sources):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2))
    labels = {"samples": f"mismatch samples, {sources[0]}", "nominal": f"nominal sample, {sources[1]}"}
    for index, corner in enumerate(CORNERS):
        values = samples.get(corner, [])
        if values:
            axes.plot(numpy.full(len(values), index) + numpy.linspace(-0.2, 0.2, len(values)), values, "o",
                      markersize=3, color="C0", label=labels.pop("samples", None))
        if corner in extracted:
            axes.plot([index], [extracted[corner]], "D", color="C3", markersize=5, label=labels.pop("nominal", None))
    for bar in (-RESIDUAL_LIMIT_MV, RESIDUAL_LIMIT_MV):
        axes.axhline(bar, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("residual offset (mV)")
    axes.set_title("residual offset after calibration, opamp_cal", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def ran_benches(run):
    """Each bench of a run folder with the corners of its runs, for example 'trip at tt'."""
    words = []
    for bench in sorted(path for path in (run.folder / "spec").iterdir() if path.is_dir()):
        names = [point.name for point in bench.iterdir() if point.is_dir()]
        found = [corner for corner in CORNERS if any(name == corner or name.startswith(corner + "_") for name in names)]
        words.append(f"{bench.name} at {', '.join(found) or 'no corner'}")
    return ", ".join(words)


def not_measured(row):
    stretch = ", stretch row" if "(stretch)" in row.status else ""
    return "not measured" + (f" ({row.reason})" if row.reason else "") + stretch


def listing(values, unit, digits=3):
    """'a, b and c unit at tt, ss_cold and ff_hot' for the corners that have a value."""
    corners = [corner for corner in CORNERS if corner in values]
    numbers = [f"{values[corner]:.{digits}g}" for corner in corners]
    join = lambda words: words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return f"{join(numbers)} {unit} at {join(corners)}"


def rst_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for cells in [header] + lines:
        text.append("   * - " + (cells[0] or " "))
        text += [f"     - {cell or ' '}" for cell in cells[1:]]
    return "\n".join(text)


def rows_table(run):
    lines = []
    for row in run.rows.values():
        spread = [results_table.spread_text(row.spread[corner]) for corner in CORNERS]
        status = row.status if row.measured else not_measured(row) if row.status.startswith("not measured") \
            else f"not run ({row.reason})"
        lines.append([row.name, row.limit, *spread, row.source, status])
    return rst_table(["Row", "Limit", *CORNERS, "From", "Sign-off"], lines, [16, 14, 12, 12, 12, 10, 24])


def figure_block(name, caption):
    return f".. figure:: {name}\n   :width: 100%\n\n   {caption}"


def run_paragraph(run, what):
    verdict = f" It ended SIGNOFF {run.verdict}." if run.verdict else " These are not a sign-off."
    return f"{what} come from {run.describe()}.{verdict}"


class Sheet:
    """The datasheet's text and plots, built whole before anything is written."""

    def __init__(self, switch_run, opamp_run):
        self.switch, self.opamp = switch_run, opamp_run
        self.plots = {}
        self.quotes = []
        self.figures = []

    def points(self, bench, parameter=None):
        """Run folder of a bench at each corner. Each corner is needed, except in signoff sim runs."""
        found = {}
        for corner in CORNERS:
            try:
                found[corner] = self.switch.point(bench, corner, parameter)
            except SheetError:
                if not self.switch.sim:
                    raise
        return found

    def model_section(self):
        row = self.switch.row("trip_error_model")
        if not row.measured:
            self.quotes.append(f"Trip error over the mismatch population, after calibration with a power-up at 27 C "
                               f"and with one at any temperature from -40 to 125 C, and the error before calibration: "
                               f"{not_measured(row)}.")
            self.figures.append(("trip_error", f"Trip error against threshold code (model): {not_measured(row)}."))
            return
        points = self.points("model")
        if "tt" not in points:
            raise SheetError(f"{self.switch.folder}: the model bench has no run at tt")
        tables = {corner: read_trip_error(point / "trip_error.csv") for corner, point in points.items()}
        figures = {corner: printed(point) for corner, point in points.items()}
        table = tables["tt"]
        parts = read_parts(points["tt"] / "parts.csv", table["code"])

        after = {}
        for corner in points:
            values = printed_one(figures[corner], "trip_error_c", points[corner])
            cold = printed_one(figures[corner], "trip_error_cold_c", points[corner])
            after[corner] = (f"{min(values):.2f} to {max(values):.2f} C for codes 0 to 125 C and "
                             f"{min(cold):.2f} to {max(cold):.2f} C below at {corner}")
        at_27 = {corner: (max(figures[corner]["budget_125_powerup_27_c"]),
                          max(figures[corner]["budget_125_powerup_m40_c"])) for corner in points
                 if "budget_125_powerup_27_c" in figures[corner] and "budget_125_powerup_m40_c" in figures[corner]}
        if at_27:
            words = "; ".join(f"{cool:.2f} C after a power-up at 27 C and {cold:.2f} C after one at -40 C at {corner}"
                              for corner, (cool, cold) in at_27.items())
            first = (f"At the 125 C code its 3 sigma spread is {words} (budget_125_powerup_27_c and "
                     f"budget_125_powerup_m40_c).")
        else:
            first = ("The model bench prints no separate figure for a power-up at 27 C: its population draws the "
                     "power-up temperature from -40 to 125 C.")
        self.quotes.append(
            f"Trip error over the mismatch population after calibration and the PTAT trim at 27 C (model, 3 sigma "
            f"bounds). {first} With a power-up at any temperature from -40 to 125 C it lies from "
            f"{'; '.join(after.values())} (trip_error_c and trip_error_cold_c).")
        before = []
        for corner, one in tables.items():
            inside, below = error_bounds(one, 0.0, 125.0)["before"], error_bounds(one, -40.0, 0.0)["before"]
            before.append(f"{inside[0]:.2f} to {inside[1]:.2f} C for codes 0 to 125 C and {below[0]:.2f} to "
                          f"{below[1]:.2f} C from -40 to 0 C at {corner}")
        self.quotes.append(f"Trip error before calibration, with both op-amps untrimmed (model, 3 sigma bounds from "
                           f"trip_error.csv): {'; '.join(before)}.")
        self.plots["trip_error"] = png(plot_trip_error(table, parts, "tt"), "trip error against threshold code")
        self.figures.append(("trip_error", f"Trip error against threshold code before and after calibration, "
                                           f"3 sigma bounds and the first {len(parts)} parts, from the model bench "
                                           f"at tt of {self.switch.describe()} (model)."))

    def noise_section(self, folder, commit):
        """Trip noise from signoff sim runs of the noise bench, which no row of the sign-off run uses."""
        noise = {}
        for corner in CORNERS:
            point = folder / "spec" / "noise" / corner
            if not point.is_dir():
                raise SheetError(f"{point}: no run of the noise bench at {corner}")
            noise[corner] = max(printed_one(printed(point), "trip_noise_c_rms", point))
        self.quotes.append(f"Trip noise at the code nearest each corner's temperature: {listing(noise, 'C rms')} "
                           f"(noise bench, signoff sim runs at commit {commit}, schematic). This is an estimate "
                           f"from .noise, because ngspice has no periodic noise analysis: the input-referred "
                           f"noise of the whole front end at the comparator's input, held at its threshold by a "
                           f"slow servo, weighted by the comparator's own open-loop response from 1 Hz, and "
                           f"divided by the sensitivity at the trip.")

    def switch_section(self):
        function = self.switch.row("function_tt")
        if not function.measured:
            self.quotes.append(f"Settling after a code change and supply current: {not_measured(function)}.")
            self.figures.append(("power_up", f"Power-up to RDY ({function.source}): {not_measured(function)}."))
            return
        settle, current = {}, {}
        for corner, folder in self.points("switch", "ramp_us").items():
            figures = printed(folder)
            settle[corner] = max(printed_one(figures, "code_settle_us", folder))
            if corner in ("tt", "ff_hot"):
                current[corner] = max(printed_one(figures, "idd_ua", folder))
        self.quotes.append(f"Settling after a threshold code change, core within 1 % and HOT at its last edge "
                           f"(switch bench code_settle_us, {function.source}, shortest ramp): "
                           f"{listing(settle, 'us')}.")
        supply = self.switch.row("supply_current")
        tt = f"{max(supply.spread['tt']):.3g} uA" if supply.measured and supply.spread["tt"] else not_measured(supply)
        extra = f" At ff_hot it is {current['ff_hot']:.3g} uA, for information." if "ff_hot" in current else ""
        self.quotes.append(f"Supply current after calibration at the largest DAC code (switch bench idd_ua, "
                           f"{function.source}): {tt} at tt and 27 C, against the specification's 20 uA.{extra}")

        folder = self.switch.point("switch", "tt", "ramp_us")
        try:
            table = spicedata.read_table(folder / "switch.dat")
        except spicedata.DataError as error:
            raise SheetError(str(error)) from None
        vdd = float(spicedata.column(table, "v(vdd)")[-1])
        self.plots["power_up"] = png(plot_power_up(table, vdd, function.source), "power-up to RDY")
        self.figures.append(("power_up", f"Power-up to RDY at tt on a {folder.name.split('_')[-1]} us ramp "
                                         f"(run folder {folder.name}): VDD, RDY, the core drop V(R_bias) and both "
                                         f"trim codes as signed steps, from the switch bench of "
                                         f"{self.switch.describe()} ({function.source})."))

    def trip_section(self):
        row = self.switch.row("hysteresis_125")
        if not row.measured:
            self.figures.append(("hysteresis", f"Hysteresis loop at the 125 C code ({row.source}): "
                                               f"{not_measured(row)}."))
            return
        from lysentrip import codetable
        folder = self.switch.point("trip", "tt")
        figures = printed(folder)
        code = printed_one(figures, "code_125", folder)[0]
        error = printed_one(figures, "error_125_c", folder)[0]
        hysteresis = printed_one(figures, "hysteresis_125_c", folder)[0]
        try:
            table, _ = codetable.read()
        except spicedata.DataError as failure:
            raise SheetError(str(failure)) from None
        if int(code) not in table:
            raise SheetError(f"code {code:g} that the trip bench printed is not in the code table")
        rise = table[int(code)] + error
        fall = rise - hysteresis
        vdd = corner_vdd(self.switch.config, "tt")
        trials = read_trials(folder / "125" / "trials.csv", code, vdd)
        self.plots["hysteresis"] = png(plot_hysteresis(trials, rise, fall, code, row.source), "hysteresis loop")
        self.figures.append(("hysteresis", f"Hysteresis loop at the 125 C code ({code:.0f}) at tt: the comparator "
                                           f"input of every trial on each alarm level, with the rising and falling "
                                           f"trips ({hysteresis:.2f} C apart), from the trip bench of "
                                           f"{self.switch.describe()} ({row.source})."))

    def residual_section(self):
        row = self.switch.row("residual_offset_mismatch")
        if not row.measured:
            self.figures.append(("residual", f"Residual offsets over mismatch ({row.source}): {not_measured(row)}."))
            return
        samples = {corner: values for corner, values in row.spread.items() if values}
        extracted = {}
        nominal = self.opamp.row("residual_offset")
        if nominal.measured:
            extracted = {corner: values[0] for corner, values in nominal.spread.items() if len(values) == 1}
        figure = plot_residual(samples, extracted, (row.source, nominal.source))
        self.plots["residual"] = png(figure, "residual offsets over mismatch")
        counts = ", ".join(f"{len(samples[corner])} at {corner}" for corner in CORNERS if corner in samples)
        words = f"; the drawn op-amp's row was {not_measured(nominal)}"
        if extracted:
            words = f" and the nominal sample of the drawn op-amp from {self.opamp.describe()} ({nominal.source})"
        self.figures.append(("residual", f"Residual offset after calibration over the mismatch samples of opamp_cal "
                                         f"({counts}) from {self.switch.describe()} ({row.source}){words}, "
                                         f"with the specification's limit of ±{RESIDUAL_LIMIT_MV} mV."))

    def text(self):
        layout = HERE / LAYOUT_PNG
        if not layout.is_file():
            raise SheetError(f"{layout}: no picture of the op-amp's layout; run make layout_png")
        draft = self.switch.sim or self.opamp.sim
        lines = [f".. generated by {GENERATOR} from the runs that it names; edit the script, not this file", "",
                 "lysen-trip datasheet", "====================", ""]
        if draft:
            made = "; ".join(f"{run.config.relative_to(ROOT)}: {ran_benches(run)}" for run in (self.switch, self.opamp)
                             if run.sim)
            lines += [".. note::", "",
                      f"   This is a draft made from signoff sim runs, not from a sign-off run, and it holds only "
                      f"the benches and corners that those runs made ({made}).", ""]
        lines += [
            "lysen-trip is a programmable over- and under-temperature switch for SKY130, designed at transistor "
            "level. It compares the V_BE of a substrate PNP with a programmable PTAT voltage and raises the "
            "one-bit alarm HOT when the die is above the threshold set on TH. A cold alarm is the same comparison "
            "with a cold threshold code, read as HOT low. At every power-up both op-amps of the front end trim "
            "their own offsets by a binary search on the polarity of their own output, and the PTAT trim is a "
            "production step at 27 C and 1.8 V whose code is held on PT.", "",
            "Pins", "----", "",
            rst_table(["Pin", "Direction", "Function"], [
                ["VDD, VSS", "supply", "1.7 to 1.9 V"],
                ["CLK", "input", "100 kHz calibration clock, which may stop once RDY is high"],
                ["TH[8:0]", "input", "threshold code: TH[8:4] is the current DAC code, TH[3:0] the ladder tap. "
                                     "Codes reach from -50 to 135 C"],
                ["PT[5:0]", "input", "PTAT-trim code, found once at 27 C and 1.8 V and held"],
                ["HOT", "output", "RDY and the comparator output, a static gate that follows the die with CLK "
                                  "stopped"],
                ["RDY", "output", "high once both op-amps are calibrated and the core has settled"]], [12, 12, 76]),
            "", "Operating conditions", "--------------------", "",
            rst_table(["Condition", "Range"], [
                ["Supply VDD", "1.7 to 1.9 V"],
                ["Die temperature", "-40 to 125 C"],
                ["CLK", "100 kHz during calibration"],
                ["PTAT trim", "once, at 27 C and 1.8 V"]], [40, 60]),
            "", "Corners are tt at 1.8 V and 27 C, ss_cold (slow, high R and C) at 1.7 V and -40 C, and ff_hot "
            "(fast, low R and C) at 1.9 V and 125 C.", "",
            "Calibration", "-----------", "",
            "POR_N rises once the PTAT core has started, and the search leaves reset through a two-flop "
            "synchroniser. After four settling cycles of CLK, op-amp A is searched with its inputs shorted to VBE "
            "while B biases the core: first the sign at code zero, then the magnitude from its MSB, one decision a "
            "cycle on the polarity of the comparator output. The op-amps then swap for two cycles, B is searched "
            "while A biases, and after a swap back B biases the core and A compares VPTAT with VBE. RDY is then "
            "asserted, and HOT follows the comparator. Each trim code is sign-magnitude (TRIM[7] the sign) with a "
            "step of about 0.1 mV at 27 C.", "",
            "Results", "-------", "",
            run_paragraph(self.switch, "The rows of the switch"), "",
            rows_table(self.switch), "",
            run_paragraph(self.opamp, "The rows of the drawn op-amp and swap"), "",
            rows_table(self.opamp), "",
            "For rows judged on 3 sigma over the mismatch samples the corner columns give the bounds of the mean "
            "plus or minus 3 sigma, and for the other rows the least and the greatest value printed at that "
            "corner. The column From says whether a figure comes from the model, the schematic or an extracted "
            "layout.", "",
            "Other figures", "-------------", "",
            f"The figures below come from the benches of {self.switch.describe()}.", ""]
        lines += [f"- {quote}" for quote in self.quotes]
        lines += ["", "Plots", "-----", ""]
        for key, caption in self.figures:
            if key in self.plots:
                lines += [figure_block(PLOTS[key], caption), ""]
            else:
                lines += [caption, ""]
        lines += [figure_block(LAYOUT_PNG, "The drawn op-amp with its reconfigurable pair and its ring of dummies "
                                           "(layout). The picture is the committed one that make layout_png "
                                           "draws from layout/opamp.tcl, not a product of the runs above."), ""]
        return "\n".join(lines)


def build(switch_run, opamp_run, noise_run, noise_commit):
    sheet = Sheet(switch_run, opamp_run)
    sheet.model_section()
    sheet.noise_section(noise_run, noise_commit)
    sheet.switch_section()
    sheet.trip_section()
    sheet.residual_section()
    return sheet.text(), sheet.plots


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--switch-run", default=str(ROOT / "build/signoff/lysen_trip"),
                        help="run folder of signoff/lysen_trip.toml")
    parser.add_argument("--opamp-run", default=str(ROOT / "build/signoff/opamp"),
                        help="run folder of signoff/opamp.toml")
    parser.add_argument("--commit", help="commit of the runs, by default HEAD, checked against each report's inputs")
    parser.add_argument("--date", help="date of the runs, by default that of each report")
    parser.add_argument("--sim", action="store_true",
                        help="the folders hold signoff sim runs, which have no report: the sheet is a draft")
    parser.add_argument("--noise-run", default=str(ROOT / "build/noise"),
                        help="signoff sim runs of the noise bench at every corner")
    parser.add_argument("--noise-commit", help="commit of the noise runs, by default HEAD")
    parser.add_argument("--out", default=str(HERE), help="folder of the sheet and its plots")
    args = parser.parse_args(argv)
    try:
        switch_run = open_run("lysen_trip", args.switch_run, args.sim, args.commit, args.date)
        opamp_run = open_run("opamp", args.opamp_run, args.sim, args.commit, args.date)
        noise_commit = args.noise_commit or git("rev-parse", "--short", "HEAD").decode().strip()
        text, plots = build(switch_run, opamp_run, Path(args.noise_run), noise_commit)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    for key, name in PLOTS.items():
        if key in plots:
            (out / name).write_bytes(plots[key])
        else:
            (out / name).unlink(missing_ok=True)
    (out / SHEET).write_text(text + "\n")
    for key in plots:
        print(f"{out / PLOTS[key]}: {len(plots[key]) / 1000:.0f} kB")
    print(f"{out / SHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
