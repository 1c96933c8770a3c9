"""Quadrature divider bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.measure import crossings

TANK_FREQUENCY = {32: 4.0e9, 24: 3.0e9}
TANK_AMPLITUDE = 0.5
START_STATE = """* start the latches from a defined state
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.4}
"""
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 8
# From the balanced point the latches first grow out of a few microvolts of solver residue
BALANCED_SETTLE_CYCLES = 24
MEASURE_CYCLES = 12
# A quarter of the 0.7 V differential output swing counts as dividing
START_LEVEL = 0.175
SIGNALS = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(div2)", "v(ckp)", "v(ckn)", "v(xbuf.bp)", "v(xbuf.bn)",
           "v(xbuf.cp)", "v(xbuf.cn)", "v(xbuf.et)", "v(vddq)", "v(vccb)", "i(vddq)", "i(vccb)"]

DECK = """qdiv bench: dco_buf driven as the tank would, qdiv loaded by the lanes and the feedback divider
.include {header}
.include {cells}

* supplies: qdiv and dco_buf on their own sources
vddq vddq 0 {{vdd}}
vccb vccb 0 {{vcc}}
vdda vdda 0 {{vdd}}

* tank, {amplitude} V peak per side behind about 200 Ohm
vtankp tankp 0 dc {{vcc}} sin({{vcc}} {amplitude} {tank} 0 0 0)
vtankn tankn 0 dc {{vcc}} sin({{vcc}} {amplitude} {tank} 0 0 180)
xrtankp tankp p 0 rppd w=2u l=1.28u
xrtankn tankn n 0 rppd w=2u l=1.28u

* bias block outputs
ibuf vdda ibdco 100u
idiv vdda ibdiv 100u
iobuf vdda ibobuf 100u

* blocks, with 50 um of clock wire between them
xbuf vccb 0 p n ibdco ckp ckn dco_buf
xwckp ckp 0 cparasitic c=5f
xwckn ckn 0 cparasitic c=5f
xdiv vddq 0 ibdiv ibobuf ckp ckn ip in qp qn div2 qdiv

* output wire
xwip ip 0 cparasitic c=200f
xwin in 0 cparasitic c=200f
xwqp qp 0 cparasitic c=200f
xwqn qn 0 cparasitic c=200f

* lane inputs, 1 mA pairs
ilane vdda lanebias 100u
xnlaneref lanebias lanebias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnlaneit laneit lanebias 0 0 sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xnlaneip laneid1 ip laneit 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xnlanein laneid2 in laneit 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xrlaneip vdda laneid1 0 rppd w=2u l=2.9u
xrlanein vdda laneid2 0 rppd w=2u l=2.9u
xnlaneqt laneqt lanebias 0 0 sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xnlaneqp laneqd1 qp laneqt 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xnlaneqn laneqd2 qn laneqt 0 sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xrlaneqp vdda laneqd1 0 rppd w=2u l=2.9u
xrlaneqn vdda laneqd2 0 rppd w=2u l=2.9u

* feedback divider clock input, about 30 fF, and 100 um of wire
xwdiv2 div2 0 cparasitic c=10f
xnclk clkb div2 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xpclk clkb div2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u

