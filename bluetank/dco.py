"""Oscillator corner bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.measure import amplitude, frequency

TARGET = {1: 4.0e9, 0: 3.0e9}
BAND_OF_NDIV = {32: 1, 24: 0}
STEPS_PER_PERIOD = 50
RUN_TIME = 10e-9
MEASURE_TIME = 4e-9
# In 10 ns runs at tt and ss the swing was within 3 percent and the frequency within 0.01 percent of
# its final value by 2.5 ns. The bench reads the 1.7 ns after that, so each half of the window holds two
# whole periods down to 2.4 GHz for the swing check. The model bench's fit uses the same runs, and
# the loop bench's fit reads 2 ns from 3 ns.
BENCH_RUN_TIME = 4.2e-9
BENCH_MEASURE_TIME = 1.7e-9
SHORT_RUN_TIME = 5e-9
SHORT_MEASURE_TIME = 2e-9
COARSE_BITS = 7
FINE_UNITS = 64
LEAVES = ["bias", "dco_core", "coarse_bank", "fine_bank", "dco_buf", "qdiv"]
DECK = spice.ROOT / "benches" / "dco.sp"

# The buffer's pair needs about 0.1 V differential at its bases, which see 0.6 of the tank.
MIN_SWING = 0.2
# Amplitude of the two halves of the window may differ by this fraction at most.
MAX_SWING_DRIFT = 0.05

BIT_CODES = [(2 ** bit, 0) for bit in range(COARSE_BITS)]

# Band ends and fine span at both ends, each coarse bit alone and the MSB carry, all at fine 0,
# and the mid code as a check of the tuning curves between
BENCH_CODES = ([(0, 0), (0, FINE_UNITS), (2 ** COARSE_BITS - 1, 0), (2 ** COARSE_BITS - 1, FINE_UNITS)]
               + BIT_CODES + [(2 ** (COARSE_BITS - 1) - 1, 0)]
               + [(2 ** (COARSE_BITS - 1), FINE_UNITS // 2)])


def check_codes(band, coarse, fine):
    if band not in TARGET:
        raise ValueError(f"band must be 0 or 1, not {band!r}")
    if not (isinstance(coarse, int) and 0 <= coarse < 2 ** COARSE_BITS):
        raise ValueError(f"coarse code {coarse!r} is outside 0 to {2 ** COARSE_BITS - 1}")
    if not (isinstance(fine, int) and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"fine code {fine!r} is outside 0 to {FINE_UNITS}")


def band_of_ndiv(ndiv):
    if ndiv not in BAND_OF_NDIV:
        raise ValueError(f"ndiv must be 32 or 24, not {ndiv!r}")
    return BAND_OF_NDIV[ndiv]


def parse_ndiv(text):
    """The mode as signoff passes it, "24" or "24.0"."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"ndiv {text!r} is not a number") from None
    if not value.is_integer():
        raise ValueError(f"ndiv {text!r} is not a whole number")
    band_of_ndiv(int(value))
    return int(value)


def code_lines(band, coarse, fine):
    """Tie every control pin high or low through its own kit resistor."""
    pins = [("band", band), ("en", 1)]
    pins += [(f"c{bit}", (coarse >> bit) & 1) for bit in range(COARSE_BITS)]
    pins += [(f"f{unit}", int(unit < fine)) for unit in range(FINE_UNITS)]
    return "\n".join(f"xr{pin} {pin} {'vdd' if high else 'vss'} vss rppd w=1u l=3u"
                     for pin, high in pins)


def deck(head, cells, band, coarse, fine, run_time=RUN_TIME, measure_time=MEASURE_TIME):
    """The bench deck with the corner, the blocks, the run length and the code ties put in."""
    check_codes(band, coarse, fine)
    if not 0 < measure_time < run_time:
        raise ValueError(f"window {measure_time:g} s does not fit in a {run_time:g} s run")
    return assemble(DECK, f"band {band} coarse {coarse} fine {fine}", head, cells, band, run_time,
                    run_time - measure_time, code_lines(band, coarse, fine))


def assemble(path, title, head, cells, band, stop, start, pins):
    """A deck of the oscillator benches: its title, the corner and blocks, the run and the pin lines put in."""
    step = 1.0 / TARGET[band] / STEPS_PER_PERIOD
    lines = path.read_text().splitlines()
    body = "\n".join(lines[1:])
    return (f"{lines[0]} ({title})\n"
            f".include {head}\n.include {cells}\n.include {spice.ROOT / 'blocks' / 'dco.sp'}\n"
            f".param tstep={step:.4e} tstop={stop:.4e} tstart={start:.4e}\n"
            f"{pins}\n{body}\n")


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no waveform written at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise spice.SimulationError(f"empty waveform file {path}")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"garbled waveform in {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"garbled waveform in {path}")
    return {name: data[:, column] for column, name in enumerate(names)}


