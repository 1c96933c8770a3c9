"""Tank bench against the series-impedance relation"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bluetank import spice

DECK = spice.ROOT / "benches" / "tank.sp"
CORE = spice.ROOT / "blocks" / "dco_core.sp"
SCALES = [0.25, 0.5, 1.0, 2.0, 4.0]
ON_FREQUENCY = 4.0e9
OFF_FREQUENCY = 3.0e9
SWITCH_KEYS = ["w", "l", "ng", "ad", "as", "pd", "ps"]
LOW_LEVEL = {
    "lowtop": r"^xrslt\s+vdd\s+swlow\s+vss\s+rhigh\s+(.*)$",
    "lowbottom": r"^xrslb\s+swlow\s+swlowf\s+vss\s+rhigh\s+(.*)$",
    "lowfoot": r"^xswlowsw\s+swlowf\s+en\s+vss\s+vss\s+sg13_lv_nmos\s+(.*)$",
    "lowbypass": r"^xcsl\s+swlow\s+vss\s+cap_cmim\s+(.*)$",
}


def core_sizes(text):
    """Coil values and band switch size as the core instantiates them."""
    coil = re.search(r"^xcoil\s+p\s+n\s+ca\s+cb\s+vcc\s+vss\s+coil\s+(.*)$", text, re.M)
    switch = re.search(r"^xsw\s+ca\s+swg\s+cb\s+vcc\s+sg13_lv_pmos\s+(.*)$", text, re.M)
    if not coil or not switch:
        raise ValueError("the core has no coil or no band switch line in the expected form")
    coil_values = dict(re.findall(r"(\w+)=(\S+)", coil.group(1)))
    switch_values = dict(re.findall(r"(\w+)=(\S+)", switch.group(1)))
    missing = [key for key in ["lout", "lin"] if key not in coil_values]
    missing += [key for key in SWITCH_KEYS if key not in switch_values]

    # take the gate's low level divider, its foot and bypass as drawn
    for name, pattern in LOW_LEVEL.items():
        match = re.search(pattern, text, re.M)
        if not match:
            missing.append(name)
            continue
        for key, value in re.findall(r"(\w+)=(\S+)", match.group(1)):
            if key in SWITCH_KEYS:
                switch_values[f"{key}{name}"] = value
    if missing:
        raise ValueError(f"the core's coil, switch or gate bias lines lack {', '.join(missing)}")
    return coil_values, switch_values


def parameter_line(coil, switch):
    values = {"lout": coil["lout"], "lin": coil["lin"]}
    values.update({f"{key}sw": switch[key] for key in SWITCH_KEYS})
    values.update({key: value for key, value in switch.items() if key.endswith(tuple(LOW_LEVEL))})
    return ".param " + " ".join(f"{key}={value}" for key, value in values.items())


def deck(head, cells, coil, switch):
    lines = DECK.read_text().splitlines()
    return (f"{lines[0]}\n.include {head}\n.include {cells}\n{parameter_line(coil, switch)}\n"
            + "\n".join(lines[1:]) + "\n")


def read_ac(path):
    """Complex node voltages against frequency from a wrdata table of real and imaginary columns."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no AC table written at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise spice.SimulationError(f"AC table {path} holds no rows")
    names = lines[0].split()
    if not names or names[0] != "frequency" or len(names) % 2 != 1:
        raise spice.SimulationError(f"AC table {path} has an unexpected heading")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"garbled AC table {path}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"garbled AC table {path}")
    table = {"frequency": data[:, 0]}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise spice.SimulationError(f"AC table {path}: {names[column]} lacks its imaginary part")
        table[names[column]] = data[:, column] + 1j * data[:, column + 1]
    return table


def at(table, name, frequency):
    """One complex value of the table at one of its swept frequencies."""
    if name not in table:
        raise spice.SimulationError(f"AC table lacks {name}")
    index = np.nonzero(np.isclose(table["frequency"], frequency, rtol=1e-9))[0]
    if index.size != 1:
        raise spice.SimulationError(f"AC table has no single row at {frequency:g} Hz")
    return complex(table[name][index[0]])


def relation(outer, inner, switch):
    """Series impedance of the split coil with the switch across the inner segment (relation (2))."""
    return outer + inner * switch / (inner + switch)


def inductance(impedance, frequency):
    return impedance.imag / (2 * math.pi * frequency)