{initial}
.options method=trap
.control
save {signals}
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {table} {signals}
.endc
.end
"""


def tank_frequency(ndiv):
    if ndiv not in TANK_FREQUENCY:
        raise ValueError(f"ndiv must be one of {sorted(TANK_FREQUENCY)}, not {ndiv}")
    return TANK_FREQUENCY[ndiv]


def tank_amplitude(amplitude):
    amplitude = float(amplitude)
    if not 0 < amplitude <= 1.0:
        raise ValueError(f"tank amplitude must be above 0 and at most 1 V peak per side, not {amplitude}")
    return amplitude


def settle_cycles(balanced):
    return BALANCED_SETTLE_CYCLES if balanced else SETTLE_CYCLES


def bench_deck(header, cells, ndiv, amplitude=TANK_AMPLITUDE, balanced=False, table="qdiv.txt"):
    tank = tank_frequency(ndiv)
    amplitude = tank_amplitude(amplitude)
    output = tank / 2
    stop = (settle_cycles(balanced) + MEASURE_CYCLES + 0.5) / output
    # One fiftieth of the 4 GHz period in both modes
    step = 1 / (STEPS_PER_CYCLE * TANK_FREQUENCY[32])
    return DECK.format(header=header, cells=cells, amplitude=f"{amplitude:.6g}", tank=f"{tank:.6g}",
                       step=f"{step:.6g}", stop=f"{stop:.6g}", table=table,
                       initial="" if balanced else START_STATE, signals=" ".join(SIGNALS))


def read_table(path, names):
    """Columns written by wrdata with a single time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing waveform table {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise ValueError(f"{path} does not start with a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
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


def quadrature_error(time, i_diff, q_diff, start):
    """Degrees by which Q lags I beyond 90, the mean of the rising and the falling spacing."""
    i_rises, i_falls = whole_cycles(time, i_diff, 0.0, start)
    q_rises = crossings(time, q_diff, 0.0, "rise")
    q_falls = crossings(time, q_diff, 0.0, "fall")
    period = (i_rises[-1] - i_rises[0]) / (i_rises.size - 1)
    spacings = []
    for i_rise, i_fall in zip(i_rises[:-1], i_falls):
        q_rise = q_rises[(q_rises > i_rise) & (q_rises < i_rise + period)]
        q_fall = q_falls[(q_falls > i_fall) & (q_falls < i_fall + period)]
        if q_rise.size != 1 or q_fall.size != 1:
            raise ValueError(f"Q does not cross exactly once a cycle after I at {i_rise:.4g} s")
        spacings.append((q_rise[0] - i_rise + q_fall[0] - i_fall) / 2)
    return 360 * np.mean(spacings) / period - 90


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
        "idd_ma": -1e3 * mean_over(time, table["i(vddq)"], start, stop),
        "icc_ma": -1e3 * mean_over(time, table["i(vccb)"], start, stop),
    }


def figures(table, ndiv, settle=SETTLE_CYCLES):
    time = table["time"]
    i_diff = table["v(ip)"] - table["v(in)"]
    q_diff = table["v(qp)"] - table["v(qn)"]
    div2 = table["v(div2)"]
    output = tank_frequency(ndiv) / 2
    start = settle / output

    # Report the buffer alone when I does not divide
    try:
        division_start(time, i_diff, 1 / output, START_LEVEL)
    except ValueError as error:
        print(f"no division: {error}", flush=True)
        return {"divides": 0, "swing_i_vpp": np.ptp(i_diff[time >= start]),
                **buffer_figures(table, start, start + MEASURE_CYCLES / output)}

    # Skip the start-up and keep whole cycles of I
    rises, _ = whole_cycles(time, i_diff, 0.0, start)
    if rises.size - 1 < MEASURE_CYCLES - 1:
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
    return {
        "divides": 1,
        "freq_ghz": frequency_after(time, i_diff, 0.0, start) / 1e9,
        "swing_i_vpp": np.ptp(i_diff[window]),
        "swing_q_vpp": np.ptp(q_diff[window]),
        **duties,
        "duty_pct": worst_duty(duties.values()),
        "quad_error_deg": quadrature_error(time, i_diff, q_diff, start),
        "div2_high_v": np.max(div2[window]),
        "div2_low_v": np.min(div2[window]),
        "div2_duty_pct": duty_cycle(time, div2, np.mean(table["v(vddq)"]) / 2, start),
        **buffer_figures(table, start, stop),
    }


def run(corner_name, ndiv, workdir, amplitude=TANK_AMPLITUDE, balanced=False):
    workdir = Path(workdir)
    header, cells = spice.context(workdir, corner_name, ["dco_buf", "qdiv"])
    deck = bench_deck(header.resolve(), cells.resolve(), ndiv, amplitude, balanced)
    spice.run(deck, workdir, "qdiv")

    # Read the waveforms back and measure them
    table = read_table(workdir / "qdiv.txt", SIGNALS)
    result = figures(table, ndiv, settle_cycles(balanced))

    # Count the clock cycles before steady division
    if result["divides"]:
        tank_period = 1 / tank_frequency(ndiv)
        i_diff = table["v(ip)"] - table["v(in)"]
        start = division_start(table["time"], i_diff, 2 * tank_period, START_LEVEL)
        result["start_clock_cycles"] = start / tank_period
    return result


def main():
    parser = argparse.ArgumentParser(description="Quadrature divider bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", "32")))
    parser.add_argument("--amplitude", type=float, default=TANK_AMPLITUDE,
                        help="tank amplitude, V peak per side")
    parser.add_argument("--balanced", action="store_true",
                        help="start the latches from their balanced operating point")
    parser.add_argument("--workdir")
    args = parser.parse_args()
    start = "balanced" if args.balanced else "set"
    workdir = args.workdir or (spice.ROOT / "build" / "qdiv"
                               / f"{args.corner}.{args.ndiv}.{args.amplitude:g}.{start}")
    print(f"running the qdiv bench at {args.corner}, ndiv {args.ndiv}, {args.amplitude:g} V per side, "
          f"latches {start}, in {workdir}", flush=True)
    try:
        result = run(args.corner, args.ndiv, workdir, args.amplitude, args.balanced)
    except (spice.SimulationError, ValueError) as error:
        print(f"qdiv bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0 if result["divides"] else 1


if __name__ == "__main__":
    sys.exit(main())
