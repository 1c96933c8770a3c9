"""TSPC feedback divider benches"""

import argparse
import math
from pathlib import Path

import numpy as np

from bluetank import spice

STAGES = 8
CLOCK_GHZ = {16: 2.0, 12: 1.5}


class MeasureError(ValueError):
    pass


# Logic model of the counter

def stages(sel16):
    return 8 if sel16 else 6


def next_state(state, sel16, rst_n=True):
    """One clk rising edge of the eight stages, as the transistors compute it."""
    q = [int(bit) for bit in state]
    if len(q) != STAGES or any(bit not in (0, 1) for bit in q):
        raise MeasureError(f"not an eight-stage state: {state!r}")
    if not rst_n:
        d0 = 0
    else:
        d0 = 1 - (q[7] if sel16 else q[5])
    d1 = 1 if q[0] + q[1] + (1 - q[4]) >= 2 else 0
    d6 = q[5] if sel16 else 0
    return (d0, d1, q[1], q[2], q[3], q[4], d6, q[6])


def fb_level(state, sel16):
    """fb = not st7 and (sel16 or not st5): not st7 in /16, not st5 in /12."""
    return int(not state[7] and (sel16 or not state[5]))


def legal_states(sel16):
    """The Johnson sequence from the all-zero state, one entry per clk edge."""
    n = stages(sel16)
    q = [0] * STAGES
    sequence = []
    for _ in range(2 * n):
        sequence.append(tuple(q))
        q = [1 - q[n - 1]] + q[:n - 1] + [0] * (STAGES - n)
    return sequence


def clocks_to_legal(state, sel16, rst_n=True, limit=64):
    """Clk edges until the counter is in its legal cycle (or, in reset, all zero)."""
    target = set(legal_states(sel16)) if rst_n else {(0,) * STAGES}
    state = tuple(int(bit) for bit in state)
    for count in range(limit + 1):
        if state in target:
            return count
        state = next_state(state, sel16, rst_n)
    raise MeasureError(f"state does not settle within {limit} edges")


def parse_state(text):
    """'10100000' lists st0 first."""
    if len(text) != STAGES or set(text) - {"0", "1"}:
        raise MeasureError(f"not an eight-stage state: {text!r}")
    return tuple(int(bit) for bit in text)


def format_state(state):
    return "".join(str(int(bit)) for bit in state)


# Waveform measurements

def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges_per_period(clock_rises, fb_rises):
    """Clk rising edges in each fb period (after one fb rise, up to the next)."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if fb_rises.size < 2:
        raise MeasureError("fewer than two fb rising edges")
    counts = []
    for start, stop in zip(fb_rises[:-1], fb_rises[1:]):
        counts.append(int(np.count_nonzero((clock_rises > start) & (clock_rises <= stop))))
    return counts


def period_and_duty(fb_rises, fb_falls):
    """Mean period and high fraction over the whole fb cycles."""
    fb_rises = np.asarray(fb_rises, dtype=float)
    fb_falls = np.asarray(fb_falls, dtype=float)
    if fb_rises.size < 2:
        raise MeasureError("fewer than two fb rising edges")
    highs = []
    for start, stop in zip(fb_rises[:-1], fb_rises[1:]):
        fall = fb_falls[(fb_falls > start) & (fb_falls < stop)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} fb falling edges in the period from {start:.4g} s")
        highs.append(fall[0] - start)
    periods = np.diff(fb_rises)
    return float(periods.mean()), float(np.sum(highs) / np.sum(periods))


def counted_delays(clock_rises, release, events, counted):
    """Delay of each event from the clk edge that the counter counted for it.

    counted[k] numbers that edge for events[k] from 0 at the first clk edge after release, so a
    delay longer than a clock period reads long instead of short by a period.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    after = clock_rises[clock_rises > release]
    events = np.asarray(events, dtype=float)
    if events.size == 0 or events.size != len(counted):
        raise MeasureError(f"{events.size} events for {len(counted)} counted edges")
    delays = []
    for event, index in zip(events, counted):
        if not 0 <= index < after.size:
            raise MeasureError(f"counted clk edge {index} lies outside the {after.size} edges after release")
        delay = event - after[index]
        if delay <= 0:
            raise MeasureError(f"the event at {event:.4g} s comes before its counted clk edge")
        delays.append(delay)
    return np.asarray(delays)


