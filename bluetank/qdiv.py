"""Quadrature divider bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.dco import parse_ndiv
from bluetank.measure import crossings, frequency

DECK = spice.ROOT / "benches" / "qdiv.sp"
BLOCKS = ["bias", "dco_core", "coarse_bank", "fine_bank", "dco_buf", "qdiv", "tspc_div", "bbpd"]
TARGET = {32: 4.0e9, 24: 3.0e9}
# Design coarse steps, used to move from one code towards the lock code
COARSE_STEP = {32: 6.4e6, 24: 4.8e6}
MID_COARSE = 64
MID_FINE = 32
COARSE_CODES = 128
# Lock codes that earlier runs of this bench found, as first guesses only: each run measures its own
FIRST_CODE = {("tt", 32): 74, ("ss", 32): 105, ("ff", 32): 38,
              ("tt", 24): 74, ("ss", 24): 103, ("ff", 24): 40,
              ("ss_cold", 32): 98, ("ff_hot", 32): 44, ("ss_cold", 24): 99, ("ff_hot", 24): 45}
LOCK_RUNS = 3
# Skip the plain Newton solve from zero: it takes the HBT thermal nodes to NaN, after which gmin and
# source stepping both failed on some mismatch samples. Gmin stepping from the start converges on
# them and costs a third of the plain solve. The other settings stay as fallbacks.
# The last two shunt every node to ground with 1 TOhm, which gmin stepping then converges with at
# ss and -40 C, where every other setting ends in NaN on the feedback divider's dynamic nodes. The
# shunt stays in the transient, where it draws 1 pA per volt. In 4G at ss and -40 C the shunt alone
# still fails after the plain solve's NaN, so the last setting skips that solve as the first does.
OPERATING_POINT_OPTIONS = ["noopiter", "gminsteps=0", "", "itl1=1000", "gmin=1e-11", "rshunt=1e12",
                           "noopiter rshunt=1e12"]
# A tank within this many coarse steps of the target is close enough for duty and spacing
LOCK_TOLERANCE = 1
STEPS_PER_CYCLE = 50
# Every run starts from the latches' balanced point, and division is judged from 10 ns on: a divider
# that needs a large disturbance to leave balance, or falls back to it, reads as not dividing.
JUDGED_FROM = 10e-9
MEASURE_CYCLES = 2
# A quarter of the 0.7 V differential output swing counts as dividing
START_LEVEL = 0.175
# The base-collector junction of the buffer pair must stay this far from forward bias
VBC_LIMIT = 0.4
SIGNALS = ["v(p)", "v(n)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(div2)", "v(fb)", "v(ckp)", "v(ckn)",
           "v(xbuf.bp)", "v(xbuf.bn)", "v(xbuf.cp)", "v(xbuf.cn)", "v(xbuf.et)",
           "i(vvddq)", "i(vvccb)", "i(vvcc)"]


def tank_frequency(ndiv):
    if ndiv not in TARGET:
        raise ValueError(f"ndiv must be one of {sorted(TARGET)}, not {ndiv}")
    return TARGET[ndiv]


def time_step(ndiv):
    return 1 / (STEPS_PER_CYCLE * tank_frequency(ndiv))


def run_length(ndiv):
    """Judged start plus room for the first rising edge and the whole output cycles after it, with the
    tank up to 10% below its target, as at the middle code."""
    return JUDGED_FROM + (MEASURE_CYCLES + 1.5) * 2 / tank_frequency(ndiv)


def bench_deck(header, cells, ndiv, coarse, fine, stop, options=""):
    """The plain deck with the corner, the blocks, the codes, the run length and any solver options put in."""
    tank_frequency(ndiv)
    if not (isinstance(coarse, int) and 0 <= coarse < COARSE_CODES):
        raise ValueError(f"coarse code {coarse!r} is outside 0 to {COARSE_CODES - 1}")
    if not (isinstance(fine, int) and 0 <= fine <= 64):
        raise ValueError(f"fine code {fine!r} is outside 0 to 64")
    if not stop > 0:
        raise ValueError(f"run length {stop!r} is not positive")
    lines = DECK.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{DECK} does not end with .end")
    overrides = (f".param ndiv={ndiv} coarse={coarse} fine={fine} "
                 f"tstep={time_step(ndiv):.6g} tstop={stop:.6g} tstart=0")
    return "\n".join([f"{lines[0]} (ndiv {ndiv}, coarse {coarse}, fine {fine})",
                      f".include {header}", f".include {cells}",
                      f".include {spice.ROOT / 'blocks' / 'dco.sp'}",
                      *lines[1:-1], overrides, *([f".options {options}"] if options else []),
                      ".end"]) + "\n"


def lock_code(measured, ndiv, coarse=MID_COARSE):
    """Coarse code nearest the target, from the frequency at a known code and the design step."""
    target = tank_frequency(ndiv)
    if not np.isfinite(measured) or not 0.5 * target < measured < 1.5 * target:
        raise ValueError(f"tank frequency {measured!r} Hz is not near the {target / 1e9:g} GHz target")
    code = coarse + int(round((target - measured) / COARSE_STEP[ndiv]))
    if not 0 <= code < COARSE_CODES:
        raise ValueError(f"the target needs coarse code {code}, outside the bank")
    return code


def read_table(path, names):
    """Columns written by wrdata with a single time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing waveform table {path}")
    lines = path.read_text().split("\n")
    header = spice.table_header(path, lines[0], names)
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} has empty or ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def whole_cycles(time, value, level, start):
    """Rising crossings after start and the one falling crossing inside each cycle between them."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]

    # Refuse a waveform that is not a steady clock
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising crossings after {start:.4g} s, fewer than two cycles")
    lengths = np.diff(rises)
    typical = np.median(lengths)
    if np.any(np.abs(lengths - typical) > 0.1 * typical):
        raise ValueError(f"cycles after {start:.4g} s differ in length by more than 10 percent")
    inside = []

    # Pair each cycle with its one falling crossing
    for first, second in zip(rises[:-1], rises[1:]):
        cycle_falls = falls[(falls > first) & (falls < second)]
        if cycle_falls.size != 1:
            raise ValueError(f"{cycle_falls.size} falling crossings in the cycle at {first:.4g} s")
        inside.append(cycle_falls[0])
    return rises, np.array(inside)


def duty_cycle(time, value, level, start):
    """Percent of each whole cycle after start that the value spends above level."""
    rises, falls = whole_cycles(time, value, level, start)
    return 100 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])


def frequency_after(time, value, level, start):
    rises, _ = whole_cycles(time, value, level, start)
    return (rises.size - 1) / (rises[-1] - rises[0])


def worst_signed(values):
    """The value furthest from zero, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return max(values, key=abs)