def steady_swing(time, swing):
    """Differential amplitude, which must be above the minimum and no longer growing or decaying."""
    half = time[0] + (time[-1] - time[0]) / 2
    early = amplitude(time[time < half], swing[time < half])
    late = amplitude(time[time >= half], swing[time >= half])
    if late < MIN_SWING:
        raise ValueError(f"tank swing {late:.3f} V is under the {MIN_SWING} V minimum")
    if abs(late - early) > MAX_SWING_DRIFT * late:
        raise ValueError(f"tank swing moved from {early:.3f} to {late:.3f} V within the window")
    return late


def _node(wave, name):
    key = f"v(xdco.{name})"
    if key not in wave:
        raise spice.SimulationError(f"waveform lacks {key}")
    return wave[key]


def _peak(*differences):
    return max(float(np.abs(difference).max()) for difference in differences)


def stress(wave):
    """Largest gate-to-channel and drain-source voltage of each thin-oxide switch group."""
    gate = _node(wave, "xcore.swg")
    side_a, side_b = _node(wave, "xcore.ca"), _node(wave, "xcore.cb")
    result = {"switch_vgc": _peak(gate - side_a, gate - side_b), "switch_vds": _peak(side_a - side_b)}

    coarse_vgc, coarse_vds, pull_down_vgc = [], [], []
    for bit in range(COARSE_BITS):
        drain, source = _node(wave, f"xcoarse.xa{bit}"), _node(wave, f"xcoarse.xb{bit}")
        gate = _node(wave, f"xcoarse.g{bit}")
        coarse_vgc.append(_peak(gate - drain, gate - source))
        coarse_vds.append(_peak(drain - source))

        # Take both node pull-downs, which share h and s
        hold, sink = _node(wave, f"xcoarse.h{bit}"), _node(wave, f"xcoarse.s{bit}")
        pull_down_vgc.append(_peak(hold - drain, hold - source, hold - sink))
    result["coarse_vgc"] = max(max(coarse_vgc), max(pull_down_vgc))
    result["pull_down_vgc"] = max(pull_down_vgc)
    result["coarse_vds"] = max(coarse_vds)

    # Even units sit on xp and odd ones on xn, and units in one state share a waveform.
    channel = {0: _node(wave, "xfine.xp"), 1: _node(wave, "xfine.xn")}
    result["fine_vgc"] = max(_peak(_node(wave, f"xfine.g{unit}") - channel[unit % 2])
                             for unit in (0, 1, FINE_UNITS - 2, FINE_UNITS - 1))
    return result


def figures(wave):
    """Frequency, swing, supply current and peak device voltages of one run."""
    time = wave["time"]
    vp, vn = wave["v(p)"], wave["v(n)"]
    tail = _node(wave, "xcore.tail")
    base1, base2 = _node(wave, "xcore.b1"), _node(wave, "xcore.b2")
    swing = vp - vn
    result = {
        "amplitude": steady_swing(time, swing),
        "frequency": frequency(time, swing, 0.0),
        "clock_amplitude": amplitude(time, wave["v(ckp)"] - wave["v(ckn)"]),
        "icc": -float(wave["i(vvcc)"].mean()),
        "vce_max": max(float((vp - tail).max()), float((vn - tail).max())),
        "vbc_max": max(float((base1 - vp).max()), float((base2 - vn).max())),
    }
    result.update(stress(wave))
    result["oxide_stress"] = max(result["switch_vgc"], result["coarse_vgc"], result["fine_vgc"])
    result["vds_max"] = max(result["switch_vds"], result["coarse_vds"])
    return result


def measure(corner, band, codes, workdir, run_time=RUN_TIME, measure_time=MEASURE_TIME):
    """Run one transient for each (coarse, fine) pair, one after another, each in its own folder."""
    workdir = Path(workdir)
    head, cells = spice.context(workdir, corner, LEAVES)
    results = {}
    for coarse, fine in codes:
        name = f"band{band}_c{coarse}_f{fine}"
        print(f"{corner} band {band}: coarse {coarse} fine {fine}", flush=True)
        folder = workdir / name
        wave = folder / "dco.txt"
        if wave.exists():
            wave.unlink()
        spice.run(deck(head, cells, band, coarse, fine, run_time, measure_time), folder, "dco")
        try:
            result = figures(read_wave(wave))
        except ValueError as error:
            raise spice.SimulationError(f"{name}: {error}") from None
        print(f"  {result['frequency'] / 1e9:.5f} GHz, swing {result['amplitude']:.3f} V", flush=True)
        results[(coarse, fine)] = result
    return results


