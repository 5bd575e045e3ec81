"""Batch ngspice runs for the project's command benches, under signoff or by make."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LEAF_CELLS = ["ptat_core", "opamp", "swap", "thdac", "ladder", "outbuf", "res_segment"]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find a valid modelname|unknown subckt|doAnalyses: iteration limit",
                   re.I | re.M)


# process, resistor and capacitor corner, supply and temperature, as the locked corners give them
CORNERS = {"tt": ("tt", ("nom", "typical"), 1.8, 27.0),
           "ss_cold": ("ss", ("high", "high"), 1.7, -40.0),
           "ff_hot": ("ff", ("low", "low"), 1.9, 125.0)}


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def process_of(corner):
    return CORNERS[corner][0]


def kit_header(process, rescap, temp, vdd):
    """The kit's combined models for one corner, as the sign-off tool writes them."""
    level, name = rescap
    combined = KIT / "libs.tech" / "combined"
    rescap_name = f"res_{name}__cap_{name}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap_name}.spice", f"rescap/{rescap_name}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [".option seed=1 reltol=1e-4", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def write_cells(path):
    """An include file of the kit's standard cells and the project's leaf cells."""
    kit_cells = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    path.write_text("".join(f'.include "{cell}"\n' for cell in
                            [kit_cells, *(ROOT / "circuits" / f"{name}.spice" for name in LEAF_CELLS)]))
    return path


class Setup:
    """Models, conditions and the cells, from signoff's environment or, for make, from the kit directly."""

    def __init__(self, corner=None, process=None, temp=None, vdd=None):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner = corner or "tt"
            if self.corner not in CORNERS:
                raise SimulationError(f"no corner {self.corner}; the corners are {', '.join(CORNERS)}")
            process, rescap, corner_vdd, corner_temp = CORNERS[self.corner]
            self.vdd = corner_vdd if vdd is None else vdd
            self.temp = corner_temp if temp is None else temp
            self.folder = ROOT / "build" / "runs" / self.corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = kit_header(process or process_of(self.corner), rescap, self.temp, self.vdd)
            self.cells = write_cells(self.folder / "cells.spice")
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, body):
        """A whole deck: title, models, cells, then the body with the project's own includes inlined and
        $ROOT filled in, since an included netlist can name $ROOT too (the search's d_cosim file)."""
        lines = []
        for line in body.splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                target = Path(words[1].strip('"').replace("$ROOT", str(ROOT)))
                if ROOT in target.resolve().parents:
                    lines += inline(target).splitlines()
                    continue
            lines.append(line)
        text = "\n".join(lines).replace("$ROOT", str(ROOT))
        return "\n".join([f"* {title}", self.header, f'.include "{self.cells}"', text, ".end", ""])

    def run(self, name, title, body, minutes=20):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(title, body))
        environment = dict(os.environ)
        if not self.signoff:
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment, text=True,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
        log.write_text(done.stdout)
        found = ERROR.findall(done.stdout)
        if done.returncode != 0 or found:
            lines = [line for line in done.stdout.splitlines() if ERROR.search(line)][:3]
            raise SimulationError(f"{deck}: ngspice exit {done.returncode}: {' | '.join(lines)}; see {log}")
        return done.stdout


def bench_body(deck, params):
    """A committed bench deck as a body for Setup.run: its own includes inlined, its parameters overridden."""
    deck = Path(deck)
    body = []
    for line in inline(deck).splitlines()[1:]:
        if line.split()[:1] == [".end"]:
            continue
        body.append(line)
    body += [f".param {name}={value:g}" for name, value in params.items()]
    return "\n".join(body)


def inline(path):
    """Text of a deck or netlist with each .include of a project file replaced by that file's text."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip('"').replace("$ROOT", str(ROOT))
            target = Path(target) if target.startswith("/") else (Path(path).parent / target).resolve()
            if ROOT in target.parents:
                lines += inline(target).splitlines()
                continue
        lines.append(line)
    return "\n".join(lines)
