"""Oscillator transient bench"""

import argparse
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.measure import frequency

TARGET = {1: 4.0e9, 0: 3.0e9}
STEPS_PER_PERIOD = 50
SETTLE_CYCLES = 30
MEASURE_CYCLES = 24
COARSE_BITS = 7
FINE_UNITS = 64
LEAVES = ["dco_core", "coarse_bank", "fine_bank"]
PROBES = ["v(p)", "v(n)", "vvcc#branch", "v(xdco.xcore.tail)", "v(xdco.xcore.b1)",
          "v(xdco.xcore.b2)", "v(xdco.xcore.ca)", "v(xdco.xcore.cb)", "v(xdco.xcore.swg)"]


def check_codes(band, coarse, fine):
    if band not in TARGET:
        raise ValueError(f"band must be 0 or 1, not {band!r}")
    if not (isinstance(coarse, int) and 0 <= coarse < 2 ** COARSE_BITS):
        raise ValueError(f"coarse code {coarse!r} is outside 0 to {2 ** COARSE_BITS - 1}")
    if not (isinstance(fine, int) and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"fine code {fine!r} is outside 0 to {FINE_UNITS}")


def code_lines(band, coarse, fine):
    """Tie every control pin high or low through its own kit resistor."""
    pins = [("band", band), ("en", 1)]
    pins += [(f"c{bit}", (coarse >> bit) & 1) for bit in range(COARSE_BITS)]
    pins += [(f"f{unit}", int(unit < fine)) for unit in range(FINE_UNITS)]
    return "\n".join(f"xr{pin} {pin} {'vdd' if high else 'vss'} vss rppd w=1u l=3u"
                     for pin, high in pins)


def load_lines():
    """The buffer as the tank load, or two emitter followers until it exists."""
    if (spice.ROOT / "blocks" / "dco_buf.sp").is_file():
        return ("* buffer with its reference and the divider clock input as load\n"
                "xbuf vccbuf vss p n ib_buf outp outn dco_buf\n"
                "xrib_buf vdd ib_buf vss rppd w=1u l=21u\n"
                "xcoutp outp vss cparasitic c=30f\n"
                "xcoutn outn vss cparasitic c=30f\n")
    return ("* stand-in buffer input: two emitter followers at 1 mA\n"
            "xqlp vccbuf p elp vss npn13G2 Nx=1\n"
            "xqln vccbuf n eln vss npn13G2 Nx=1\n"
            "xrelp elp vss vss rppd w=2u l=6u\n"
            "xreln eln vss vss rppd w=2u l=6u\n")


def deck(head, cells, band, coarse, fine, wave):
    check_codes(band, coarse, fine)
    period = 1.0 / TARGET[band]
    step = period / STEPS_PER_PERIOD
    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + MEASURE_CYCLES * 1.25) * period
    dco = spice.ROOT / "blocks" / "dco.sp"
    fine_pins = " ".join(f"f{unit}" for unit in range(FINE_UNITS))
    return f"""* oscillator band {band} coarse {coarse} fine {fine}
.include {head}
.include {cells}
.include {dco}

* supplies
vvcc vcc 0 {{vcc}}
vvccbuf vccbuf 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0

* 100 uA reference through a kit resistor
xrib vdd ib vss rppd w=1u l=21u

{code_lines(band, coarse, fine)}

xdco vcc vdd vss p n ib band en c0 c1 c2 c3 c4 c5 c6 {fine_pins} dco

{load_lines()}
* start from a small imbalance
.ic v(p)={{vcc+0.02}} v(n)={{vcc-0.02}}
* Help the operating point: without these the first solve hits a singular matrix.
.nodeset v(xdco.xcore.vbb)={{0.82*vcc}} v(xdco.xcore.b1)={{0.82*vcc}} v(xdco.xcore.b2)={{0.82*vcc}}
.nodeset v(xdco.xcore.tail)=0.4 v(xdco.xcore.ntail)=0.65 v(ib)=0.65
.options method=trap

.control
save {' '.join(PROBES)}
tran {step:.4e} {stop:.4e} {start:.4e} {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {wave} {' '.join(PROBES)}
.endc
.end
"""


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no waveform written at {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"garbled waveform in {path}")
    return {name: data[:, column] for column, name in enumerate(names)}


