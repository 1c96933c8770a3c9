"""Figures of the OpenROAD flow"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CODE_PORTS = [f"coarse[{bit}]" for bit in range(7)] + [f"fine[{bit}]" for bit in range(64)]
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

BANNER = re.compile(r"^(OpenROAD \S+\s*|Features included .*|This program is licensed .*|Components of this program .*"
                    r"|\[INFO [A-Z]+-\d+\] .*)$")

VIOLATION = re.compile(r"^violation type: (.+)$")
SOURCES = re.compile(r"^\s+srcs:.*$")
COMMENT = re.compile(r"^\s+comment: .*$")
BOX = re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)

SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
TNS = re.compile(rf"^tns (max|min) ({NUMBER})$")
GROUP = re.compile(r"^max_delay/setup group \S+$")
TABLE_HEAD = (re.compile(r"^\s+Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
              re.compile(r"^-+$"))
ENDPOINT = re.compile(rf"^(\S+) \(output\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")

ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
SOURCE_COUNT = re.compile(r"^(\w+)\s+(\d+)$")
POWER_HEAD = (re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$"),
              re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$"), re.compile(r"^-+$"))
POWER_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})"
                       rf"\s+({NUMBER})\s+{NUMBER}%$")
SHARES = re.compile(rf"^\s+{NUMBER}%\s+{NUMBER}%\s+{NUMBER}%$")
USAGE_HEAD = re.compile(r"^Cell type report:\s+Count\s+Area$")
USAGE_ROW = re.compile(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})$")
CORE = re.compile(rf"^Core area ({NUMBER}) um\^2$")


class ReportError(ValueError):
    pass


def read(path):
    """Text of a report that the flow must have written."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def sections(text, name):
    """Lines of each '== title' section; ahead of the first, only the tool's banner and notes may stand."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise ReportError(f"{name}: section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            if line.strip():
                found[current].append(line.rstrip())
        elif line.strip() and not BANNER.match(line):
            raise ReportError(f"{name}: unexpected line before the first section: {line.strip()}")
    return found


def section(found, title, name):
    if title not in found:
        raise ReportError(f"{name}: no '{title}' section")
    return found[title]


def unparsed(name, title, line):
    return ReportError(f"{name}: unparsed line in '{title}': {line.strip()}")


def route_violations(report, log, name="route"):
    """Violations after detailed routing: the records of the DRC report, which must match the count
    that the router logged last."""
    count = 0
    record = None
    for line in report.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if record is not None:
                raise ReportError(f"{name}: violation {count} has no bbox")
            record = "type"
            count += 1
        elif SOURCES.match(line) and record == "type":
            record = "sources"
        elif COMMENT.match(line) and record == "sources":
            record = "comment"
        elif BOX.match(line) and record in ("sources", "comment"):
            record = None
        else:
            raise ReportError(f"{name}: unparsed line in the DRC report: {line.strip()}")
    if record is not None:
        raise ReportError(f"{name}: the last violation is cut short")
    logged = ROUTE_COUNT.findall(log)
    if not logged:
        raise ReportError(f"{name}: the route log gives no count of violations")
    if int(logged[-1]) != count:
        raise ReportError(f"{name}: the DRC report holds {count} violations and the route log {logged[-1]}")
    return count


def slack_section(lines, kind, name, title):
    """Worst slack and total negative slack of one check."""
    values = {}
    for line in lines:
        match = SLACK.match(line) or TNS.match(line)
        if not match or match.group(1) != kind:
            raise unparsed(name, title, line)
        key = "worst" if line.startswith("worst") else "tns"
        if key in values:
            raise ReportError(f"{name}: '{title}' gives its {key} twice")
        values[key] = float(match.group(2))
    for key in ("worst", "tns"):
        if key not in values:
            raise ReportError(f"{name}: '{title}' gives no {key}")
    return values


def code_arrivals(lines, name, title="code outputs"):
    """Latest arrival (ns) at every coarse and fine code output, from an endpoint table."""
    arrivals = {}
    for line in lines:
        if GROUP.match(line) or any(pattern.match(line) for pattern in TABLE_HEAD):
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise unparsed(name, title, line)
        port, required, actual, slack, verdict = match.groups()
        required, actual, slack = float(required), float(actual), float(slack)
        if port not in CODE_PORTS:
            raise ReportError(f"{name}: '{title}' names {port}, which is no code output")
        if port in arrivals:
            raise ReportError(f"{name}: '{title}' gives {port} twice")
        if abs(required - actual - slack) > 0.0015 or (verdict == "MET") != (slack >= 0):
            raise ReportError(f"{name}: required, arrival and slack of {port} disagree: {line.strip()}")
        arrivals[port] = actual
    missing = [port for port in CODE_PORTS if port not in arrivals]
    if missing:
        raise ReportError(f"{name}: '{title}' lacks {', '.join(missing[:4])}"
                          f"{' and more' if len(missing) > 4 else ''}")
    return arrivals


def corner_timing(text, name):
    """Setup and hold slack (ns) and code skew (ps) of one corner's timing report."""
    found = sections(text, name)
    constraints = section(found, "constraints", name)
    if constraints:
        raise ReportError(f"{name}: check_setup reports {constraints[0].strip()}")
    setup = slack_section(section(found, "setup", name), "max", name, "setup")
    hold = slack_section(section(found, "hold", name), "min", name, "hold")
    arrivals = code_arrivals(section(found, "code outputs", name), name)
    unknown = sorted(set(found) - {"constraints", "setup", "hold", "code outputs"})
    if unknown:
        raise ReportError(f"{name}: unknown section '{unknown[0]}'")
    return {
        "setup_slack_ns": setup["worst"],
        "setup_tns_ns": setup["tns"],
        "hold_slack_ns": hold["worst"],
        "hold_tns_ns": hold["tns"],
        "code_skew_ps": 1000.0 * (max(arrivals.values()) - min(arrivals.values())),
    }


