"""ngspice runs on the IHP SG13G2 kit"""

import os
import re
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_LIMITS = sorted((ROOT / "signoff").glob("*.limits.toml"))
CROSSINGS = ROOT / "benches" / "crossings.toml"
KIT = "ihp-sg13g2"

# Corner settings in the environment of a bench that signoff runs
SETTINGS = {"SIGNOFF_PROCESS": "process", "SIGNOFF_VDD": "vdd", "SIGNOFF_TEMP": "temp",
            "SIGNOFF_RES": "res", "SIGNOFF_CAP": "cap", "SIGNOFF_HBT": "hbt"}
# Names signoff sets beside the corner's own parameters (ndiv is a mode, not a corner setting)
NOT_PARAMETERS = {"SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                  "SIGNOFF_SEED", "SIGNOFF_NDIV"}

LEAF_BLOCKS = ["bias", "dco_core", "coarse_bank", "fine_bank", "dco_buf",
               "qdiv", "tspc_div", "bbpd"]
# The drawn block, simulated as extracted from its layout with its fingers merged (make layout), as
# the sign-off configurations simulate it
DRAWN = {"qdiv": ROOT / "build" / "layout" / "qdiv_merged.spice"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def bench_arguments(parser):
    """The corner, the mode (ndiv) and the run folder of a corner bench, by default as signoff sets them."""
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ndiv", default=os.environ.get("SIGNOFF_NDIV", "32"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))


def child_cpu():
    """CPU seconds of the finished ngspice and other child processes of this bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models").is_dir():
        raise SimulationError(f"the kit {KIT} is not under {pdk_root}")
    return kit


def corners(crossings=True, files=None):
    """Corners of the sign-off limit files, and the passive crossings that only `make crossings` runs.

    A name defined twice must carry the same settings everywhere, so that a bench run by hand
    simulates what signoff would.
    """
    table, origin = {}, {}
    paths = list(SIGNOFF_LIMITS if files is None else files)
    if crossings:
        paths.append(CROSSINGS)
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("corner", []):
                name = spec["name"]
                if name in table and table[name] != spec:
                    raise SimulationError(f"corner {name} differs between {origin[name].name} and {path.name}")
                table[name], origin[name] = spec, path
    return table


def signoff_corner(name, environ=None):
    """The corner that signoff set for this bench, or None when it set another or none."""
    environ = os.environ if environ is None else environ
    if environ.get("SIGNOFF_CORNER") != name:
        return None
    missing = [key for key in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(key)]
    if missing:
        raise SimulationError(f"signoff set corner {name} without {', '.join(missing)}")
    spec = {"name": name}
    for key, field in SETTINGS.items():
        if environ.get(key):
            spec[field] = environ[key]
    spec["params"] = {key[len("SIGNOFF_"):].lower(): value for key, value in sorted(environ.items())
                      if key.startswith("SIGNOFF_") and key not in SETTINGS and key not in NOT_PARAMETERS}

    # Check the numbers here, so that a garbled one never reaches a deck
    for field, value in [("vdd", spec["vdd"]), ("temp", spec["temp"])] + list(spec["params"].items()):
        try:
            float(value)
        except ValueError:
            raise SimulationError(f"signoff set corner {name} with {field} = {value!r}, not a number") from None
    return spec


def corner(name, environ=None):
    """Settings of a corner: those signoff gives the bench, else those of the configuration files."""
    spec = signoff_corner(name, environ)
    if spec is not None:
        return spec
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name}: signoff did not set it for this bench, and no sign-off "
                              f"limit file nor {CROSSINGS.name} defines it; known: {', '.join(table)}")
    return table[name]


def header(name):
    """Model and corner lines, as the sign-off header gives them."""
    spec = corner(name)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = spec["process"]
    passive = {"tt": "typ"}.get(process, None)
    res = spec.get("res", passive or "typ")
    cap = spec.get("cap", passive or "typ")
    hbt = spec.get("hbt", passive or "typ")
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    for key, value in spec.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def block_netlist(names=None):
    """Subcircuits of the leaf blocks, read from blocks/ or for the drawn block from its extraction;
    the core brings the coil's model."""
    parts = []
    for name in LEAF_BLOCKS if names is None else names:
        path = DRAWN.get(name, ROOT / "blocks" / f"{name}.sp")
        if not path.is_file():
            raise SimulationError(f"missing block {path}" + (", which make layout writes" if name in DRAWN else ""))
        parts.append(path.read_text())
        if name == "dco_core":
            parts.append((ROOT / "models" / "coil.sp").read_text())
    return "\n".join(parts)


def context(workdir, corner_name=None, names=None):
    """Header and netlist paths: the sign-off ones when it runs us, else our own."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    name = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    head = workdir / "header.spice"
    head.write_text(header(name))
    cells = workdir / "cells.spice"
    cells.write_text(block_netlist(names))
    return head, cells


def write_spiceinit(workdir):
    kit = kit_root()
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath {kit / 'libs.tech' / 'ngspice' / 'models'} )")
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines) + "\n")


FAILURE = re.compile(r"^\s*Error|failed!|doAnalyses: (?!pause)|singular matrix|[Tt]imestep too small"
                     r"|simulation\(s\) aborted|without convergence|solution failed")
# KLU reports a structurally singular first factorization and then solves the operating point
SOLVER_WARNING = re.compile(r"^\s*Warning: singular matrix:\s+check node \S+\s*$")


def log_problems(log):
    """Lines of an ngspice log that mean a failed run.

    A bare "Warning: singular matrix" is what KLU prints before an operating point that it then
    finds, so it fails a run only together with another failure line.
    """
    problems = [line for line in log.splitlines() if FAILURE.search(line)]
    real = [line for line in problems if not SOLVER_WARNING.match(line)]
    return problems if real else []


def run(deck, workdir, name="run"):
    """Run one deck in batch mode in its own folder and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    path = workdir / f"{name}.cir"
    path.write_text(deck)
    env = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    problems = log_problems(log)
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or log[-2000:]
        raise SimulationError(f"ngspice failed in {workdir / name}.cir:\n{detail}")
    return parse_figures(log)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def table_header(path, line, names):
    """Vector names of a wrdata table from its first line, which must open with time and hold every name."""
    header = line.split()
    if not header or header[0] != "time":
        raise ValueError(f"{path} does not start with a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return header


def bench_folder(bench, corner_name, workdir=None):
    """Run folder of a corner bench, after checking the corner: the one given, else signoff's, else build/."""
    corner(corner_name)
    folder = Path(workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / corner_name)
    print(f"{bench} bench at {corner_name} in {folder}", flush=True)
    return folder


def print_figures(figures, printed):
    """Print each (name, key, scale) entry as name = figures[key] * scale."""
    for name, key, scale in printed:
        print(f"{name} = {figures[key] * scale:.6g}")


def run_deck(path, corner_name, workdir, names=None, extra=""):
    """Run a plain bench deck with the corner header and the blocks put in after its title."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"empty deck {path}")
    body = "\n".join(lines[1:]) + "\n"
    deck = lines[0] + "\n" + header(corner_name) + block_netlist(names) + "\n" + extra + body
    return run(deck, workdir, path.stem)


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir")
    parser.add_argument("--blocks", help="comma-separated leaf blocks to include")
    args = parser.parse_args()
    names = args.blocks.split(",") if args.blocks else None
    workdir = args.workdir or ROOT / "build" / "decks" / f"{Path(args.deck).stem}.{args.corner}"
    print(f"running {args.deck} at {args.corner} in {workdir}", flush=True)
    figures = run_deck(args.deck, args.corner, workdir, names)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