def bit_weights(results, anchor=(0, 0)):
    """Fall of u = 1/f^2 from code 0 as each coarse bit alone is set, and u at code 0, all at fine 0.

    Code 0 is the reference when it was run. Otherwise its u is solved from the anchor, a run at
    fine 0 with two or more bits set, so that the weights, taken to add, give the anchor exactly.
    """
    missing = sorted({*BIT_CODES, anchor} - set(results))
    if missing:
        raise ValueError(f"results lack codes {missing}")
    u = {code: 1.0 / results[code]["frequency"] ** 2 for code in {*BIT_CODES, anchor}}
    if (0, 0) in results:
        zero = 1.0 / results[(0, 0)]["frequency"] ** 2
    else:
        coarse, fine = anchor
        bits = [bit for bit in range(COARSE_BITS) if coarse >> bit & 1]
        if fine != 0 or len(bits) < 2:
            raise ValueError(f"anchor {anchor} must sit at fine 0 with two or more coarse bits set")
        zero = (u[anchor] - sum(u[(2 ** bit, 0)] for bit in bits)) / (1 - len(bits))
    weights = [zero - u[(2 ** bit, 0)] for bit in range(COARSE_BITS)]
    if not all(np.isfinite(weights)):
        raise ValueError(f"bit weights {weights} are not finite")
    return weights, zero