def figures(wave):
    """Frequency, amplitude, supply current and the peak device voltages."""
    time = wave["time"]
    vp, vn = wave["v(p)"], wave["v(n)"]
    tail = wave["v(xdco.xcore.tail)"]
    base1, base2 = wave["v(xdco.xcore.b1)"], wave["v(xdco.xcore.b2)"]
    swing = vp - vn
    return {
        "frequency": frequency(time, swing, 0.0),
        "amplitude": (swing.max() - swing.min()) / 2,
        "icc": -wave["vvcc#branch"].mean(),
        "vce_max": max((vp - tail).max(), (vn - tail).max()),
        "vcb_max": max((vp - base1).max(), (vn - base2).max()),
        "vbc_max": max((base1 - vp).max(), (base2 - vn).max()),
        "switch_vgs_max": max((wave["v(xdco.xcore.ca)"] - wave["v(xdco.xcore.swg)"]).max(),
                              (wave["v(xdco.xcore.cb)"] - wave["v(xdco.xcore.swg)"]).max()),
    }


def measure(corner, band, codes, workdir):
    """Run one transient for each (coarse, fine) pair, one after another."""
    workdir = Path(workdir)
    head, cells = spice.context(workdir, corner, LEAVES + ["dco_buf"]
                                if (spice.ROOT / "blocks" / "dco_buf.sp").is_file() else LEAVES)
    results = {}
    for coarse, fine in codes:
        name = f"band{band}_c{coarse}_f{fine}"
        print(f"{corner} band {band}: coarse {coarse} fine {fine}", flush=True)
        wave = workdir / f"{name}.txt"
        if wave.exists():
            wave.unlink()
        spice.run(deck(head, cells, band, coarse, fine, wave.name), workdir, name)
        result = figures(read_wave(wave))
        print(f"  {result['frequency'] / 1e9:.5f} GHz", flush=True)
        results[(coarse, fine)] = result
    return results


def summary(results):
    """Coarse step near mid code, fine gain per unit and fine span in coarse steps."""
    step = results[(64, 32)]["frequency"] - results[(63, 32)]["frequency"]
    gain = (results[(64, 64)]["frequency"] - results[(64, 0)]["frequency"]) / FINE_UNITS
    return {"coarse_step": step, "fine_gain": gain, "fine_span_steps": gain * FINE_UNITS / step}


DEFAULT_CODES = [(0, 32), (63, 32), (64, 32), (127, 32), (64, 0), (64, 64)]


def main():
    parser = argparse.ArgumentParser(description="Oscillator frequency against code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=1, choices=[0, 1])
    parser.add_argument("--codes", help="coarse:fine pairs, comma-separated")
    parser.add_argument("--workdir")
    args = parser.parse_args()
    codes = DEFAULT_CODES
    if args.codes:
        codes = [tuple(int(part) for part in pair.split(":")) for pair in args.codes.split(",")]
    workdir = args.workdir or spice.ROOT / "build" / "dco" / f"{args.corner}_band{args.band}"
    results = measure(args.corner, args.band, codes, workdir)

    # print the table
    print(f"{'coarse':>6} {'fine':>4} {'GHz':>9} {'ampl V':>7} {'icc mA':>7} "
          f"{'Vce max':>7} {'Vcb max':>7} {'Vbc max':>7} {'Vsg sw':>7}")
    for (coarse, fine), result in results.items():
        print(f"{coarse:6d} {fine:4d} {result['frequency'] / 1e9:9.5f} {result['amplitude']:7.3f} "
              f"{result['icc'] * 1e3:7.3f} {result['vce_max']:7.3f} {result['vcb_max']:7.3f} "
              f"{result['vbc_max']:7.3f} {result['switch_vgs_max']:7.3f}")
    if all(code in results for code in [(63, 32), (64, 32), (64, 0), (64, 64)]):
        for key, value in summary(results).items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
