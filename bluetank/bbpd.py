"""Bang-bang detector bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.measure import crossings

ROOT = spice.ROOT
DECK = ROOT / "benches" / "bbpd_loop.sp"
BLOCKS = ["bias", "bbpd"]
COLUMNS = ("ref", "fb", "early", "supply", "ground")

REFERENCE_PERIOD = 8e-9
# Setup of sg13g2_dfrbp_1 in the kit's slow library with sharp edges, rounded up
SETUP = 0.2e-9
BUDGET = REFERENCE_PERIOD / 2 - SETUP
SPAN = 50e-12
FAR = 15e-12
BISECTIONS = 10
FIT_RANGE = (0.3e-12, 13e-12)
NUDGE = 1e-16
TEST_CYCLES = {"late": 2, "early": 4}
SET_CYCLES = {0: -0.5e-9, 1: 0.5e-9, 3: -0.5e-9}


def read_wave(path):
    """Columns of a wrdata file: time, then the bench's vectors in COLUMNS order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 2:
        raise ValueError(f"{path} holds {data.shape} values, expected {2 * len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    wave = {"time": data[:, 0]}
    for index, name in enumerate(COLUMNS):
        wave[name] = data[:, 2 * index + 1]
    return wave


def cycles(time, ref, fb, early, level, settle=BUDGET):
    """One record a rising ref edge: lag of fb behind ref, early before and at capture, delay, and whether it held."""
    time = np.asarray(time, dtype=float)
    early = np.asarray(early, dtype=float)
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("no rising edge on ref or fb")
    changes = np.sort(np.concatenate([crossings(time, early, level, "rise"),
                                      crossings(time, early, level, "fall")]))
    records = []
    for index, edge in enumerate(ref_edges):
        if edge + settle > time[-1]:
            raise ValueError(f"the run ends before {settle * 1e9:.2f} ns after the ref edge at {edge * 1e9:.3f} ns")
        end = ref_edges[index + 1] if index + 1 < ref_edges.size else time[-1]
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        before = np.interp(edge, time, early) > level
        after = np.interp(edge + settle, time, early) > level
        inside = changes[(changes > edge) & (changes < end)]
        delay = None
        if before != after and inside.size:
            delay = float(inside[0] - edge)
        records.append({
            "ref": float(edge),
            "lag": float(nearest - edge),
            "before": bool(before),
            "after": bool(after),
            "delay": delay,
            "held": inside.size <= (1 if before != after else 0),
        })
    return records


def threshold(lags, decisions):
    """Bracket of the fb lag at which early turns from high (fb early) to low (fb late), in any order."""
    lags = np.asarray(lags, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if lags.size != decisions.size or lags.size < 2:
        raise ValueError("need two or more lags, each with one decision")
    order = np.argsort(lags)
    lags, decisions = lags[order], decisions[order]
    steps = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if steps.size != 1 or not decisions[0] or decisions[-1]:
        raise ValueError(f"early is not high below and low above one lag: {decisions.astype(int).tolist()}")
    return float(lags[steps[0]]), float(lags[steps[0] + 1])


def regeneration(distances, delays):
    """Least-squares fit delay = base - tau * ln(distance): returns base and tau."""
    distances = np.asarray(distances, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if distances.size != delays.size or distances.size < 2:
        raise ValueError("need two or more distances, each with one delay")
    if np.any(distances <= 0):
        raise ValueError("distances from the threshold must be positive")
    if np.ptp(np.log(distances)) == 0:
        raise ValueError("the distances must differ")
    slope, base = np.polyfit(np.log(distances), delays, 1)
    return float(base), float(-slope)


def window(base, tau, budget=BUDGET):
    """Full width of lag around the threshold in which the delay exceeds the budget."""
    if tau <= 0:
        raise ValueError(f"regeneration time constant {tau} is not positive")
    return 2.0 * float(np.exp(-(budget - base) / tau))


def summarize(points):
    """Figures from the bench points: each holds per prior its pin lag, decision and delay."""
    thresholds = {}
    for prior in ("late", "early"):
        low, high = threshold([p[prior]["lag"] for p in points], [p[prior]["after"] for p in points])
        thresholds[prior] = 0.5 * (low + high)

    # fit regeneration near each threshold
    distances, delays = [], []
    for point in points:
        for prior in ("late", "early"):
            record = point[prior]
            distance = abs(record["lag"] - thresholds[prior])
            if record["delay"] is not None and FIT_RANGE[0] <= distance <= FIT_RANGE[1]:
                distances.append(distance)
                delays.append(record["delay"])
    base, tau = regeneration(distances, delays)

    # take the nominal delay well away from the threshold
    far = [p[prior] for p in points for prior in ("late", "early")
           if abs(p[prior]["lag"] - thresholds[prior]) >= FAR and p[prior]["delay"] is not None]
    rise = [r["delay"] for r in far if r["after"]]
    fall = [r["delay"] for r in far if not r["after"]]
    if not rise or not fall:
        raise ValueError(f"no rise and fall of early {FAR * 1e12:.0f} ps or more from the threshold")
    return {
        "offset_s": 0.5 * (thresholds["late"] + thresholds["early"]),
        "history_s": thresholds["early"] - thresholds["late"],
        "threshold_after_late_s": thresholds["late"],
        "threshold_after_early_s": thresholds["early"],
        "window_s": window(base, tau),
        "tau_s": tau,
        "clock_to_early_s": max(rise + fall),
        "clock_to_early_rise_s": max(rise),
        "clock_to_early_fall_s": max(fall),
        "slowest_s": max(d for p in points for r in (p["late"], p["early"]) for d in [r["delay"]] if d is not None),
    }


class Bench:
    def __init__(self, corner, workdir, deck=DECK):
        self.corner = corner
        self.workdir = Path(workdir)
        self.path = Path(deck)
        if not self.path.is_file():
            raise FileNotFoundError(f"no bench deck {self.path}")
        self.header, self.netlist = spice.context(self.workdir, corner, BLOCKS)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.runs = 0

    def deck(self, lag_late, lag_early):
        lines = self.path.read_text().splitlines()
        return "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}",
                          f".param lag_late={lag_late:.9e} lag_early={lag_early:.9e}", *lines[1:]]) + "\n"

    def point(self, lag_late, lag_early):
        """One run with the two test lags in seconds: the record of each test cycle, and the supply."""
        self.runs += 1
        folder = self.workdir / f"run{self.runs:02d}"
        try:
            spice.run(self.deck(lag_late, lag_early), folder, self.path.stem)
        except spice.SimulationError as error:
            # Retry once 0.1 fs off, because ngspice can stall on a breakpoint of the fb source at some lags.
            if "Timestep too small" not in str(error):
                raise
            print(f"time step stalled at {lag_late * 1e12:.5f}/{lag_early * 1e12:.5f} ps, retrying 0.1 fs later",
                  flush=True)
            lag_late += NUDGE
            lag_early += NUDGE
            spice.run(self.deck(lag_late, lag_early), folder, self.path.stem)
        wave = read_wave(folder / "wave.txt")
        level = 0.5 * self.vdd
        records = cycles(wave["time"], wave["ref"], wave["fb"], wave["early"], level)
        if len(records) != 5:
            raise ValueError(f"{len(records)} ref edges in {folder}, expected 5")
        if not (records[0]["after"] and not records[1]["after"] and records[3]["after"]):
            raise ValueError(f"early misses a 0.5 ns lead or lag in {folder}")
        for record in records:
            if not record["held"]:
                raise ValueError(f"early did not hold through the cycle at {record['ref'] * 1e9:.2f} ns in {folder}")
        time = wave["time"]
        span = (time >= records[3]["ref"]) & (time < records[4]["ref"])
        supply = abs(np.trapezoid(wave["supply"][span], time[span])) / np.ptp(time[span])
        point = {prior: records[index] for prior, index in TEST_CYCLES.items()}
        point["source"] = (lag_late, lag_early)
        point["drivers"] = float(np.mean([records[index]["lag"] - lag for index, lag in SET_CYCLES.items()]))
        point["supply"] = float(supply)
        point["vdd"] = self.vdd
        return point


def show(label, point):
    parts = []
    for prior in ("late", "early"):
        record = point[prior]
        delay = "-" if record["delay"] is None else f"{record['delay'] * 1e12:.0f} ps"
        parts.append(f"after {prior} {record['lag'] * 1e12:+9.4f} ps -> {'early' if record['after'] else 'late'} ({delay})")
    print(f"{label}: " + ", ".join(parts), flush=True)


def measure(corner, workdir, bisections=BISECTIONS, deck=DECK):
    """Bracket and bisect the threshold after a late and after an early decision, both in each run."""
    bench = Bench(corner, workdir, deck)
    points = []

    # span the threshold, with the second source lag corrected for the drivers' own skew
    point = bench.point(-SPAN, -SPAN)
    show(f"span {-SPAN * 1e12:+.0f} ps", point)
    low = -SPAN
    if max(point["late"]["lag"], point["early"]["lag"]) > -0.5 * SPAN:
        low = -SPAN - point["drivers"]
        point = bench.point(low, low)
        show(f"span {-SPAN * 1e12:+.0f} ps again, drivers' skew corrected", point)
    points.append(point)
    high = SPAN - point["drivers"]
    point = bench.point(high, high)
    show(f"span {SPAN * 1e12:+.0f} ps", point)
    points.append(point)
    for prior in ("late", "early"):
        if not points[0][prior]["after"] or points[1][prior]["after"]:
            raise ValueError(f"after a {prior} decision early does not follow the sign of fb - ref "
                             f"{SPAN * 1e12:.0f} ps either side of the drivers' skew")

    # bisect both priors at once on the source lags
    brackets = {prior: [low, high] for prior in ("late", "early")}
    for step in range(bisections):
        middle = {prior: 0.5 * sum(brackets[prior]) for prior in brackets}
        point = bench.point(middle["late"], middle["early"])
        show(f"bisection {step + 1}/{bisections}", point)
        points.append(point)
        for prior, value in middle.items():
            brackets[prior][0 if point[prior]["after"] else 1] = value

    figures = summarize(points)
    figures["power_w"] = float(np.mean([p["supply"] * p["vdd"] for p in points]))
    figures["runs"] = bench.runs
    return figures


def detector_parameters(corner, workdir, deck=DECK):
    """Detector figures at one corner, in seconds and watts, with the loop's own drivers on ref and fb.

    Lags are fb minus ref at the detector's pins (mid-supply crossings of the rising edges): a positive lag
    means fb arrives after ref, which the detector must call late (early low). offset_s is the lag at which
    the decision flips, the mean of the thresholds after a late and after an early decision
    (threshold_after_late_s, threshold_after_early_s), so a positive offset means fb must lag ref for the
    decision to flip. history_s is the threshold after an early decision less the threshold after a late
    one (positive for a relay with hysteresis). clock_to_early_s is the slower of early's rise and fall
    (clock_to_early_rise_s, clock_to_early_fall_s), from the ref edge, for lags 15 ps or more from the
    threshold, and slowest_s the slowest delay of the whole run. window_s is the full lag range around the
    threshold in which the clock-to-early delay exceeds the logic's capture budget (half a reference period
    less 0.2 ns of setup), from delay = base - tau ln|lag - threshold| fitted between 0.3 and 13 ps from
    the threshold, and tau_s is that fit's regeneration time constant. power_w is the detector's mean
    supply power, runs the number of ngspice runs, and cpu_s the CPU seconds of this call's ngspice runs.
    """
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = measure(corner, workdir, deck=deck)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    return figures


PRINTED = [("offset_ps", "offset_s", 1e12), ("history_ps", "history_s", 1e12), ("window_ps", "window_s", 1e12),
           ("tau_ps", "tau_s", 1e12), ("clock_to_early_ps", "clock_to_early_s", 1e12),
           ("threshold_after_late_ps", "threshold_after_late_s", 1e12),
           ("threshold_after_early_ps", "threshold_after_early_s", 1e12),
           ("power_mw", "power_w", 1e3), ("runs", "runs", 1), ("cpu_s", "cpu_s", 1)]


def main():
    parser = argparse.ArgumentParser(description="Detector threshold, history and delay at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir")
    args = parser.parse_args()
    try:
        spice.corner(args.corner)
        workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bbpd" / args.corner)
        print(f"bbpd bench at {args.corner} in {workdir}", flush=True)
        figures = detector_parameters(args.corner, workdir)
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"bbpd: {error}", file=sys.stderr)
        return 1
    for name, key, scale in PRINTED:
        print(f"{name} = {figures[key] * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