def edge_spacings(time, i_diff, q_diff, start):
    """Degrees beyond 90 by which each Q edge follows its I edge, rising and falling apart.

    A rising I edge is paired with the next rising Q edge, and a falling one with the next
    falling Q edge, so a duty error in either output shows up in one of the two lists.
    """
    i_rises, i_falls = whole_cycles(time, i_diff, 0.0, start)
    q_rises = crossings(time, q_diff, 0.0, "rise")
    q_falls = crossings(time, q_diff, 0.0, "fall")
    period = (i_rises[-1] - i_rises[0]) / (i_rises.size - 1)
    rising, falling = [], []
    for i_rise, i_fall in zip(i_rises[:-1], i_falls):
        q_rise = q_rises[(q_rises > i_rise) & (q_rises < i_rise + period)]
        q_fall = q_falls[(q_falls > i_fall) & (q_falls < i_fall + period)]
        if q_rise.size != 1 or q_fall.size != 1:
            raise ValueError(f"Q does not cross exactly once a cycle after I at {i_rise:.4g} s")
        rising.append(360 * (q_rise[0] - i_rise) / period - 90)
        falling.append(360 * (q_fall[0] - i_fall) / period - 90)
    return np.array(rising), np.array(falling)


def quadrature_error(time, i_diff, q_diff, start):
    """Signed spacing error of I to Q in degrees at the worst single edge."""
    rising, falling = edge_spacings(time, i_diff, q_diff, start)
    return worst_signed(np.concatenate((rising, falling)))