def quality(impedance):
    if impedance.real <= 0:
        raise ValueError(f"impedance {impedance} has no positive resistance")
    return impedance.imag / impedance.real


def compare(outer, inner, switch_on, switch_off, tank_on, tank_off):
    """Inductance ratio and switched-band Q, from the relation and from AC of the tank.

    Every argument is a pair of complex impedances at the on (4G) and off (3G) frequencies.
    """
    related_on = relation(outer[0], inner[0], switch_on[0])
    related_off = relation(outer[1], inner[1], switch_off[1])
    ratio_related = inductance(related_on, ON_FREQUENCY) / inductance(related_off, OFF_FREQUENCY)
    ratio_ac = inductance(tank_on[0], ON_FREQUENCY) / inductance(tank_off[1], OFF_FREQUENCY)
    q_related, q_ac = quality(related_on), quality(tank_on[0])

    # relations (3) and (4): the on switch as its resistance alone in series, the off switch open
    simple_on = outer[0] + complex(switch_on[0].real, 0)
    simple_off = outer[1] + inner[1]
    ratio_simple = inductance(simple_on, ON_FREQUENCY) / inductance(simple_off, OFF_FREQUENCY)
    return {
        "l_ratio_simple_error_pct": abs(ratio_simple - ratio_ac) / ratio_ac * 100,
        "q_simple_error_pct": abs(quality(simple_on) - q_ac) / q_ac * 100,
        "l_ratio_relation": ratio_related,
        "l_ratio_ac": ratio_ac,
        "l_ratio_error_pct": abs(ratio_related - ratio_ac) / ratio_ac * 100,
        "q_relation": q_related,
        "q_ac": q_ac,
        "q_error_pct": abs(q_related - q_ac) / q_ac * 100,
        "q_off_ac": quality(tank_off[1]),
    }


def case_figures(table, case):
    def pair(plus, minus):
        return tuple(at(table, f"v({plus})", frequency) - at(table, f"v({minus})", frequency)
                     for frequency in (ON_FREQUENCY, OFF_FREQUENCY))

    return compare(outer=pair("pout", "nout"), inner=pair("ain", "bin"),
                   switch_on=pair(f"xk{case}.don", f"xk{case}.son"),
                   switch_off=pair(f"xk{case}.doff", f"xk{case}.soff"),
                   tank_on=pair(f"xk{case}.pon", f"xk{case}.non"),
                   tank_off=pair(f"xk{case}.poff", f"xk{case}.noff"))


def bench(corner, workdir):
    spice.corner(corner)
    workdir = Path(workdir)
    coil, switch = core_sizes(CORE.read_text())
    head, cells = spice.context(workdir, corner, ["dco_core"])
    table_path = workdir / "tank.txt"
    if table_path.exists():
        table_path.unlink()
    print(f"tank AC at {corner}: switch {switch['w']} wide, scaled by {', '.join(map(str, SCALES))}",
          flush=True)
    spice.run(deck(head, cells, coil, switch), workdir, "tank")
    table = read_ac(table_path)
    cases = []
    for case, scale in enumerate(SCALES):
        result = case_figures(table, case)
        print(f"  x{scale:<4g} ratio {result['l_ratio_ac']:.4f} (relation {result['l_ratio_relation']:.4f}), "
              f"Q {result['q_ac']:.2f} (relation {result['q_relation']:.2f})", flush=True)
        cases.append(result)
    chosen = cases[SCALES.index(1.0)]
    return {
        "l_ratio_error_pct": max(case["l_ratio_error_pct"] for case in cases),
        "q_error_pct": max(case["q_error_pct"] for case in cases),
        "l_ratio_simple_error_pct": max(case["l_ratio_simple_error_pct"] for case in cases),
        "q_simple_error_pct": max(case["q_simple_error_pct"] for case in cases),
        "l_ratio": chosen["l_ratio_ac"],
        "q_on": chosen["q_ac"],
        "q_off": chosen["q_off_ac"],
        "q_on_quarter": cases[0]["q_ac"],
        "q_on_fourfold": cases[-1]["q_ac"],
    }


def main():
    parser = argparse.ArgumentParser(description="Tank AC against the series-impedance relation")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    try:
        workdir = Path(args.workdir or spice.ROOT / "build" / "tank" / args.corner)
        result = bench(args.corner, workdir)
    except (ValueError, spice.SimulationError) as error:
        detail = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"tank bench failed: {detail}", file=sys.stderr)
        sys.exit(1)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
