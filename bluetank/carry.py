"""Coarse carry bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bluetank import dco, loop_parameters, spice
from bluetank.measure import crossings

DECK = spice.ROOT / "benches" / "carry.sp"
LEAVES = dco.LEAVES
OUTPUT = ("v(ip)", "v(in)")
MSB_CARRY = 2 ** (dco.COARSE_BITS - 1) - 1
SPAN = 2
EDGE = 50e-12

# Times in output periods (the tank's halved), so that both bands see the same count of edges.
# The window after a step holds at least four edges in each half down to 10% below the target.
# The divider's first edges settle within about 2.3 ns at tt in 4G, before the window opens.
WARM_PERIODS = 5
BEFORE_PERIODS = 3
HOLD_PERIODS = 8
AFTER_PERIODS = 5

# A tail still moving the frequency in the window after a step would bend the reference by
# this much over the hold, so a larger one fails the step.
MAX_TAIL_PS = 2.0
# Settled once the phase error stays within this band about its final value
SETTLE_BAND_PS = 1.0
# A fit window whose edges leave its line by more than this was not taken at a steady frequency
MAX_RESIDUAL_PS = 1.0


def carries(lock, span=SPAN):
    """Lower codes k of every carry k to k+1 within span codes of the lock code, and the MSB carry."""
    top = 2 ** dco.COARSE_BITS - 1
    if not (isinstance(lock, int) and 0 <= lock <= top):
        raise ValueError(f"lock code {lock!r} is outside 0 to {top}")
    lows = {k for k in range(max(lock - span, 0), min(lock + span, top)) if k % 2 == 1}
    lows.add(MSB_CARRY)
    return sorted(lows)


def fine_move(coarse_step_hz, fine_gain_hz):
    """Whole fine units that a recentre trades for one mean coarse step."""
    if not (coarse_step_hz > 0 and fine_gain_hz > 0):
        raise ValueError(f"coarse step {coarse_step_hz!r} Hz and fine gain {fine_gain_hz!r} Hz must be positive")
    return _room(int(round(coarse_step_hz / fine_gain_hz)))


def _room(units):
    if not 1 <= units <= dco.FINE_UNITS // 2:
        raise ValueError(f"a carry worth {units} fine units leaves no room in the fine bank")
    return units


def segment(low, units):
    """Codes up across the carry with the fine code moved down by the recentre's units, then back."""
    start = dco.FINE_UNITS // 2 + (units + 1) // 2
    codes = [(low, start), (low + 1, start - units), (low, start)]
    for coarse, fine in codes:
        dco.check_codes(1, coarse, fine)
    return codes


def schedule(band, codes, hold=HOLD_PERIODS):
    """Times at which each code of the list is driven, the first from the start, and the stop time."""
    if not (isinstance(hold, int) and hold >= 1):
        raise ValueError(f"a hold of {hold!r} output periods is not a positive whole number")
    output_period = 2.0 / dco.TARGET[band]
    first = (WARM_PERIODS + BEFORE_PERIODS) * output_period
    spacing = (hold + AFTER_PERIODS) * output_period
    times = [0.0] + [first + index * spacing for index in range(len(codes) - 1)]
    stop = first + (len(codes) - 1) * spacing
    return times, stop


def _levels(codes):
    """Level of every control pin at each code, by pin name."""
    pins = {f"c{bit}": [(coarse >> bit) & 1 for coarse, _ in codes] for bit in range(dco.COARSE_BITS)}
    pins.update({f"f{unit}": [int(unit < fine) for _, fine in codes] for unit in range(dco.FINE_UNITS)})
    return pins