def division_start(time, value, period, level):
    """Rising zero crossing that begins the final run of cycles of the given period swinging past +-level."""
    rises = crossings(time, value, 0.0, "rise")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    steady = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = (time > first) & (time < second)
        steady.append(abs(second - first - period) <= 0.1 * period and inside.any()
                      and value[inside].max() > level and value[inside].min() < -level)

    # Walk back from the end over the unbroken run of good cycles
    count = 0
    for good in reversed(steady):
        if not good:
            break
        count += 1
    if count < 2:
        raise ValueError(f"the last {count} cycles swing past {level:.3g} V at the divided period, fewer than two")
    return rises[len(steady) - count]


def worst_duty(duties):
    """The duty cycle furthest from 50 percent."""
    values = list(duties)
    if not values:
        raise ValueError("no duty cycles")
    return max(values, key=lambda duty: abs(duty - 50))


def mean_over(time, value, start, stop):
    """Time average of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)


def tank_figures(table, start):
    """Frequency and differential peak swing of the tank after start."""
    time = table["time"]
    swing = table["v(p)"] - table["v(n)"]
    after = time >= start
    return {"tank_freq_hz": frequency(time[after], swing[after], 0.0),
            "tank_swing_v": np.ptp(swing[after]) / 2}


def buffer_figures(table, start, stop):
    """Clock, pair stress and supply currents between start and stop."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    clock = table["v(ckp)"] - table["v(ckn)"]
    # The pair's p-side device drives cn and its n-side device drives cp
    collector_emitter = np.maximum(table["v(xbuf.cp)"], table["v(xbuf.cn)"]) - table["v(xbuf.et)"]
    base_collector = np.concatenate((table["v(xbuf.bp)"][window] - table["v(xbuf.cn)"][window],
                                     table["v(xbuf.bn)"][window] - table["v(xbuf.cp)"][window]))
    return {
        "clock_swing_vpp": np.ptp(clock[window]),
        "clock_peak_v": np.ptp(table["v(ckp)"][window]) / 2,
        "clock_cm_v": mean_over(time, (table["v(ckp)"] + table["v(ckn)"]) / 2, start, stop),
        "buf_vce_max_v": np.max(collector_emitter[window]),
        "buf_vbc_max_v": np.max(base_collector),
        "buf_vbc_min_v": np.min(base_collector),
        "idd_ma": -1e3 * mean_over(time, table["i(vvddq)"], start, stop),
        "icc_ma": -1e3 * mean_over(time, table["i(vvccb)"], start, stop),
    }


