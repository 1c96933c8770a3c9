"""Bang-bang detector bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.measure import crossings

ROOT = spice.ROOT
DECK = ROOT / "benches" / "bbpd_skew.sp"
SKEWS_PS = [-20.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 20.0]
BISECTIONS = 8
SETTLE = 3e-9
NUDGE = 1e-16
TEST_CYCLES = (2, 4)
COLUMNS = ("ref", "fb", "early", "supply", "ground")


def read_wave(path):
    """Columns of a wrdata file: time, then the bench's vectors in COLUMNS order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 2:
        raise ValueError(f"{path} holds {data.shape} values, expected {2 * len(COLUMNS)} columns")
    wave = {"time": data[:, 0]}
    for index, name in enumerate(COLUMNS):
        wave[name] = data[:, 2 * index + 1]
    return wave


def cycles(time, ref, fb, early, level, settle=SETTLE):
    """One record a rising ref edge: skew, early before and after, delay and whether it held."""
    time = np.asarray(time, dtype=float)
    early = np.asarray(early, dtype=float)
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("no rising edge on ref or fb")
    early_rise = crossings(time, early, level, "rise")
    early_fall = crossings(time, early, level, "fall")
    records = []
    for index, edge in enumerate(ref_edges):
        if edge + settle > time[-1]:
            raise ValueError(f"the run ends before {settle * 1e9:.1f} ns after the ref edge at {edge * 1e9:.3f} ns")
        end = ref_edges[index + 1] if index + 1 < ref_edges.size else time[-1]
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        before = np.interp(edge, time, early) > level
        after = np.interp(edge + settle, time, early) > level
        changes = np.sort(np.concatenate([early_rise, early_fall]))
        changes = changes[(changes > edge) & (changes < end)]
        delay = None
        if before != after:
            delay = float(changes[0] - edge) if changes.size else None
        records.append({
            "ref": float(edge),
            "skew": float(edge - nearest),
            "before": bool(before),
            "after": bool(after),
            "delay": delay,
            "held": changes.size <= (1 if before != after else 0),
        })
    return records