def fb_fall_edges(rows, first_edge, sel16):
    """Clk edges after which the model's fb falls, in one mode."""
    levels = [fb_level(row, sel16) for row in rows]
    return [first_edge + j for j in range(1, len(rows)) if levels[j - 1] and not levels[j]]


def sample_states(time, columns, clock_rises, level, lead):
    """Stage outputs just before each clk rising edge, lead seconds ahead of it."""
    time = np.asarray(time, dtype=float)
    rows = []
    for edge in clock_rises:
        moment = edge - lead
        if moment < time[0] or moment > time[-1]:
            raise MeasureError(f"sample time {moment:.4g} s is outside the run")
        rows.append(tuple(int(np.interp(moment, time, np.asarray(column)) > level)
                          for column in columns))
    return rows


def worst(values, key=None):
    """Largest entry; refuses an empty list."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=key)


def mean_over(time, value, start, stop):
    """Time average of a waveform between two instants."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


# Waveform file

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        heading = handle.readline().split()
    expected = ["time"] + [name.lower() for name in names]
    found = [name.lower() for name in heading]
    if found != expected:
        raise MeasureError(f"{path} has columns {heading}, expected {expected}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if data.shape[1] != len(expected) or data.shape[0] < 2:
        raise MeasureError(f"{path} holds {data.shape} values, expected {len(expected)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinity")
    return {name: data[:, index] for index, name in enumerate(["time"] + list(names))}


# Mode-change plan

def switching_plan(reset_edges=14):
    """Edges at which sel16 changes so that every phase of both counts is left once.

    sel16 changes between edge e - 1 and edge e. After each change, and after reset release
    at edge reset_edges, the plan runs one feedback cycle of the new mode, then two fb rises
    and one edge more, so that one whole fb period ends ahead of the edge before the next
    change. It then waits for the next phase to leave. Returns the changes as (e, sel16), the
    edge count of the run, and the modelled state after every edge.
    """
    targets = []
    for index in range(16):
        targets.append((1, index))
        targets.append((0, index % 12))
    states = [(0,) * STAGES] * reset_edges
    sel16 = 1

    def run_one_period(change):
        first = change + 2 * stages(sel16) - 1
        rises = 0
        while rises < 2:
            states.append(next_state(states[-1], sel16))
            rose = fb_level(states[-1], sel16) and not fb_level(states[-2], sel16)
            if rose and len(states) - 1 >= first:
                rises += 1
        states.append(next_state(states[-1], sel16))

    switches = []
    change = reset_edges
    for leaving, phase in targets:
        if leaving != sel16:
            raise MeasureError("plan lost track of the mode")
        run_one_period(change)
        sequence = legal_states(sel16)
        if states[-1] not in sequence:
            raise MeasureError(f"plan left the legal cycle at edge {len(states) - 1}")
        while sequence.index(states[-1]) != phase:
            states.append(next_state(states[-1], sel16))
        sel16 = 1 - sel16
        change = len(states)
        switches.append((change, sel16))
    run_one_period(change)
    return switches, len(states), states


# Bench decks

LEAD = 0.1          # state sample ahead of the next clk edge, in clk periods
CLOCK_DELAY = 0.25e-9
MAX_STEP = 10e-12   # 50 steps a 2 GHz cycle
FB_LOAD = 15        # detector input 5 fF and 100 um of wire
STATE_LOAD = 7      # logic input 2 fF and 50 um of wire


def device(name, kind, drain, gate, source, width):
    model, bulk = ("sg13_lv_pmos", "vdrv") if kind == "p" else ("sg13_lv_nmos", "0")
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l=0.13u ng=1 "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def clock_driver(tag, period, out):
    """PULSE source behind two kit inverters, in phase with the source."""
    high = period / 2 - 20e-12
    return "\n".join([
        f"V{tag}src {tag}pin 0 PULSE(0 {{vdd}} {CLOCK_DELAY:.6g} 20p 20p {high:.6g} {period:.6g})",
        device(f"{tag}a1", "p", f"{tag}mid", f"{tag}pin", "vdrv", 2),
        device(f"{tag}a2", "n", f"{tag}mid", f"{tag}pin", "0", 1),
        device(f"{tag}b1", "p", out, f"{tag}mid", "vdrv", 4),
        device(f"{tag}b2", "n", out, f"{tag}mid", "0", 2),
    ])


def control(tag, out, points):
    """PWL source behind a kit resistor of about 1.7 kOhm."""
    pwl = " ".join(f"{time:.6g} {level}" for time, level in points)
    return (f"V{tag} {tag}src 0 PWL({pwl})\n"
            f"X{tag}r {tag}src {out} 0 rppd w=0.5u l=3u")


def divider(tag, clock, sel16, rst_n):
    """The divider on its own supply, with the detector and logic loads."""
    states = " ".join(f"{tag}st{i}" for i in range(STAGES))
    lines = [f"V{tag}dd {tag}vdd 0 {{vdd}}",
             f"X{tag} {tag}vdd 0 {clock} {sel16} {rst_n} {tag}fb {states} tspc_div",
             f"X{tag}cfb {tag}fb 0 cparasitic c={FB_LOAD}f"]
    for i in range(STAGES):
        lines.append(f"X{tag}cst{i} {tag}st{i} 0 cparasitic c={STATE_LOAD}f")
    return "\n".join(lines)


def deck(title, context, body, stop, vectors, extra=""):
    head, cells = context
    return (f"* {title}\n.include {head}\n.include {cells}\n"
            f"Vdrv vdrv 0 {{vdd}}\n{body}\n{extra}"
            f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata waves.dat {' '.join(vectors)}\n.endc\n.end\n")


def edge_time(index, period):
    """Bench time of clk source edge index."""
    return CLOCK_DELAY + index * period


def between_edges(index, period):
    """Bench time halfway between edges index - 1 and index."""
    return edge_time(index, period) - period / 2


def step(points, time, level, rise=30e-12):
    previous = points[-1][1]
    points.append((time, previous))
    points.append((time + rise, level))


def simulate(text, workdir, names):
    spice.run(text, workdir, "bench")
    return read_wrdata(Path(workdir) / "waves.dat", names)


def corner_context(workdir, corner):
    workdir = Path(workdir)
    return spice.context(workdir, corner, ["tspc_div"]), float(spice.corner(corner)["vdd"])


# Mode bench

RESET_EDGES = 16
MODE_PERIODS = 4


def run_modes(corner, workdir):
    """Both modes at their own clock, from reset release, with period, duty, delay and current."""
    context, vdd = corner_context(workdir, corner)

    # Build one divider a mode, each on its own clock and supply
    parts, vectors, stop = [], [], 0.0
    for division in (16, 12):
        tag = f"d{division}"
        period = 1e-9 / CLOCK_GHZ[division]
        release = between_edges(RESET_EDGES, period)
        stop = max(stop, release + (MODE_PERIODS + 1.5) * division * period)
        parts.append(clock_driver(tag, period, f"{tag}clk"))
        parts.append(control(f"{tag}sel", f"{tag}sel16", [(0, vdd if division == 16 else 0)]))
        parts.append(control(f"{tag}rst", f"{tag}rst_n", [(0, 0), (release, 0), (release + 30e-12, vdd)]))
        parts.append(divider(tag, f"{tag}clk", f"{tag}sel16", f"{tag}rst_n"))
        vectors += [f"v({tag}clk)", f"v({tag}fb)", f"v({tag}rst_n)", f"i(v{tag}dd)"]
    text = deck("tspc_div modes", context, "\n".join(parts), stop, vectors)
    print(f"tspc_div modes at {corner}: {stop * 1e9:.0f} ns", flush=True)
    waves = simulate(text, workdir, vectors)

    # Measure from the second fb rise after release
    time = waves["time"]
    level = vdd / 2
    figures = {}
    for division in (16, 12):
        tag = f"d{division}"
        clock = crossings(time, waves[f"v({tag}clk)"], level, "rise")
        rises = crossings(time, waves[f"v({tag}fb)"], level, "rise")
        falls = crossings(time, waves[f"v({tag}fb)"], level, "fall")
        release = crossings(time, waves[f"v({tag}rst_n)"], level, "rise")
        if release.size != 1:
            raise MeasureError(f"{release.size} rst_n releases in the {tag} run")
        rises_after = rises[rises > release[0]]
        if rises_after.size < MODE_PERIODS + 1:
            raise MeasureError(f"only {rises_after.size} fb rising edges after release in the {tag} run")
        first = rises_after[0]
        first_edge = clock[clock < first][-1]
        steady = rises_after[1:]
        counts = edges_per_period(clock, steady)
        period, duty = period_and_duty(steady, falls)
        current = -mean_over(time, waves[f"i(v{tag}dd)"], steady[0], steady[-1])

        # Pair every fb edge with the clk edge that the model counts for it
        sel16 = int(division == 16)
        falls_after = falls[(falls > steady[0]) & (falls < steady[-1])]
        rows = model_rows((0,) * STAGES, -1, [(0, sel16)], (rises_after.size + 1) * division)
        model_rises, _ = fb_rise_edges(rows, -1, [(0, sel16)])
        model_falls = fb_fall_edges(rows, -1, sel16)
        model_falls = [edge for edge in model_falls if edge > model_rises[1]]
        rise_delays = counted_delays(clock, release[0], steady, model_rises[1:1 + steady.size])
        fall_delays = counted_delays(clock, release[0], falls_after, model_falls[:falls_after.size])
        figures.update({
            f"div{division}_fb_period_ns": period * 1e9,
            f"div{division}_fb_duty_pct": duty * 100,
            f"div{division}_edges_min": min(counts),
            f"div{division}_edges_max": max(counts),
            f"div{division}_clk_to_fb_rise_ps": float(rise_delays.max() * 1e12),
            f"div{division}_clk_to_fb_fall_ps": float(fall_delays.max() * 1e12),
            f"div{division}_release_edges": int(np.count_nonzero((clock > release[0]) & (clock <= first))),
            f"div{division}_release_to_fb_ns": (first - release[0]) * 1e9,
            f"div{division}_first_clk_to_fb_ps": (first - first_edge) * 1e12,
            f"div{division}_current_ma": current * 1e3,
        })
    return figures


# Settling after a mode change or from an illegal state

def settling(rows, first_edge, schedule, end_edge):
    """Phase left and edges to settle for each entry of a sel16 schedule.

    rows[j] is the sampled state after edge first_edge + j, where edge -1 stands for the
    starting state. schedule lists (edge, sel16) in order, each mode taking effect at that
    edge. A segment that does not settle, or that leaves its legal cycle after settling,
    raises.
    """
    if not schedule:
        raise MeasureError("empty schedule")
    if len(rows) != end_edge - first_edge:
        raise MeasureError(f"{len(rows)} sampled states for edges {first_edge} to {end_edge - 1}")

    def state_after(edge):
        return rows[edge - first_edge]

    report = []
    previous_sel16 = None
    for index, (edge, sel16) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else end_edge
        if edge - 1 < first_edge or stop > end_edge or stop <= edge:
            raise MeasureError(f"segment from edge {edge} lies outside the sampled states")
        sequence = legal_states(sel16)
        before = state_after(edge - 1)
        phase = None
        if previous_sel16 is not None and before in legal_states(previous_sel16):
            phase = legal_states(previous_sel16).index(before)
        settle = None
        for count in range(stop - edge + 1):
            if state_after(edge - 1 + count) in sequence:
                settle = count
                break
        if settle is None:
            raise MeasureError(f"no legal state in the sel16={sel16} segment from edge {edge}; "
                               f"last {format_state(state_after(stop - 1))}")
        for later in range(edge + settle, stop):
            expected = sequence[(sequence.index(state_after(later - 1)) + 1) % len(sequence)]
            if state_after(later) != expected:
                raise MeasureError(f"state {format_state(state_after(later))} after edge {later}, "
                                   f"expected {format_state(expected)}")
        report.append({"edge": edge, "sel16": sel16, "phase": phase, "settle": settle,
                       "settled_edge": edge + settle, "stop": stop})
        previous_sel16 = sel16
    return report


def model_rows(start, first_edge, schedule, end_edge):
    """Modelled states after each edge, from the state after edge first_edge."""
    rows = [tuple(start)]
    modes = dict(schedule)
    sel16 = None
    for edge in range(first_edge + 1, end_edge):
        sel16 = modes.get(edge, sel16)
        if sel16 is None:
            raise MeasureError(f"no mode for edge {edge}")
        rows.append(next_state(rows[-1], sel16))
    return rows


def fb_rise_edges(rows, first_edge, schedule):
    """Clk edges after which the model's fb rises before the next edge, and those after which it may.

    In the interval after an edge, fb first follows the new state and then the mode chosen by a
    sel16 change before the next edge. When the second step undoes the first, the pulse between
    them is a few tens of ps wide and may or may not reach fb, so that edge is only optional.
    """
    if not schedule:
        raise MeasureError("empty schedule")
    modes = dict(schedule)
    sel16 = modes.get(first_edge + 1, schedule[0][1])
    level = fb_level(rows[0], sel16)
    rises, optional = [], []
    for j in range(1, len(rows)):
        edge = first_edge + j
        middle = fb_level(rows[j], sel16)
        sel16 = modes.get(edge + 1, sel16)
        after = fb_level(rows[j], sel16)
        if after and not level:
            rises.append(edge)
        elif after == level != middle:
            optional.append(edge)
        level = after
    return rises, optional


def fb_follows_model(clock_rises, fb_rises, rows, first_edge, schedule):
    """Each fb rise must follow a clk edge after which the model's fb rises, once, or may."""
    launched = []
    for rise in fb_rises:
        earlier = np.nonzero(np.asarray(clock_rises) < rise)[0]
        if earlier.size:
            launched.append(int(earlier[-1]))
    rises, optional = fb_rise_edges(rows, first_edge, schedule)
    launched = [edge for edge in launched if first_edge < edge < first_edge + len(rows)]
    follows = (len(set(launched)) == len(launched) and set(rises) <= set(launched)
               and set(launched) <= set(rises) | set(optional))
    return follows, launched, rises


def settled_periods(clock_rises, fb_rises, report):
    """Clk edges in each fb period that starts and ends inside a settled segment."""
    clock_rises = np.asarray(clock_rises)
    periods = []
    for index, segment in enumerate(report):
        stop_edge = segment["stop"]
        # A rise launched by the edge that reached the legal cycle still closes an irregular period.
        start_time = clock_rises[segment["settled_edge"]]
        # A sel16 change before the next segment can move fb after the edge ahead of it.
        if index + 1 < len(report):
            stop_edge -= 1
        stop_time = clock_rises[stop_edge] if stop_edge < clock_rises.size else math.inf
        inside = [rise for rise in fb_rises if start_time < rise < stop_time]
        for first, second in zip(inside[:-1], inside[1:]):
            count = int(np.count_nonzero((clock_rises > first) & (clock_rises <= second)))
            periods.append((segment["sel16"], count))
    return periods


def periods_after_changes(clock_rises, fb_rises, schedule, end_edge):
    """Clk edges in each whole fb period once one feedback cycle has passed after each change.

    schedule lists (edge, sel16) as in settling. For a change at edge e into a count of n, a
    period counts when its first fb rise comes after edge e + n - 1 and its second before the
    edge ahead of the next change (or of end_edge). Returns one record a change, and a change
    without a whole period gets an empty list of counts.
    """
    if not schedule:
        raise MeasureError("empty schedule")
    clock_rises = np.asarray(clock_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if clock_rises.ndim != 1 or fb_rises.ndim != 1:
        raise MeasureError("clk and fb edges must be 1-D lists")
    if clock_rises.size < end_edge:
        raise MeasureError(f"{clock_rises.size} clk edges, expected at least {end_edge}")
    records = []
    for index, (edge, sel16) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else end_edge
        if edge < 0 or stop <= edge or stop > end_edge:
            raise MeasureError(f"change at edge {edge} lies outside edges 0 to {end_edge - 1}")
        division = 2 * stages(sel16)
        first = edge + division - 1
        counts = []
        if first < stop - 1:
            inside = fb_rises[(fb_rises > clock_rises[first]) & (fb_rises < clock_rises[stop - 1])]
            if inside.size >= 2:
                counts = edges_per_period(clock_rises, inside)
        records.append({"edge": edge, "sel16": sel16, "counts": counts})
    return records


def period_faults(records):
    """Changes followed by no whole fb period, and fb periods of the wrong length."""
    if not records:
        raise MeasureError("no changes to judge")
    faults = []
    for record in records:
        division = 2 * stages(record["sel16"])
        if not record["counts"]:
            faults.append(f"no whole fb period after the change to /{division} at edge {record['edge']}")
        for count in record["counts"]:
            if count != division:
                faults.append(f"{count} clk edges in an fb period after the change to /{division} "
                              f"at edge {record['edge']}")
    return faults


# Mode-change and illegal-state benches

def sampled_rows(waves, tag, clock, level, first_edge, end_edge, period):
    """States after edges first_edge to end_edge - 1, each read just before the next edge."""
    columns = [waves[f"v({tag}st{i})"] for i in range(STAGES)]
    moments = [clock[edge + 1] for edge in range(first_edge, end_edge)]
    return sample_states(waves["time"], columns, moments, level, LEAD * period)


def state_vectors(tag):
    return [f"v({tag}clk)", f"v({tag}fb)"] + [f"v({tag}st{i})" for i in range(STAGES)]


def judge(waves, tag, vdd, period, first_edge, end_edge, schedule, start_state):
    """Transistor states against the model, settling, and fb periods after settling."""
    level = vdd / 2
    clock = crossings(waves["time"], waves[f"v({tag}clk)"], level, "rise")
    if clock.size < end_edge + 1:
        raise MeasureError(f"{clock.size} clk edges, expected at least {end_edge + 1}")

    # Compare sampled states with the model
    rows = sampled_rows(waves, tag, clock, level, first_edge, end_edge, period)
    expected = model_rows(start_state, first_edge, schedule, end_edge)
    differ = [first_edge + j for j, (row, model) in enumerate(zip(rows, expected)) if row != model]
    report = settling(rows, first_edge, schedule, end_edge)

    # Check fb against the model and count whole settled periods
    fb_rises = crossings(waves["time"], waves[f"v({tag}fb)"], level, "rise")
    follows, _, _ = fb_follows_model(clock, fb_rises, rows, first_edge, schedule)
    periods = settled_periods(clock, fb_rises, report)
    wrong = [count for sel16, count in periods if count != 2 * stages(sel16)]

    # Count whole periods one feedback cycle after each change
    change_periods = periods_after_changes(clock, fb_rises, schedule, end_edge)
    return {"report": report, "model_mismatches": differ, "fb_follows_model": follows,
            "periods": periods, "wrong_periods": wrong, "change_periods": change_periods,
            "change_faults": period_faults(change_periods)}


def run_switching(corner, workdir):
    """sel16 changed at every phase of both counts, at 2.0 GHz, from reset."""
    context, vdd = corner_context(workdir, corner)
    period = 1e-9 / CLOCK_GHZ[16]
    reset_edges = 14
    switches, edges, _ = switching_plan(reset_edges)

    # Build sel16 from the plan, each change halfway between two clk edges
    sel_points = [(0, vdd)]
    for edge, sel16 in switches:
        step(sel_points, between_edges(edge, period), vdd if sel16 else 0)
    release = between_edges(reset_edges, period)
    stop = edge_time(edges, period) + period / 4

    # Run and judge from the all-zero state left by reset
    tag = "s"
    body = "\n".join([
        clock_driver(tag, period, f"{tag}clk"),
        control(f"{tag}sel", f"{tag}sel16", sel_points),
        control(f"{tag}rst", f"{tag}rst_n", [(0, 0), (release, 0), (release + 30e-12, vdd)]),
        divider(tag, f"{tag}clk", f"{tag}sel16", f"{tag}rst_n"),
    ])
    vectors = state_vectors(tag)
    print(f"tspc_div sel16 switching at {corner}: {len(switches)} changes, {stop * 1e9:.0f} ns",
          flush=True)
    waves = simulate(deck("tspc_div sel16 switching", context, body, stop, vectors), workdir, vectors)
    schedule = [(reset_edges, 1)] + switches
    result = judge(waves, tag, vdd, period, reset_edges - 1, edges, schedule, (0,) * STAGES)
    result["switches"] = switches
    return result


def illegal_run_edges(state, sel16):
    """Edges to run: settling, then two whole fb periods."""
    settle = clocks_to_legal(state, sel16)
    rows = [tuple(state)]
    rises = 0
    while rises < 3 or len(rows) - 1 < settle:
        rows.append(next_state(rows[-1], sel16))
        if fb_level(rows[-1], sel16) and not fb_level(rows[-2], sel16) and len(rows) - 1 > settle:
            rises += 1
    return len(rows) - 1


def run_illegal(corner, workdir, state, sel16):
    """Start from a state set with .ic on the stage outputs and let the counter run."""
    context, vdd = corner_context(workdir, corner)
    division = 2 * stages(sel16)
    period = 1e-9 / CLOCK_GHZ[16]
    edges = illegal_run_edges(state, sel16)
    stop = edge_time(edges, period) + period / 4
    tag = "i"
    # Odd stages of the TSPC chain hold the complement of their state bit.
    levels = [vdd * (bit if i % 2 == 0 else 1 - bit) for i, bit in enumerate(state)]
    initial = " ".join(f"v(x{tag}.s{i})={level:g}" for i, level in enumerate(levels))
    body = "\n".join([
        clock_driver(tag, period, f"{tag}clk"),
        control(f"{tag}sel", f"{tag}sel16", [(0, vdd if sel16 else 0)]),
        control(f"{tag}rst", f"{tag}rst_n", [(0, vdd)]),
        divider(tag, f"{tag}clk", f"{tag}sel16", f"{tag}rst_n"),
    ])
    vectors = state_vectors(tag)
    print(f"tspc_div from {format_state(state)} in /{division} at {corner}: {stop * 1e9:.0f} ns",
          flush=True)
    waves = simulate(deck(f"tspc_div from {format_state(state)}", context, body, stop, vectors,
                          extra=f".ic {initial}\n"), workdir, vectors)
    return judge(waves, tag, vdd, period, -1, edges, [(0, sel16)], tuple(state))


# Command line

def summarize(result, label):
    """Figures of a judged run, printed as name = value."""
    report = result["report"]
    figures = {}
    for sel16 in (1, 0):
        division = 2 * stages(sel16)
        segments = [segment for segment in report if segment["sel16"] == sel16]
        if segments:
            figures[f"{label}_settle{division}_edges_max"] = worst(s["settle"] for s in segments)
    figures[f"{label}_model_mismatches"] = len(result["model_mismatches"])
    figures[f"{label}_fb_follows_model"] = int(result["fb_follows_model"])
    figures[f"{label}_periods_checked"] = len(result["periods"])
    figures[f"{label}_periods_wrong"] = len(result["wrong_periods"])
    return figures


def phases_left(report):
    """Phases of the count at which each mode was left, by the mode left."""
    left = {16: set(), 12: set()}
    for previous, segment in zip(report[:-1], report[1:]):
        if segment["phase"] is not None:
            left[2 * stages(previous["sel16"])].add(segment["phase"])
    return left


def main():
    parser = argparse.ArgumentParser(description="TSPC divider benches")
    parser.add_argument("bench", choices=["modes", "switching", "illegal"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--state", default="10100000", help="starting state, st0 first")
    parser.add_argument("--sel16", type=int, choices=[0, 1], default=1)
    parser.add_argument("--workdir")
    args = parser.parse_args()
    workdir = Path(args.workdir or spice.ROOT / "build" / "tspc_div" / f"{args.bench}.{args.corner}")
    if args.bench == "modes":
        figures = run_modes(args.corner, workdir)
    elif args.bench == "switching":
        result = run_switching(args.corner, workdir)
        figures = summarize(result, "switching")
        for division, phases in phases_left(result["report"]).items():
            figures[f"switching_phases_left{division}"] = len(phases)
        figures["switching_change_periods"] = sum(len(r["counts"]) for r in result["change_periods"])
        figures["switching_change_faults"] = len(result["change_faults"])
    else:
        result = run_illegal(args.corner, workdir, parse_state(args.state), args.sel16)
        figures = summarize(result, "illegal")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