def figures(table, ndiv, start):
    """Duty cycles, quadrature and buffer figures over the whole output cycles after start.

    The divider counts as dividing only where every output cycle from start on swings past the
    division level at the divided period.
    """
    time = table["time"]
    i_diff = table["v(ip)"] - table["v(in)"]
    q_diff = table["v(qp)"] - table["v(qn)"]
    output = tank_frequency(ndiv) / 2

    # Report the buffer alone when I does not divide from start on
    try:
        began = division_start(time, i_diff, 1 / output, START_LEVEL)
        if began > start:
            raise ValueError(f"the last unbroken run of divided cycles begins at {began * 1e9:.3g} ns, "
                             f"after {start * 1e9:.3g} ns")
    except ValueError as error:
        print(f"no division: {error}", flush=True)
        return {"divides": 0, "swing_i_vpp": np.ptp(i_diff[time >= start]),
                **tank_figures(table, start), **buffer_figures(table, start, time[-1])}

    # Keep whole cycles of I
    rises, _ = whole_cycles(time, i_diff, 0.0, start)
    if rises.size - 1 < MEASURE_CYCLES:
        raise ValueError(f"only {rises.size - 1} whole output cycles after settling")
    stop = rises[-1]
    window = (time >= start) & (time <= stop)

    # Take every duty cycle from the differential zero crossings
    duties = {
        "duty_i_pct": duty_cycle(time, i_diff, 0.0, start),
        "duty_q_pct": duty_cycle(time, q_diff, 0.0, start),
        "duty_ib_pct": duty_cycle(time, -i_diff, 0.0, start),
        "duty_qb_pct": duty_cycle(time, -q_diff, 0.0, start),
    }
    rising, falling = edge_spacings(time, i_diff, q_diff, start)
    return {
        "divides": 1,
        "division_start_ns": began * 1e9,
        "freq_ghz": frequency_after(time, i_diff, 0.0, start) / 1e9,
        "swing_i_vpp": np.ptp(i_diff[window]),
        "swing_q_vpp": np.ptp(q_diff[window]),
        **duties,
        "duty_pct": worst_duty(duties.values()),
        "quad_rise_deg": worst_signed(rising),
        "quad_fall_deg": worst_signed(falling),
        "quad_error_deg": worst_signed(np.concatenate((rising, falling))),
        **tank_figures(table, start),
        **buffer_figures(table, start, stop),
    }


def simulate(header, cells, ndiv, coarse, workdir, first=None):
    """One run from balance and the solver settings that gave its operating point, trying first the
    settings given, then the list in order, the next whenever the operating point fails."""
    workdir = Path(workdir)
    table = workdir / "qdiv.txt"
    failures = []
    order = OPERATING_POINT_OPTIONS if first is None else [first, *OPERATING_POINT_OPTIONS]
    for options in dict.fromkeys(order):
        if table.exists():
            table.unlink()
        try:
            spice.run(bench_deck(header, cells, ndiv, coarse, MID_FINE, run_length(ndiv), options), workdir, "qdiv")
        except spice.SimulationError as error:
            if "operating point" not in str(error):
                raise
            failures.append(options or "default")
            print(f"  operating point failed with {options or 'default'} settings", flush=True)
            continue
        return read_table(table, SIGNALS), options
    raise spice.SimulationError(f"the operating point failed with every setting: {', '.join(failures)}")


def judged(table, ndiv, coarse):
    """Figures of one run from JUDGED_FROM on, with its coarse code and the tank's offset from its target."""
    result = figures(table, ndiv, JUDGED_FROM)
    result["lock_coarse"] = coarse
    result["tank_error_pct"] = 100 * (result["tank_freq_hz"] / tank_frequency(ndiv) - 1)
    return result


def start_figures(lock, middle):
    """The start from balance at the lock code and at the middle code: 1 where both divide, else 0."""
    return {"mid_divides": middle["divides"], "mid_swing_i_vpp": middle["swing_i_vpp"],
            "mid_tank_ghz": middle["tank_freq_hz"] / 1e9,
            "start_divides": min(lock["divides"], middle["divides"])}


