"""Reference spur bench"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bluetank import dco, qdiv, spice
from bluetank.dco import parse_ndiv
from bluetank.measure import crossings

DECK = spice.ROOT / "benches" / "spur.sp"
BANK_DECK = spice.ROOT / "benches" / "spur_bank.sp"
TANK_MODEL = spice.ROOT / "models" / "behavioural" / "spur_tank.sp"
BLOCKS = ["bias", "dco_core", "coarse_bank", "fine_bank", "dco_buf", "qdiv", "tspc_div", "bbpd"]
REFERENCE = 125e6
TARGET = {32: 4.0e9, 24: 3.0e9}
BAND = {32: 1, 24: 0}
OUTPUT_DIVISION = 2
FINE_UNITS = 64
# Loaded tank Q from the AC run of the tank in 4G, used in both bands
TANK_Q = 6.5
STEPS_PER_CYCLE = 50
RELEASE = 1.0e-9
# Clock to fb of the divider chain, so that the first reference edge meets the first fb edge
CHAIN_DELAY = 0.55e-9
BANK_SETTLE_CYCLES = 4
BANK_CYCLES = 4
# The fine bank's channel nodes recover from the start kick over about 5 ns
SETTLE_CYCLES = 2
# An even count, because the modulator pattern repeats every two reference cycles
MEASURE_CYCLES = 4
SIGNALS = ["v(p)", "v(n)", "v(fb)", "v(ref)", "v(f32)", "v(early)"]
# Narrow-band FM holds while the sidebands stay small beside the carrier
MAX_BETA = 0.3


# Spur arithmetic

def phase_deviation(edges):
    """Phase of each rising tank edge against a straight line fitted through all of them, in radians.

    A late edge is a phase lag and reads negative. The fit removes the mean frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8:
        raise ValueError(f"{edges.size} edges, fewer than the 8 that a phase fit needs")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times are not finite and increasing")
    count = np.arange(edges.size)
    slope, offset = np.polyfit(count, edges, 1)
    return -2 * np.pi * (edges - (offset + slope * count)) / slope


def phase_tones(edges, base, harmonics):
    """Peak phase deviation, in radians, at each multiple of base up to harmonics, from the tank edges.

    The edge times are fitted at once with a straight line and the tones, because a tone over
    whole periods still correlates with a line, so a line fitted first would take part of it away.
    """
    edges = np.asarray(edges, dtype=float)
    phase_deviation(edges)
    span = (edges[-1] - edges[0]) * edges.size / (edges.size - 1)
    periods = span * base
    if abs(periods - round(periods)) > 0.05 or round(periods) < 1:
        raise ValueError(f"the window holds {periods:.3f} periods of {base:.4g} Hz, not a whole number")
    count = np.arange(edges.size)
    columns = [np.ones(edges.size), count]
    for multiple in range(1, harmonics + 1):
        angle = 2 * np.pi * multiple * base * edges
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)
    period = solution[1]
    cosines, sines = solution[2::2], solution[3::2]
    return 2 * np.pi * np.hypot(cosines, sines) / period


def spur_dbc(beta, division=1):
    """Narrow-band FM: each sideband of peak phase deviation beta is 20 log10(beta/2) below the carrier.

    Dividing the carrier by division divides the phase deviation too.
    """
    beta = float(beta)
    if not np.isfinite(beta) or beta <= 0:
        raise ValueError(f"phase deviation {beta!r} rad is not positive")
    if division not in (1, 2):
        raise ValueError(f"division must be 1 or 2, not {division!r}")
    if beta / division > MAX_BETA:
        raise ValueError(f"phase deviation {beta / division:.3g} rad is too large for narrow-band FM")
    return 20 * math.log10(beta / division / 2)