def decision_offset(skews, decisions):
    """Bracket of the skew at which early turns from low to high, from a sweep in any order."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if skews.size != decisions.size or skews.size < 2:
        raise ValueError("need two or more skews, each with one decision")
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order]
    steps = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if steps.size != 1 or decisions[0] or not decisions[-1]:
        raise ValueError(f"early is not low below and high above one skew: {decisions.astype(int).tolist()}")
    return float(skews[steps[0]]), float(skews[steps[0] + 1])


def regeneration(distances, delays):
    """Least-squares fit delay = base - tau * ln(distance): returns base and tau."""
    distances = np.asarray(distances, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if distances.size != delays.size or distances.size < 2:
        raise ValueError("need two or more distances, each with one delay")
    if np.any(distances <= 0):
        raise ValueError("distances from the offset must be positive")
    if np.ptp(np.log(distances)) == 0:
        raise ValueError("the distances must differ")
    slope, base = np.polyfit(np.log(distances), delays, 1)
    return float(base), float(-slope)


def window(base, tau, budget):
    """Full skew width around the offset in which the delay exceeds the budget."""
    if tau <= 0:
        raise ValueError(f"regeneration time constant {tau} is not positive")
    return 2.0 * float(np.exp(-(budget - base) / tau))


class Bench:
    def __init__(self, corner, workdir):
        self.corner = corner
        self.workdir = Path(workdir)
        self.runs = 0

    def point(self, skew):
        """One run at a skew in seconds: the record of each test cycle."""
        self.runs += 1
        folder = self.workdir / f"run{self.runs:02d}"
        try:
            spice.run_deck(DECK, self.corner, folder, ["bias", "bbpd"], f".param skew={skew:.9e}\n")
        except spice.SimulationError as error:
            # Retry once 0.1 fs off: ngspice can stall on a breakpoint of the fb source at some skews.
            if "Timestep too small" not in str(error):
                raise
            print(f"time step stalled at skew {skew * 1e12:.5f} ps, retrying 0.1 fs later", flush=True)
            skew += NUDGE
            spice.run_deck(DECK, self.corner, folder, ["bias", "bbpd"], f".param skew={skew:.9e}\n")
        wave = read_wave(folder / "wave.txt")
        level = 0.5 * float(np.max(wave["ref"]))
        records = cycles(wave["time"], wave["ref"], wave["fb"], wave["early"], level)
        if len(records) != 5:
            raise ValueError(f"{len(records)} ref edges in {folder}, expected 5")
        if not (records[0]["after"] and not records[1]["after"] and records[3]["after"]):
            raise ValueError(f"early misses a 0.5 ns lead or lag in {folder}")
        for record in records:
            if not record["held"]:
                raise ValueError(f"early did not hold through the cycle at {record['ref'] * 1e9:.2f} ns in {folder}")
        tests = [records[index] for index in TEST_CYCLES]
        time = wave["time"]
        span = (time >= records[3]["ref"]) & (time < records[4]["ref"])
        supply = -np.trapezoid(wave["supply"][span], time[span]) / np.ptp(time[span])
        ground = np.trapezoid(wave["ground"][span], time[span]) / np.ptp(time[span])
        return {
            "skew": float(np.mean([test["skew"] for test in tests])),
            "source": skew,
            "early": [test["after"] for test in tests],
            "delay": [test["delay"] for test in tests],
            "supply": supply,
            "ground": ground,
        }


def show(label, point):
    delays = " ".join("-" if delay is None else f"{delay * 1e12:.0f}" for delay in point["delay"])
    print(f"{label} {point['source'] * 1e12:+9.4f} ps (pins {point['skew'] * 1e12:+9.4f} ps): "
          f"early {int(point['early'][0])}{int(point['early'][1])}, delay ps {delays}", flush=True)


def measure(corner, workdir, skews_ps=SKEWS_PS, bisections=BISECTIONS):
    """Sweep, then bisect the decision after early low and after early high."""
    bench = Bench(corner, workdir)
    points = []
    for skew in skews_ps:
        point = bench.point(skew * 1e-12)
        show("skew", point)
        points.append(point)

    # bisect each prior state on the source skew
    offsets = []
    for prior in (0, 1):
        decisions = [p["early"][prior] for p in points]
        low, high = decision_offset([p["source"] for p in points], decisions)
        for _ in range(bisections):
            middle = 0.5 * (low + high)
            point = bench.point(middle)
            show(f"bisect after {prior}", point)
            points.append(point)
            if point["early"][prior]:
                high = middle
            else:
                low = middle
        pins = decision_offset([p["skew"] for p in points], [p["early"][prior] for p in points])
        offsets.append(0.5 * (pins[0] + pins[1]))
    offset = 0.5 * (offsets[0] + offsets[1])

    # fit regeneration on the decisions near the offset
    distances, delays = [], []
    for point in points:
        for prior in (0, 1):
            distance = abs(point["skew"] - offsets[prior])
            if point["delay"][prior] is not None and 0 < distance <= 2e-12:
                distances.append(distance)
                delays.append(point["delay"][prior])
    base, tau = regeneration(distances, delays)
    far = [p for p in points if abs(p["skew"] - offset) >= 10e-12]
    rise = [d for p in far for d in p["delay"] if d is not None and p["early"][0]]
    fall = [d for p in far for d in p["delay"] if d is not None and not p["early"][0]]
    if not rise or not fall:
        raise ValueError("the sweep holds no clear decision on one side of the offset")
    nominal = max(rise + fall)
    every = [d for p in points for d in p["delay"] if d is not None]
    return {
        "offset_ps": offset * 1e12,
        "hysteresis_ps": (offsets[0] - offsets[1]) * 1e12,
        "clk_to_early_ps": nominal * 1e12,
        "clk_to_early_rise_ps": max(rise) * 1e12,
        "clk_to_early_fall_ps": max(fall) * 1e12,
        "slowest_ps": max(every) * 1e12,
        "tau_ps": tau * 1e12,
        "window_settle_fs": window(base, tau, SETTLE) * 1e15,
        "window_slow_fs": window(base, tau, 1.2 * nominal) * 1e15,
        "supply_ua": np.mean([p["supply"] for p in points]) * 1e6,
        "total_ua": np.mean([p["ground"] for p in points]) * 1e6,
        "runs": bench.runs,
    }


def main():
    parser = argparse.ArgumentParser(description="Sweep the bbpd over fb-to-ref skew at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir")
    parser.add_argument("--bisections", type=int, default=BISECTIONS)
    args = parser.parse_args()
    workdir = Path(args.workdir or ROOT / "build" / "bbpd" / args.corner)
    print(f"bbpd sweep at {args.corner} in {workdir}", flush=True)
    figures = measure(args.corner, workdir, bisections=args.bisections)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