def run(corner_name, ndiv, workdir, middle=True):
    """Run the divider on the tank from balance, moving the coarse code until the tank sits at its lock
    code, and with middle, once more at the middle code, where the oscillator starts after reset."""
    workdir = Path(workdir)
    header, cells = spice.context(workdir, corner_name, BLOCKS)
    header, cells = header.resolve(), cells.resolve()
    coarse = FIRST_CODE.get((corner_name, ndiv), MID_COARSE)

    # Stop once the target lies within the tolerance of a code that ran, or nearest a code that ran,
    # and keep the closer one of two codes that point at each other. Each run starts from the solver
    # settings that the last one needed, which spares the failed operating points at ss and -40 C.
    runs, settings = {}, None
    for attempt in range(1, LOCK_RUNS + 1):
        print(f"run {attempt}: coarse {coarse}", flush=True)
        table, settings = simulate(header, cells, ndiv, coarse, workdir / f"run{attempt}", settings)
        measured = tank_figures(table, JUDGED_FROM)["tank_freq_hz"]
        runs[coarse] = (abs(measured - tank_frequency(ndiv)), table)
        nearest = lock_code(measured, ndiv, coarse)
        print(f"  tank at {measured / 1e9:.5f} GHz, nearest code {nearest}", flush=True)
        if abs(nearest - coarse) <= LOCK_TOLERANCE or nearest in runs:
            coarse = min(runs, key=lambda code: runs[code][0])
            table = runs[coarse][1]
            break
        coarse = nearest
    else:
        raise ValueError(f"the tank did not settle on a lock code in {LOCK_RUNS} runs")

    result = judged(table, ndiv, coarse)
    result["lock_runs"] = attempt

    # Start once more at the middle code
    if middle:
        print(f"middle code {MID_COARSE}", flush=True)
        table = runs[MID_COARSE][1] if MID_COARSE in runs else \
            simulate(header, cells, ndiv, MID_COARSE, workdir / "middle", settings)[0]
        result.update(start_figures(result, figures(table, ndiv, JUDGED_FROM)))
    return result


def run_at(corner_name, ndiv, coarse, workdir):
    """Run the divider on the tank from balance at one coarse code."""
    workdir = Path(workdir)
    header, cells = spice.context(workdir, corner_name, BLOCKS)
    print(f"run at coarse {coarse}", flush=True)
    table, _ = simulate(header.resolve(), cells.resolve(), ndiv, coarse, workdir / "run1")
    return judged(table, ndiv, coarse)


def main():
    parser = argparse.ArgumentParser(description="Quadrature divider bench")
    spice.bench_arguments(parser)
    parser.add_argument("--coarse", type=int, help="one coarse code in place of the lock code and the middle code")
    args = parser.parse_args()
    try:
        ndiv = parse_ndiv(args.ndiv)
        tank_frequency(ndiv)
        spice.corner(args.corner)
        if args.coarse is not None and not 0 <= args.coarse < COARSE_CODES:
            raise ValueError(f"coarse code {args.coarse} is outside 0 to {COARSE_CODES - 1}")
    except (ValueError, spice.SimulationError) as error:
        print(f"qdiv bench: bad input: {error}", file=sys.stderr)
        return 2
    workdir = Path(args.workdir or spice.ROOT / "build" / "qdiv" / f"{args.corner}.{ndiv}")
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"running the qdiv bench at {args.corner}, ndiv {ndiv}, seed {seed or 'none'}, in {workdir}", flush=True)
    try:
        # A mismatch sample measures the spacing at the lock code; the nominal run also starts at the middle code
        if args.coarse is not None:
            result = run_at(args.corner, ndiv, args.coarse, workdir)
        else:
            result = run(args.corner, ndiv, workdir, middle=not seed)
    except (spice.SimulationError, ValueError) as error:
        print(f"qdiv bench failed: {error}", file=sys.stderr)
        return 1
    result["cpu_s"] = spice.child_cpu()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if result["divides"] and result["buf_vbc_max_v"] >= VBC_LIMIT:
        print(f"warning: buffer base-collector at {result['buf_vbc_max_v']:.3f} V, "
              f"at or above {VBC_LIMIT} V", flush=True)
    if result.get("mid_divides") == 0:
        print(f"qdiv bench: no division from balance at the middle code {MID_COARSE}: I swings "
              f"{result['mid_swing_i_vpp']:.3g} Vpp from {JUDGED_FROM * 1e9:.3g} ns on", flush=True)
    if not result["divides"]:
        print(f"qdiv bench: no division from balance at {args.corner}, ndiv {ndiv}: the I output swings "
              f"{result['swing_i_vpp']:.3g} Vpp at coarse {result['lock_coarse']} from {JUDGED_FROM * 1e9:.3g} ns on",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