def tank_edges(time, swing, start, cycles):
    """Rising zero crossings of the tank in a window of whole reference cycles."""
    stop = start + cycles / REFERENCE
    edges = crossings(time, swing, 0.0, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 8 * cycles:
        raise ValueError(f"{edges.size} tank edges in {cycles} reference cycles")
    return edges


def reference_spur(edges):
    """Peak phase deviation of the tank at the reference frequency and at half of it, in radians."""
    tones = phase_tones(edges, REFERENCE / 2, 8)
    return tones[1], tones[0]


def cycle_frequencies(edges, start, cycles):
    """Mean tank frequency in each reference cycle of the window."""
    result = []
    for cycle in range(cycles):
        first = start + cycle / REFERENCE
        inside = edges[(edges >= first) & (edges < first + 1 / REFERENCE)]
        if inside.size < 3:
            raise ValueError(f"{inside.size} tank edges in reference cycle {cycle}")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


# Tank set-up

def tank_parameters(frequency, fine_gain, unit_capacitance, load_capacitance, swing):
    """Inductance, capacitance, loss and drive of a tank at frequency whose fine unit moves it by fine_gain.

    A unit of capacitance unit_capacitance moves f by f du / (2 C), so C follows from the fitted gain,
    and the behavioural capacitance is what the bank, the buffer and the wires leave of it.
    """
    values = [frequency, fine_gain, unit_capacitance, load_capacitance, swing]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"tank inputs must be positive: {values}")
    total = frequency * unit_capacitance / (2 * fine_gain)
    if total <= load_capacitance:
        raise ValueError(f"the fitted gain needs {total * 1e15:.1f} fF, under the "
                         f"{load_capacitance * 1e15:.1f} fF that the loads alone give")
    omega = 2 * np.pi * frequency
    inductance = 1 / (omega ** 2 * total)
    resistance = TANK_Q * omega * inductance
    return {"ltank": inductance, "ctank": total - load_capacitance, "rtank": resistance,
            "ilim": np.pi * swing / (4 * resistance)}


def fitted_gain(corner, ndiv, workdir):
    """Fine gain and swing from the transistor oscillator at both ends of the fine bank."""
    coarse = qdiv.FIRST_CODE.get((corner, ndiv), qdiv.MID_COARSE)
    results = dco.measure(corner, BAND[ndiv], [(coarse, 0), (coarse, FINE_UNITS)], Path(workdir))
    bottom, top = results[(coarse, 0)], results[(coarse, FINE_UNITS)]
    gain = (top["frequency"] - bottom["frequency"]) / FINE_UNITS
    if not gain > 0:
        raise ValueError(f"the fine bank does not raise the frequency at coarse {coarse}")
    return {"coarse": coarse, "fine_gain_hz": gain, "f_bottom_hz": bottom["frequency"],
            "f_top_hz": top["frequency"], "swing_v": (bottom["amplitude"] + top["amplitude"]) / 2}


def deck(body_path, header, cells, lines, extra=()):
    body = Path(body_path).read_text().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise ValueError(f"{body_path} does not end with .end")
    return "\n".join([body[0], f".include {header}", f".include {cells}", *extra,
                      *body[1:-1], *lines, ".end"]) + "\n"