def carry_steps(weights):
    """Step at every coarse carry k to k+1 from the bits' weights, assumed to add."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (COARSE_BITS,) or not np.all(np.isfinite(weights)):
        raise ValueError(f"need {COARSE_BITS} finite bit weights, not {weights!r}")
    codes = np.arange(2 ** COARSE_BITS)
    bits = (codes[:, None] >> np.arange(COARSE_BITS)) & 1
    total = bits @ weights
    return np.diff(total)


def band_summary(results, band):
    """Band range against the target, coarse steps over every carry and the fine span.

    Frequencies go into u = 1/f^2, which is linear in the tank capacitance. Each bit's weight is
    the fall of u when that bit alone is set, and the worst carry comes from the weights. The
    measured MSB carry also counts, so the figure never lies below a step that was run.
    """
    top = 2 ** COARSE_BITS - 1
    need = set(BENCH_CODES)
    missing = sorted(need - set(results))
    if missing:
        raise ValueError(f"results lack codes {missing}")
    # convert to u = 1/f^2
    target = TARGET[band]
    freq = {code: results[code]["frequency"] for code in need}
    u = {code: 1.0 / value ** 2 for code, value in freq.items()}

    # weigh the bits and take every carry
    weights, _ = bit_weights(results)
    steps = carry_steps(weights)
    msb = 2 ** (COARSE_BITS - 1)
    steps[msb - 1] = max(steps[msb - 1], u[(msb - 1, 0)] - u[(msb, 0)])
    if np.any(steps <= 0):
        carry = int(np.argmin(steps))
        raise ValueError(f"coarse code {carry + 1} does not raise the frequency above code {carry}")
    worst = float(steps.max())
    worst_code = int(np.argmax(steps)) + 1

    # span the smaller fine range over the worst carry
    fine_u = min(u[(0, 0)] - u[(0, FINE_UNITS)], u[(top, 0)] - u[(top, FINE_UNITS)])

    # convert the steps to Hz along the bank
    fitted = u[(0, 0)] - np.concatenate([[0.0], np.cumsum(steps)])
    coarse_hz = np.diff(1.0 / np.sqrt(fitted))
    predicted_top = u[(0, 0)] - sum(weights)
    return {
        "below_target_pct": (target - freq[(0, 0)]) / target * 100,
        "above_target_pct": (freq[(top, FINE_UNITS)] - target) / target * 100,
        "fine_span_steps": fine_u / worst,
        "worst_carry": worst_code & -worst_code,
        "coarse_step_max_hz": float(coarse_hz.max()),
        "coarse_step_mean_hz": float(coarse_hz.mean()),
        "fine_unit_bottom_hz": (freq[(0, FINE_UNITS)] - freq[(0, 0)]) / FINE_UNITS,
        "fine_unit_top_hz": (freq[(top, FINE_UNITS)] - freq[(top, 0)]) / FINE_UNITS,
        "superposition_error_lsb": (predicted_top - u[(top, 0)]) / weights[0],
        "curve_error_mid_hz": float(tuning_curves(results, (FINE_UNITS // 2,))[FINE_UNITS // 2][msb]
                                    - results[(msb, FINE_UNITS // 2)]["frequency"]),
        "f_min_hz": freq[(0, 0)],
        "f_max_hz": freq[(top, FINE_UNITS)],
    }


def tuning_curves(results, fines=(0, FINE_UNITS // 2, FINE_UNITS)):
    """Frequency at every coarse code for each fine code, from the bit weights and the fine span.

    The fine span in u is taken linear in the coarse code between its values at the two ends.
    """
    top = 2 ** COARSE_BITS - 1
    u = {code: 1.0 / results[code]["frequency"] ** 2 for code in BENCH_CODES if code in results}
    missing = sorted(set(BENCH_CODES) - set(u))
    if missing:
        raise ValueError(f"results lack codes {missing}")
    weights, _ = bit_weights(results)
    coarse = np.arange(2 ** COARSE_BITS)
    base = u[(0, 0)] - np.concatenate([[0.0], np.cumsum(carry_steps(weights))])
    span_bottom = u[(0, 0)] - u[(0, FINE_UNITS)]
    span_top = u[(top, 0)] - u[(top, FINE_UNITS)]
    span = span_bottom + (span_top - span_bottom) * coarse / top
    return {fine: 1.0 / np.sqrt(base - span * fine / FINE_UNITS) for fine in fines}


def device_summary(results):
    """Smallest swing and the largest current and device voltages over the runs."""
    values = list(results.values())
    return {
        "swing_min_v": min(result["amplitude"] for result in values),
        "swing_max_v": max(result["amplitude"] for result in values),
        "clock_swing_min_v": min(result["clock_amplitude"] for result in values),
        "icc_ma": max(result["icc"] for result in values) * 1e3,
        "oxide_stress_v": max(result["oxide_stress"] for result in values),
        "switch_vgc_v": max(result["switch_vgc"] for result in values),
        "coarse_vgc_v": max(result["coarse_vgc"] for result in values),
        "fine_vgc_v": max(result["fine_vgc"] for result in values),
        "vds_max_v": max(result["vds_max"] for result in values),
        "vce_max_v": max(result["vce_max"] for result in values),
        "vbc_max_v": max(result["vbc_max"] for result in values),
    }


CODE_COLUMNS = ["coarse", "fine", "frequency_hz", "swing_v", "icc_a", "oxide_stress_v"]


def write_codes(path, results):
    with open(path, "w") as handle:
        handle.write(",".join(CODE_COLUMNS) + "\n")
        for (coarse, fine), result in sorted(results.items()):
            handle.write(f"{coarse},{fine},{result['frequency']:.6f},{result['amplitude']:.5f},"
                         f"{result['icc']:.6e},{result['oxide_stress']:.5f}\n")


def read_codes(path):
    """Results of a bench run folder's code table, keyed by (coarse, fine)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no code table at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != CODE_COLUMNS:
        raise ValueError(f"{path} does not start with the code table heading")
    results = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            coarse, fine = int(fields[0]), int(fields[1])
            values = [float(field) for field in fields[2:]]
        except (ValueError, IndexError):
            raise ValueError(f"{path} line {number} is garbled") from None
        if len(values) != len(CODE_COLUMNS) - 2 or not all(np.isfinite(values)):
            raise ValueError(f"{path} line {number} is garbled")
        check_codes(1, coarse, fine)
        results[(coarse, fine)] = {"frequency": values[0], "amplitude": values[1],
                                   "icc": values[2], "oxide_stress": values[3]}
    return results


def bench(corner, ndiv, workdir):
    band = band_of_ndiv(ndiv)
    spice.corner(corner)
    results = measure(corner, band, BENCH_CODES, workdir, BENCH_RUN_TIME, BENCH_MEASURE_TIME)
    write_codes(workdir / f"codes_band{band}.csv", results)
    figures_out = band_summary(results, band)
    figures_out.update(device_summary(results))
    return figures_out


def main():
    parser = argparse.ArgumentParser(description="Oscillator band, steps, swing and stress at one corner")
    spice.bench_arguments(parser)
    args = parser.parse_args()
    try:
        ndiv = parse_ndiv(args.ndiv)
        workdir = Path(args.workdir or spice.ROOT / "build" / "dco" / f"{args.corner}_{ndiv}")
        print(f"dco bench at {args.corner}, ndiv {ndiv}, in {workdir}", flush=True)
        result = bench(args.corner, ndiv, workdir)
    except (ValueError, spice.SimulationError) as error:
        detail = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"dco bench failed: {detail}", file=sys.stderr)
        sys.exit(1)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {spice.child_cpu():.1f}")


if __name__ == "__main__":
    main()