def drive_lines(band, codes, times):
    """Ties for the pins that hold, and for those that change a pwl source with the logic's edges behind the same resistor."""
    levels = _levels(codes)
    changing = {pin for pin, values in levels.items() if len(set(values)) > 1}
    lines = []
    for line in dco.code_lines(band, *codes[0]).splitlines():
        pin = line.split()[1]
        if pin not in changing:
            lines.append(line)
            continue
        lines.append(line.replace(f" {pin} {line.split()[2]} ", f" {pin} drive_{pin} ", 1))
        points = [f"0 {'{vdd}' if levels[pin][0] else '0'}"]
        for index in range(1, len(codes)):
            before, after = levels[pin][index - 1], levels[pin][index]
            if before == after:
                continue
            start = times[index]
            points.append(f"{start:.6e} {'{vdd}' if before else '0'}")
            points.append(f"{start + EDGE:.6e} {'{vdd}' if after else '0'}")
        lines.append(f"vdrive_{pin} drive_{pin} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(head, cells, band, codes, hold=HOLD_PERIODS):
    """The bench deck with the corner, the blocks, the run length and the code drive put in."""
    times, stop = schedule(band, codes, hold)
    steps = " ".join(f"{coarse}/{fine}" for coarse, fine in codes)
    return dco.assemble(DECK, f"band {band}, codes {steps}", head, cells, band, stop, 0.0,
                        drive_lines(band, codes, times))


def output_edges(wave, names=OUTPUT):
    """Zero crossings of the differential output in time order, with +1 for rising and -1 for falling."""
    for name in ("time",) + tuple(names):
        if name not in wave:
            raise spice.SimulationError(f"waveform lacks {name}")
    time = wave["time"]
    swing = wave[names[0]] - wave[names[1]]
    rise = crossings(time, swing, 0.0, "rise")
    fall = crossings(time, swing, 0.0, "fall")
    edges = np.concatenate([rise, fall])
    sense = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(edges)
    return edges[order], sense[order]


def fit_edges(index, edges, sense):
    """Least-squares line through the edges: start, half period and half the rise-to-fall skew."""
    if index.size < 4 or np.unique(sense).size < 2:
        raise ValueError(f"a fit window holds {index.size} edges, fewer than the four it needs")
    matrix = np.column_stack([np.ones(index.size), index, sense / 2])
    solution, *_ = np.linalg.lstsq(matrix, edges, rcond=None)
    residual = float(np.abs(edges - matrix @ solution).max())
    if residual > MAX_RESIDUAL_PS * 1e-12:
        raise ValueError(f"an edge leaves the fitted line by {residual * 1e12:.2f} ps in a fit window")
    return solution


def step_hit(edges, sense, code_time, before, after):
    """Phase hit of one step against an instant step at the code edge.

    before and after are (start, stop) times of the fit windows. The reference keeps the phase of
    the fitted line before the step up to the code edge and from there runs at the fitted period after.
    Every edge from the code edge to the end of the window after counts.
    """
    index = np.arange(edges.size, dtype=float)
    inside = [(edges >= start) & (edges <= stop) for start, stop in (before, after)]
    if before[1] > code_time or after[0] < code_time:
        raise ValueError("fit windows must lie either side of the code edge")
    start_1, half_1, skew_1 = fit_edges(index[inside[0]], edges[inside[0]], sense[inside[0]])
    start_2, half_2, skew_2 = fit_edges(index[inside[1]], edges[inside[1]], sense[inside[1]])
    if not (half_1 > 0 and half_2 > 0):
        raise ValueError("a fit window gives no positive period")

    # instant step: phase of the line before at the code edge, period of the line after
    phase = (code_time - start_1) / half_1
    counted = (edges > code_time) & (edges <= after[1])
    if not counted.any():
        raise ValueError("no output edge after the code edge")
    reference = code_time + (index[counted] - phase) * half_2 + skew_2 * sense[counted] / 2
    error = edges[counted] - reference
    worst = int(np.argmax(np.abs(error)))

    # frequency in each half of the window after, for a tail still moving
    window = index[inside[1]]
    middle = window[(window.size + 1) // 2]
    halves = [inside[1] & (index < middle), inside[1] & (index >= middle)]
    if min(np.count_nonzero(half) for half in halves) < 4:
        raise ValueError("the window after holds too few edges to check the tail")
    early = fit_edges(index[halves[0]], edges[halves[0]], sense[halves[0]])[1]
    late = fit_edges(index[halves[1]], edges[halves[1]], sense[halves[1]])[1]
    tail = abs(late - early) * (index[counted][-1] - phase)

    # shape: final offset, time to settle, peak frequency error
    final = float(error[edges[counted] >= after[0]].mean())
    outside = np.nonzero(np.abs(error - final) > SETTLE_BAND_PS * 1e-12)[0]
    settle = float(edges[counted][outside[-1]] - code_time) if outside.size else 0.0
    even = edges[counted] - skew_2 * sense[counted] / 2
    frequency_error = half_2 / np.diff(even) if even.size > 1 else np.ones(1)
    frequency_error -= 1
    peak = int(np.argmax(np.abs(frequency_error)))
    return {
        "hit": float(error[worst]),
        "hit_time": float(edges[counted][worst] - code_time),
        "final": final,
        "settle": settle,
        "peak_frequency_error": float(frequency_error[peak]),
        "tail": float(tail),
        "half_before": float(half_1),
        "half_after": float(half_2),
    }


def worst_step(results):
    """The step with the largest phase hit in magnitude, and that hit."""
    if not results:
        raise ValueError("no steps to judge")
    name = max(results, key=lambda key: abs(results[key]["hit"]))
    return name, abs(results[name]["hit"])


def judge_run(wave, band, codes, hold=HOLD_PERIODS):
    """Hit of every step of one run from its output edges."""
    times, stop = schedule(band, codes, hold)
    output_period = 2.0 / dco.TARGET[band]
    edges, sense = output_edges(wave)
    if edges.size == 0 or edges[-1] < stop - output_period:
        raise ValueError("the outputs stop before the end of the run")
    results = {}
    for number in range(1, len(codes)):
        code_time = times[number] + EDGE / 2
        before = (times[number] - BEFORE_PERIODS * output_period, times[number])
        window_end = times[number + 1] if number + 1 < len(codes) else stop
        after = (window_end - AFTER_PERIODS * output_period, window_end)
        (coarse_1, fine_1), (coarse_2, fine_2) = codes[number - 1], codes[number]
        result = step_hit(edges, sense, code_time, before, after)
        result["codes"] = (coarse_1, fine_1, coarse_2, fine_2)
        results[f"{coarse_1}/{fine_1}>{coarse_2}/{fine_2}"] = result
    return results


def log_step(name, result, tank_hz):
    print(f"  step {name}: hit {result['hit'] * 1e12:+.2f} ps at {result['hit_time'] * 1e9:.2f} ns, "
          f"final {result['final'] * 1e12:+.2f} ps, settled {result['settle'] * 1e9:.2f} ns, "
          f"peak frequency error {result['peak_frequency_error'] * 1e2:+.3f}% "
          f"({result['peak_frequency_error'] * tank_hz / 1e6:+.1f} MHz at the tank), "
          f"frequency {0.5 / result['half_before'] / 1e9:.5f} to {0.5 / result['half_after'] / 1e9:.5f} GHz "
          f"at the outputs, tail {result['tail'] * 1e12:.2f} ps", flush=True)


def _run_step(corner, band, codes, hold, head, cells, workdir, low):
    (coarse_1, fine_1), (coarse_2, fine_2) = codes
    folder = workdir / f"band{band}_c{coarse_1}f{fine_1}_c{coarse_2}f{fine_2}"
    wave = folder / "carry.txt"
    if wave.exists():
        wave.unlink()
    print(f"{corner} band {band}: coarse {coarse_1} fine {fine_1} to coarse {coarse_2} fine {fine_2}", flush=True)
    start = spice.child_cpu()
    spice.run(deck(head, cells, band, codes, hold), folder, "carry")
    print(f"  {spice.child_cpu() - start:.1f} CPU s", flush=True)
    try:
        found = judge_run(dco.read_wave(wave), band, codes, hold)
    except ValueError as error:
        raise spice.SimulationError(f"carry {low}: {error}") from None
    for name, result in found.items():
        log_step(name, result, dco.TARGET[band])
    return found


def bench(corner, ndiv, workdir, hold=HOLD_PERIODS):
    band = dco.band_of_ndiv(ndiv)
    spice.corner(corner)
    workdir = Path(workdir)

    # lock code and the mean step's fine move from the loop's oscillator fit
    fit = loop_parameters.fit_oscillator(corner, band, workdir / "fit")
    units = fine_move(fit["coarse_step_hz"], fit["fine_gain_hz"])
    lows = carries(fit["coarse"])
    print(f"lock code {fit['coarse']}, {fit['coarse_step_hz'] / 1e6:.3f} MHz a mean coarse step, "
          f"{fit['fine_gain_hz'] / 1e3:.1f} kHz a fine unit: {units} units a recentre; "
          f"carries from {', '.join(str(low) for low in lows)}", flush=True)
    fit_cpu = spice.child_cpu()

    # Run each step from its own operating point. A recentre follows the last one by many
    # reference cycles, while the bank's gate low level takes about 13 ns to recover from an MSB
    # carry: at tt in 4G a step back 6.5 ns after one read +25 ps, and -9 ps from rest.
    # Both steps move the fine code by the mean step. The bits' weights, taken to add, put the MSB
    # carry at 33 units at ss in 4G, beyond the fine bank's room, and there 8 units in place of 20
    # moved the MSB hits by under 0.5 ps.
    head, cells = spice.context(workdir, corner, LEAVES)
    results = {}
    for low in lows:
        path = segment(low, units)
        for codes in (path[:2], path[1:]):
            results.update(_run_step(corner, band, codes, hold, head, cells, workdir, low))

    name, hit = worst_step(results)
    print(f"worst of {len(results)} steps with a hold of {hold} output periods: {name}", flush=True)
    figures = {
        "phase_hit_ps": hit * 1e12,
        "settle_max_ns": max(result["settle"] for result in results.values()) * 1e9,
        "tail_max_ps": max(result["tail"] for result in results.values()) * 1e12,
        "lock_coarse": fit["coarse"],
        "recentre_units": units,
        "fit_cpu_s": fit_cpu,
    }
    unsettled = [key for key, result in results.items() if result["tail"] > MAX_TAIL_PS * 1e-12]
    return figures, unsettled


def main():
    parser = argparse.ArgumentParser(description="Phase hit of coarse carries at the outputs at one corner")
    spice.bench_arguments(parser)
    parser.add_argument("--hold", type=int, default=HOLD_PERIODS, help=f"output periods from a code edge to the next window "
                        f"(sign-off: {HOLD_PERIODS})")
    args = parser.parse_args()
    try:
        ndiv = dco.parse_ndiv(args.ndiv)
        workdir = Path(args.workdir or spice.ROOT / "build" / "carry" / f"{args.corner}_{ndiv}")
        print(f"carry bench at {args.corner}, ndiv {ndiv}, in {workdir}", flush=True)
        figures, unsettled = bench(args.corner, ndiv, workdir, args.hold)
    except (ValueError, spice.SimulationError) as error:
        detail = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"carry bench failed: {detail}", file=sys.stderr)
        print(f"cpu_s = {spice.child_cpu():.1f}")
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {spice.child_cpu():.1f}")
    if unsettled:
        print(f"carry bench failed: the frequency still moves more than {MAX_TAIL_PS} ps' worth at the end "
              f"of the hold after {', '.join(unsettled)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