def fundamental_capacitance(time, current, frequency, swing, cycles):
    """Differential capacitance from the current into p, driven at swing differential peak.

    The sources drive sin(wt), so a capacitance draws its fundamental current in cos(wt). The
    supply's branch current flows out of the circuit, hence the sign.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start = time[-1] - cycles / frequency
    if not cycles >= 1 or start < time[0]:
        raise ValueError(f"the run is shorter than {cycles} cycles of {frequency:.4g} Hz")
    inside = time >= start
    points = np.linspace(start, time[-1], 50 * cycles + 1)
    values = -np.interp(points, time[inside], current[inside])
    quadrature = 2 * np.trapezoid(values * np.cos(2 * np.pi * frequency * points), points) / (points[-1] - start)
    return quadrature / (2 * np.pi * frequency * swing)


def bank_capacitance(header, cells, frequency, swing, workdir):
    """Capacitance at the tank swing of the mid code with its loads, and of one unit."""
    period = 1 / frequency
    lines = [f".param ftank={frequency:.6g} swing={swing:.6g} tstep={period / STEPS_PER_CYCLE:.6g} "
             f"tstop={(BANK_SETTLE_CYCLES + BANK_CYCLES) * period:.6g}"]
    table = Path(workdir) / "bank.txt"
    if table.exists():
        table.unlink()
    spice.run(deck(BANK_DECK, header, cells, lines), workdir, "bank")
    waves = qdiv.read_table(table, ["i(vpa)", "i(vpb)", "i(vpc)"])
    mid, low, high = (fundamental_capacitance(waves["time"], waves[name], frequency, swing, BANK_CYCLES)
                      for name in ("i(vpa)", "i(vpb)", "i(vpc)"))
    unit = (low - high) / FINE_UNITS
    if not unit > 0:
        raise ValueError(f"the fine bank's capacitance does not fall with its code: {low:.4g} to {high:.4g} F")
    return mid, unit


def spur_run(header, cells, ndiv, tank, workdir, toggle=1):
    """One transient with the fine unit toggling (or held) and the tank edges back."""
    period = 1 / TARGET[ndiv]
    division = ndiv // OUTPUT_DIVISION
    reference = RELEASE + division * OUTPUT_DIVISION * period + CHAIN_DELAY
    stop = reference + (SETTLE_CYCLES + MEASURE_CYCLES) / REFERENCE + 0.2e-9
    overrides = (f".param ndiv={ndiv} ltank={tank['ltank']:.6g} ctank={tank['ctank']:.6g} "
                 f"rtank={tank['rtank']:.6g} ilim={tank['ilim']:.6g} tstep={period / STEPS_PER_CYCLE:.6g} "
                 f"tstop={stop:.6g} trelease={RELEASE:.6g} tref={reference:.6g} toggle={toggle}")
    table = Path(workdir) / "spur.txt"
    for options in qdiv.OPERATING_POINT_OPTIONS:
        if table.exists():
            table.unlink()
        lines = [overrides] + ([f".options {options}"] if options else [])
        try:
            spice.run(deck(DECK, header, cells, lines, [f".include {TANK_MODEL}"]), workdir, "spur")
        except spice.SimulationError as error:
            if "operating point" not in str(error):
                raise
            print(f"  operating point failed with {options or 'default'} settings", flush=True)
            continue
        return qdiv.read_table(table, SIGNALS), reference
    raise spice.SimulationError("the operating point of the spur run failed with every setting")


def measure(corner, ndiv, workdir):
    workdir = Path(workdir)
    if ndiv not in TARGET:
        raise ValueError(f"ndiv must be one of {sorted(TARGET)}, not {ndiv}")
    header, cells = spice.context(workdir, corner, BLOCKS)
    header, cells = header.resolve(), cells.resolve()
    target = TARGET[ndiv]

    # Fit the fine gain on the transistor oscillator
    print(f"fitting the fine gain at {corner}, ndiv {ndiv}", flush=True)
    fit = fitted_gain(corner, ndiv, workdir / "dco")
    print(f"  {fit['fine_gain_hz'] / 1e3:.1f} kHz a unit, swing {fit['swing_v']:.3f} V", flush=True)

    # Size the behavioural tank around the bank and its loads
    loads, unit = bank_capacitance(header, cells, target, fit["swing_v"], workdir / "bank")
    tank = tank_parameters(target, fit["fine_gain_hz"], unit, loads, fit["swing_v"])
    print(f"  unit {unit * 1e15:.3f} fF, loads {loads * 1e15:.1f} fF, tank {tank['ltank'] * 1e9:.3f} nH "
          f"{tank['ctank'] * 1e12:.3f} pF {tank['rtank']:.1f} Ohm", flush=True)

    # Run the loop's lock pattern on it
    print("running the toggling fine unit with the detector and the divider", flush=True)
    table, reference = spur_run(header, cells, ndiv, tank, workdir / "toggle")
    time = table["time"]
    swing = table["v(p)"] - table["v(n)"]
    start = reference + SETTLE_CYCLES / REFERENCE
    edges = tank_edges(time, swing, start, MEASURE_CYCLES)

    # Form the spur from the tank's phase at 125 MHz, then halve the deviation for the outputs
    beta, half = reference_spur(edges)
    per_cycle = cycle_frequencies(edges, start, MEASURE_CYCLES)
    fb_rises = crossings(time, table["v(fb)"], table["v(fb)"].max() / 2, "rise")
    ref_rises = crossings(time, table["v(ref)"], table["v(ref)"].max() / 2, "rise")
    skews = [fb - ref_rises[np.argmin(abs(ref_rises - fb))] for fb in fb_rises if fb > reference - 1e-9]
    return {
        "ref_spur_dbc": spur_dbc(beta, OUTPUT_DIVISION),
        "tank_spur_dbc": spur_dbc(beta),
        "half_ref_spur_dbc": spur_dbc(half, OUTPUT_DIVISION),
        "phase_dev_mrad": beta * 1e3,
        "fitted_gain_khz": fit["fine_gain_hz"] / 1e3,
        "fit_coarse": fit["coarse"],
        "tank_error_pct": 100 * (np.mean(per_cycle) / target - 1),
        "tank_swing_v": np.ptp(swing[time >= start]) / 2,
        "fitted_swing_v": fit["swing_v"],
        "fb_skew_ps": 1e12 * float(np.max(np.abs(skews))) if skews else float("nan"),
    }


def main():
    parser = argparse.ArgumentParser(description="Reference spur bench")
    spice.bench_arguments(parser)
    args = parser.parse_args()
    try:
        ndiv = parse_ndiv(args.ndiv)
        spice.corner(args.corner)
    except (ValueError, spice.SimulationError) as error:
        print(f"spur bench: bad input: {error}", file=sys.stderr)
        return 2
    workdir = Path(args.workdir or spice.ROOT / "build" / "spur" / f"{args.corner}.{ndiv}")
    print(f"running the spur bench at {args.corner}, ndiv {ndiv}, in {workdir}", flush=True)
    try:
        result = measure(args.corner, ndiv, workdir)
    except (spice.SimulationError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1
    result["cpu_s"] = spice.child_cpu()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