def power_table(lines, name, title="power"):
    """Total power (W) from report_power's table, checked against its own columns."""
    rows = {}
    for line in lines:
        if any(pattern.match(line) for pattern in POWER_HEAD) or SHARES.match(line):
            continue
        match = POWER_ROW.match(line)
        if not match:
            raise unparsed(name, title, line)
        internal, switching, leakage, total = (float(value) for value in match.groups()[1:])
        if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
            raise ReportError(f"{name}: the {match.group(1)} row does not add up: {line.strip()}")
        rows[match.group(1)] = total
    if "Total" not in rows:
        raise ReportError(f"{name}: '{title}' has no Total row")
    groups = sum(value for group, value in rows.items() if group != "Total")
    if abs(groups - rows["Total"]) > 1e-3 * max(abs(rows["Total"]), 1e-12):
        raise ReportError(f"{name}: the groups add up to {groups:.4e} W, not the Total of {rows['Total']:.4e} W")
    if rows["Total"] <= 0:
        raise ReportError(f"{name}: total power of {rows['Total']} W")
    return rows["Total"]


def activity(lines, name, title="activity"):
    """Pins annotated from the VCD and pins left without activity."""
    counts = {}
    announced = None
    for line in lines:
        match = ANNOTATED.match(line)
        if match:
            announced = int(match.group(1))
            continue
        match = SOURCE_COUNT.match(line)
        if not match:
            raise unparsed(name, title, line)
        counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise ReportError(f"{name}: '{title}' gives no vcd or unannotated count")
    if counts["vcd"] == 0 or announced != counts["vcd"]:
        raise ReportError(f"{name}: the VCD annotated {announced} pins and the report counts {counts['vcd']}")
    return counts["vcd"], counts["unannotated"]


def design(lines, name, title="design"):
    """Cells other than fill, and core area (um^2)."""
    usage = {}
    core = None
    for line in lines:
        if USAGE_HEAD.match(line):
            continue
        match = CORE.match(line)
        if match:
            core = float(match.group(1))
            continue
        match = USAGE_ROW.match(line)
        if not match:
            raise unparsed(name, title, line)
        usage[match.group(1)] = int(match.group(2))
    if "Total" not in usage or core is None:
        raise ReportError(f"{name}: '{title}' gives no cell total or no core area")
    if sum(count for kind, count in usage.items() if kind != "Total") != usage["Total"]:
        raise ReportError(f"{name}: the cell kinds do not add up to the total of {usage['Total']}")
    return usage["Total"] - usage.get("Fill cell", 0), core


def power_figures(text, name="power"):
    found = sections(text, name)
    annotated, unannotated = activity(section(found, "activity", name), name)
    total = power_table(section(found, "power", name), name)
    cells, core = design(section(found, "design", name), name)
    unknown = sorted(set(found) - {"activity", "power", "design"})
    if unknown:
        raise ReportError(f"{name}: unknown section '{unknown[0]}'")
    return {"power_mw": 1000.0 * total, "annotated_pins": annotated, "unannotated_pins": unannotated,
            "cells": cells, "core_area_um2": core}


def worst(per_corner, key, pick):
    """The worst of one figure over the corners, by pick (min for slack, max for skew)."""
    missing = [corner for corner in CORNERS if corner not in per_corner]
    if missing:
        raise ReportError(f"no timing at the {missing[0]} corner")
    return pick(per_corner[corner][key] for corner in CORNERS)


def figures(route, timing, power):
    """Printed figures, in order, from the route count, each corner's timing and the power figures."""
    lines = [("route_violations", f"{route}")]
    for key, pick in (("setup_slack_ns", min), ("hold_slack_ns", min)):
        lines.append((key, f"{worst(timing, key, pick):.3f}"))
        for corner in CORNERS:
            lines.append((key.replace("_ns", f"_{corner}_ns"), f"{timing[corner][key]:.3f}"))
    for corner in CORNERS:
        for key in ("setup_tns_ns", "hold_tns_ns"):
            lines.append((key.replace("_ns", f"_{corner}_ns"), f"{timing[corner][key]:.3f}"))
    lines.append(("code_skew_ps", f"{worst(timing, 'code_skew_ps', max):.1f}"))
    for corner in CORNERS:
        lines.append((f"code_skew_{corner}_ps", f"{timing[corner]['code_skew_ps']:.1f}"))
    lines.append(("power_mw", f"{power['power_mw']:.3f}"))
    lines.append(("power_annotated_pins", f"{power['annotated_pins']}"))
    lines.append(("power_unannotated_pins", f"{power['unannotated_pins']}"))
    lines.append(("cells", f"{power['cells']}"))
    lines.append(("core_area_um2", f"{power['core_area_um2']:.0f}"))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else ROOT / "build" / "flow"
    design_folder = Path("ihp-sg13g2") / "pll_ctrl" / "base"
    try:
        route = route_violations(read(folder / "reports" / design_folder / "5_route_drc.rpt"),
                                 read(folder / "logs" / design_folder / "5_2_route.log"))
        timing = {corner: corner_timing(read(folder / "sta" / f"{corner}.rpt"), corner) for corner in CORNERS}
        power = power_figures(read(folder / "sta" / "power.rpt"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures(route, timing, power):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
