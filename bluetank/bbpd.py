"""Bang-bang detector bench"""

import argparse
import os
import re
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
FAR = 15e-12
FIT_RANGE = (0.3e-12, 13e-12)

# cycle roles of the deck, repeated once per search
ROLES = ("set_late", "late", "set_early", "early")
# The first ref edge comes with fb low and only sets both latches from their operating point, which can
# be a latch's balanced state, so its cycle is dropped.
FLUSH = 1
SEARCHES = 11
FIRST_STEP = 20e-12
RATIO = 0.51
# Each test moves its lag by FIRST_STEP * RATIO**k, k the search, so the last two tests of a prior lie 46 fs
# apart at the source. The pins add their own scatter about the source lag (0.03 ps at tt), and a decision
# read at the capture budget is unresolved only inside window_s (below 1e-20 ps at tt). A bracket wider
# than RESOLUTION means that the search did not close on the threshold.
RESOLUTION = 0.1e-12
# Decisions may contradict their order inside this band, the pins' scatter with the deck's paced steps.
SCATTER = 0.05e-12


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


def threshold(lags, decisions, scatter=0.0):
    """Bracket of the fb lag at which early turns from high (fb early) to low (fb late), in any order.

    Decisions may contradict their order only between lags within scatter of each other, and the bracket
    is then the band of the contradicting lags.
    """
    lags = np.asarray(lags, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if lags.size != decisions.size or lags.size < 2:
        raise ValueError("need two or more lags, each with one decision")
    order = np.argsort(lags)
    lags, decisions = lags[order], decisions[order]
    if decisions.all() or not decisions.any():
        raise ValueError(f"early stays {'high' if decisions[0] else 'low'} from {lags[0] * 1e12:+.3f} to "
                         f"{lags[-1] * 1e12:+.3f} ps, so the threshold was never crossed")
    latest_early = lags[decisions].max()
    earliest_late = lags[~decisions].min()
    if not decisions[0] or decisions[-1] or latest_early > earliest_late + scatter:
        raise ValueError(f"early is not high below and low above one lag: {decisions.astype(int).tolist()}")
    return float(min(latest_early, earliest_late)), float(max(latest_early, earliest_late))


def regeneration(distances, delays, rising=None):
    """Least-squares fit delay = base - tau * ln(distance): returns base and tau.

    With rising given (True where early rose), each direction of early gets its own base and the two
    share tau, and the slower base is returned. Where no direction holds two distances, both are pooled.
    """
    distances = np.asarray(distances, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if distances.size != delays.size or distances.size < 2:
        raise ValueError("need two or more distances, each with one delay")
    if np.any(distances <= 0):
        raise ValueError("distances from the threshold must be positive")
    if np.ptp(np.log(distances)) == 0:
        raise ValueError("the distances must differ")
    if rising is None:
        slope, base = np.polyfit(np.log(distances), delays, 1)
        return float(base), float(-slope)
    rising = np.asarray(rising, dtype=bool)
    if rising.size != distances.size:
        raise ValueError("need one direction for each delay")
    if rising.all() or not rising.any():
        return regeneration(distances, delays)

    # fit one tau and a base for each direction
    columns = np.column_stack([np.log(distances), rising, ~rising]).astype(float)
    if np.linalg.matrix_rank(columns) < 3:
        # One distance in each direction can't separate tau from the bases: pool them as one direction.
        return regeneration(distances, delays)
    (slope, rise_base, fall_base), *_ = np.linalg.lstsq(columns, delays, rcond=None)
    return float(max(rise_base, fall_base)), float(-slope)


def window(base, tau, budget=BUDGET):
    """Full width of lag around the threshold in which the delay exceeds the budget."""
    if tau <= 0:
        raise ValueError(f"regeneration time constant {tau} is not positive")
    return 2.0 * float(np.exp(-(budget - base) / tau))


def summarize(points, others=(), scatter=0.0, resolution=None):
    """Figures from the test points, each holding a record per prior, and from other cycles' records."""
    thresholds = {}
    for prior in ("late", "early"):
        try:
            low, high = threshold([p[prior]["lag"] for p in points], [p[prior]["after"] for p in points], scatter)
        except ValueError as error:
            raise ValueError(f"after a {prior} decision {error}") from None
        if resolution is not None and high - low > resolution:
            raise ValueError(f"after a {prior} decision the tests bracket the threshold only to "
                             f"{low * 1e12:+.4f} .. {high * 1e12:+.4f} ps")
        thresholds[prior] = 0.5 * (low + high)
    offset = 0.5 * (thresholds["late"] + thresholds["early"])

    # fit regeneration near each threshold
    distances, delays, rising = [], [], []
    for point in points:
        for prior in ("late", "early"):
            record = point[prior]
            distance = abs(record["lag"] - thresholds[prior])
            if record["delay"] is not None and FIT_RANGE[0] <= distance <= FIT_RANGE[1]:
                distances.append(distance)
                delays.append(record["delay"])
                rising.append(record["after"])
    base, tau = regeneration(distances, delays, rising)

    # take the nominal delay well away from the threshold
    tests = [(p[prior], thresholds[prior]) for p in points for prior in ("late", "early")]
    records = tests + [(record, offset) for record in others]
    far = [record for record, limit in records if abs(record["lag"] - limit) >= FAR and record["delay"] is not None]
    rise = [r["delay"] for r in far if r["after"]]
    fall = [r["delay"] for r in far if not r["after"]]
    if not rise or not fall:
        raise ValueError(f"no rise and fall of early {FAR * 1e12:.0f} ps or more from the threshold")
    return {
        "offset_s": offset,
        "history_s": thresholds["early"] - thresholds["late"],
        "threshold_after_late_s": thresholds["late"],
        "threshold_after_early_s": thresholds["early"],
        "window_s": window(base, tau),
        "tau_s": tau,
        "clock_to_early_s": max(rise + fall),
        "clock_to_early_rise_s": max(rise),
        "clock_to_early_fall_s": max(fall),
        "slowest_s": max(r["delay"] for r, _ in records if r["delay"] is not None),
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

    def deck(self, shorten=False):
        lines = self.path.read_text().splitlines()
        if shorten:
            lines = [shorter_step(line) for line in lines]
        return "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}", *lines[1:]]) + "\n"

    def run(self):
        """The one transient: the record of every cycle with its role, and the detector's mean supply power."""
        self.runs += 1
        folder = self.workdir / f"run{self.runs:02d}"
        try:
            spice.run(self.deck(), folder, self.path.stem)
        except spice.SimulationError as error:
            # Rerun once on a new step pattern, because ngspice has stalled once on a Newton step that
            # either of two unrelated changes to the deck removed.
            if "imestep too small" not in str(error):
                raise
            print("time step stalled, rerunning with the longest step 10% shorter", flush=True)
            self.runs += 1
            folder = self.workdir / f"run{self.runs:02d}"
            spice.run(self.deck(shorten=True), folder, self.path.stem)
        wave = read_wave(folder / "wave.txt")
        return check(wave, 0.5 * self.vdd, folder), supply_power(wave, self.vdd, skip=FLUSH)


def shorter_step(line):
    """The deck's tran line with its longest step cut by 10%, other lines as they are."""
    match = re.fullmatch(r"tran (\S+) (\S+) 0 ([0-9.]+)p", line.strip())
    if not match:
        return line
    return f"tran {match.group(1)} {match.group(2)} 0 {0.9 * float(match.group(3)):g}p"


def check(wave, level, source="the run"):
    """Cycle records with their roles: the calibration cycle, then the searches' cycles in ROLES order.

    The flush cycles come first and are dropped. The set cycles must decide as they are driven, and early
    must hold through every other cycle.
    """
    time = wave["time"]
    edges = crossings(time, wave["ref"], level, "rise")
    if edges.size <= FLUSH:
        raise ValueError(f"no ref edge after the flush cycle in {source}")
    kept = time >= edges[FLUSH] - 0.25 * REFERENCE_PERIOD
    records = cycles(time[kept], wave["ref"][kept], wave["fb"][kept], wave["early"][kept], level)
    expected = 1 + len(ROLES) * SEARCHES
    if len(records) != expected:
        raise ValueError(f"{len(records)} ref edges after the flush in {source}, expected {expected}")
    records[0]["role"] = "calibration"
    for index, record in enumerate(records[1:]):
        record["role"] = ROLES[index % len(ROLES)]
    for record in records:
        if not record["held"]:
            raise ValueError(f"early did not hold through the cycle at {record['ref'] * 1e9:.2f} ns in {source}")
        if record["role"] == "set_late" and record["lag"] <= 0 or record["role"] == "set_early" and record["lag"] >= 0:
            raise ValueError(f"fb {'leads' if record['lag'] < 0 else 'lags'} at the pins in the {record['role'][4:]} "
                             f"set cycle at {record['ref'] * 1e9:.2f} ns in {source}, so ref and fb are swapped")
        if record["role"] == "set_late" and record["after"] or record["role"] == "set_early" and not record["after"]:
            raise ValueError(f"early misses the 0.1 ns {record['role'][4:]} set at {record['ref'] * 1e9:.2f} ns "
                             f"in {source}")
    return records


def supply_power(wave, vdd, skip=0):
    """Mean power from the supply ammeter over the whole cycles between the first and last ref edges.

    The first skip ref edges are left out.
    """
    time = wave["time"]
    edges = crossings(time, wave["ref"], 0.5 * vdd, "rise")[skip:]
    if edges.size < 2:
        raise ValueError("no whole reference cycle for the supply power")
    span = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(span) < 2:
        raise ValueError("no whole reference cycle for the supply power")
    return float(abs(np.trapezoid(wave["supply"][span], time[span])) / np.ptp(time[span]) * vdd)


def searches(records):
    """Test points in search order: each holds the test after a late and the test after an early decision."""
    tests = {role: [r for r in records if r["role"] == role] for role in ("late", "early")}
    return [{"late": late, "early": early} for late, early in zip(tests["late"], tests["early"])]


def show(label, point):
    parts = []
    for prior in ("late", "early"):
        record = point[prior]
        delay = "-" if record["delay"] is None else f"{record['delay'] * 1e12:.0f} ps"
        parts.append(f"after {prior} {record['lag'] * 1e12:+9.4f} ps -> {'early' if record['after'] else 'late'} ({delay})")
    print(f"{label}: " + ", ".join(parts), flush=True)


def measure(corner, workdir, deck=DECK):
    """Search the threshold after a late and after an early decision, both in one transient."""
    bench = Bench(corner, workdir, deck)
    print(f"searching the threshold in one run of {1 + len(ROLES) * SEARCHES} reference cycles", flush=True)
    records, power = bench.run()
    print(f"drivers' skew at zero source lag: {records[0]['lag'] * 1e12:+.3f} ps", flush=True)
    points = searches(records)
    for index, point in enumerate(points):
        show(f"search {index + 1}/{SEARCHES}", point)
    others = [record for record in records if record["role"] not in ("late", "early")]
    figures = summarize(points, others, SCATTER, RESOLUTION)
    figures["power_w"] = power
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
    threshold (the 0.1 ns set cycles included), and slowest_s the slowest delay of the whole run.
    window_s is the full lag range around the threshold in which the clock-to-early delay exceeds the
    logic's capture budget (half a reference period less 0.2 ns of setup), from
    delay = base - tau ln|lag - threshold| fitted between 0.3 and 13 ps from the threshold, with a base for
    each direction of early and the slower one taken, and tau_s is that fit's regeneration time constant. power_w is the detector's mean supply power over the run, runs
    the number of ngspice runs (two when the first one stalled), and cpu_s the CPU seconds of this call's
    ngspice runs.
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
        workdir = spice.bench_folder("bbpd", args.corner, args.workdir)
        figures = detector_parameters(args.corner, workdir)
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"bbpd: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures, PRINTED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
