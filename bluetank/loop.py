"""Closed-loop decks with the logic in d_cosim"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.loopmeasure import flag_cycle, lock_verdict, mean_power, phase_errors, phase_lock
from bluetank.measure import crossings

ROOT = spice.ROOT
REFERENCE_PERIOD = 8e-9
FINE_LINES = [f"f{k}" for k in range(64)]
COARSE_LINES = [f"c{k}" for k in range(7)]
STATE_LINES = [f"st{k}" for k in range(8)]


@dataclass
class LoopSetup:
    corner: str = "tt"
    ndiv: int = 32
    oscillator: str = "transistor"     # or "behavioural"
    dividers: str = "transistor"       # or "behavioural" (only with a behavioural oscillator)
    detector: str = "transistor"       # or "behavioural"
    coarse: int = 64
    fine_integer: int = 32
    fine_fraction: int = 0
    gear: int = 1
    dwell: int = 0                     # 0: 16 cycles, 1: 32, 2: 64
    lock_window: int = 0
    reference_delay: float = 2e-9
    reference_jitter: float = 0.0      # rms of white edge jitter, seconds
    reference_steps: tuple = ()        # (first cycle, seconds) phase steps of the reference, later if positive
    seed: int = 1
    logic: str = "cosim"               # or "held" and "toggling": codes held, no pll_ctrl
    truncation: int = 1                # trtol under XSPICE; 7 gives the block decks' uniform steps
    hold_after: int = 0                # if set, end the run this many cycles after the trigger rises
    trigger: str = "v(lock)"
    stop: float = 200e-9
    reset_high: tuple = ()             # logic outputs that reset to one, held there through the operating point
    tank_start: float = 0.05           # initial imbalance of each tank node, volts
    behaviour: dict = field(default_factory=dict)
    klu: bool = False                  # KLU in place of Sparse 1.3
    settled: dict = field(default_factory=dict)   # start voltages of slow nodes, by node name

    @property
    def band_high(self):
        return self.ndiv == 32

    @property
    def oscillator_period(self):
        return 1.0 / (self.ndiv * 125e6)


WRAPPERS = ("dco.sp", "pll_analog.sp")
WRAPPER_FOLDER = "BLUETANK_WRAPPERS"
SKIP_PLAIN_SOLVE = ".options noopiter"
PLAIN_SOLVE = "* plain Newton solve first, because gmin and source stepping alone found no operating point"


def freeze_netlist(workdir, corner):
    """Write the corner's header and every block once, and point every later run of this process at them.

    Blocks can change in the working tree while a bench runs, and its runs must share one netlist.
    Under sign-off the header and netlist are given already.
    """
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return
    header, netlist = spice.context(Path(workdir) / "netlist", corner)
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)

    # Copy the wrappers too, which are not leaf cells
    for name in WRAPPERS:
        (netlist.parent / name).write_text((ROOT / "blocks" / name).read_text())
    os.environ[WRAPPER_FOLDER] = str(netlist.parent)


def compile_logic(setup, workdir):
    """Build the logic and its bench top into one Icarus image."""
    if shutil.which("iverilog") is None:
        raise spice.SimulationError("iverilog is not on PATH")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spice.SimulationError("no logic sources in rtl/")
    image = Path(workdir) / "loop.vvp"
    parameters = {
        "COARSE": setup.coarse, "FINE_INT": setup.fine_integer, "FINE_FRAC": setup.fine_fraction,
        "GEAR": setup.gear, "DWELL": setup.dwell, "LOCK_WINDOW": setup.lock_window,
        "MODE": 0 if setup.band_high else 1,
    }
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "loop_top"]
    command += [f"-Ploop_top.{name}={value}" for name, value in parameters.items()]
    command += sources + [str(ROOT / "benches" / "loop_top.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def _logic(setup, image):
    if setup.logic != "cosim":
        return _held_codes(setup)
    digital_in = ["clk_d", "early_d"] + [f"{name}_d" for name in reversed(STATE_LINES)]
    outputs = (["en_bias", "en_dco", "band", "sel16", "div_rst_n"]
               + list(reversed(COARSE_LINES)) + list(reversed(FINE_LINES)) + ["lock", "gear1", "gear0"])
    lines = [
        "* Logic in Icarus; port vectors run MSB first",
        f"aclock [ref] [clk_d] threshold",
        f"astate [{' '.join(STATE_LINES)}] [{' '.join(name + '_d' for name in STATE_LINES)}] threshold",
        f"alogic [{' '.join(digital_in)}] [{' '.join(name + '_d' for name in outputs)}] null control",
        f".model control d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=1e-12",
        f"adrive [{' '.join(name + '_d' for name in outputs)}] [{' '.join(outputs)}] drive",
        ".model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
    ]
    if setup.reset_high:
        lines = _reset_levels(lines, outputs, setup.reset_high)
    return lines


def _reset_levels(lines, outputs, high):
    """The logic's outputs through OR gates with a reset pulse, so the operating point sees their reset levels.

    d_cosim holds every output at zero until its first time step, so the operating point otherwise
    sees band 3G and every code at zero, and all the lines that reset to one step within 50 ps at
    the start of the transient.
    """
    unknown = sorted(set(high) - set(outputs))
    if unknown:
        raise ValueError(f"no logic outputs named {', '.join(unknown)}")
    logic = next(index for index, line in enumerate(lines) if line.startswith("alogic "))
    lines[logic] = lines[logic].replace(
        f"[{' '.join(name + '_d' for name in outputs)}]", f"[{' '.join(name + '_l' for name in outputs)}]")
    lines += ["* Hold the lines that reset to one there until the logic has stepped once",
              "vresetpulse resetpulse 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)",
              "aresetpulse [resetpulse] [reset_d] threshold",
              "aresetlow resetlow_d low_reset",
              ".model low_reset d_pulldown",
              ".model reset_or d_or rise_delay=1e-12 fall_delay=1e-12"]
    lines += [f"areset{name} [{name}_l {'reset_d' if name in high else 'resetlow_d'}] {name}_d reset_or"
              for name in outputs]
    return lines


def _held_codes(setup):
    """Code lines held at the setup's codes; in toggling, two fine units swap on every reference edge."""
    if setup.logic not in ("held", "toggling"):
        raise ValueError(f"unknown logic {setup.logic!r}")
    high = "{vdd}"
    fine = setup.fine_integer
    if not 0 <= fine <= 64 or not 0 <= setup.coarse <= 127:
        raise ValueError(f"held codes coarse {setup.coarse}, fine {fine} lie outside the banks")
    if setup.logic == "toggling" and not 1 <= fine <= 63:
        raise ValueError(f"held fine code {fine} leaves no unit to swap")
    release = setup.reference_delay + 50e-12
    lines = ["* Codes held, the divider released on the first reference edge",
             f"vband band 0 {high if setup.band_high else '0'}",
             f"vsel16 sel16 0 {high if setup.band_high else '0'}",
             f"vrelease div_rst_n 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {high})"]
    lines += [f"vc{k} c{k} 0 {high if setup.coarse >> k & 1 else '0'}" for k in range(7)]
    swapped = (fine - 1, fine) if setup.logic == "toggling" else ()
    lines += [f"v{name} {name} 0 {high if k < fine else '0'}" for k, name in enumerate(FINE_LINES)
              if k not in swapped]
    lines += ["aclock [ref] [clk_d] threshold",
              f"astate [{' '.join(STATE_LINES)}] [{' '.join(name + '_d' for name in STATE_LINES)}] threshold",
              ".model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12"]
    if swapped:
        # Swap one unit for its neighbour on every reference edge, with the logic's 50 ps edges,
        # so the lines toggle as the modulator's do while the count of units on stays the same
        width = REFERENCE_PERIOD - 50e-12
        timing = f"{release:.6e} 50p 50p {width:.6e} {2 * REFERENCE_PERIOD:.6e}"
        lines += [f"v{FINE_LINES[swapped[0]]} {FINE_LINES[swapped[0]]} 0 pulse({high} 0 {timing})",
                  f"v{FINE_LINES[swapped[1]]} {FINE_LINES[swapped[1]]} 0 pulse(0 {high} {timing})"]
    return lines


def step_at(setup, cycle):
    """The reference's phase at a cycle from every step that began at or before it."""
    return sum(step for first, step in setup.reference_steps if cycle >= first)


def reference_offsets(setup):
    """Time error of each rising edge at the detector's ref pin against its ideal edge.

    The three driver inverters turn the source's falling edges into the rising edges that the
    detector and the logic use, so each offset is the rising edge's draw plus the falling edge's.
    """
    generator = np.random.default_rng(setup.seed)
    cycles = int(np.ceil(setup.stop / REFERENCE_PERIOD)) + 1
    offsets = np.zeros(cycles)
    for cycle in range(cycles):
        offsets[cycle] = generator.normal(0, setup.reference_jitter) + generator.normal(0, setup.reference_jitter)
        offsets[cycle] += step_at(setup, cycle)
    return offsets


def reference_source(setup, vdd_expression="{vdd}"):
    """The reference generator: a plain pulse, or a seeded PWL whose edges carry white jitter and a phase step."""
    half = REFERENCE_PERIOD / 2
    edge = 100e-12
    if setup.reference_jitter <= 0 and not setup.reference_steps:
        return (f"vreference refsource 0 pulse(0 {vdd_expression} {setup.reference_delay:.6e} 100p 100p "
                f"{half - edge:.6e} {REFERENCE_PERIOD:.6e})")
    generator = np.random.default_rng(setup.seed)
    cycles = int(np.ceil(setup.stop / REFERENCE_PERIOD)) + 1
    points = [(0.0, "0")]
    for cycle in range(cycles):
        rise = setup.reference_delay + cycle * REFERENCE_PERIOD + generator.normal(0, setup.reference_jitter)
        rise += step_at(setup, cycle)
        fall = rise + half + generator.normal(0, setup.reference_jitter)
        points += [(rise, "0"), (rise + edge, vdd_expression), (fall, vdd_expression), (fall + edge, "0")]
    body = " ".join(f"{time:.9e} {value}" for time, value in points)
    return f"vreference refsource 0 pwl({body})"


def _reference(setup):
    # Feed the reference through a kit resistor and three kit inverters, for real edges
    return [
        "* Reference source and its driver",
        "vrefsupply refsupply 0 {vdd}",
        reference_source(setup),
        "xrefr refsource refin 0 rppd w=0.5u l=1u",
        "xrefp1 refmid refin refsupply refsupply sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xrefn1 refmid refin 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "xrefp2 refbar refmid refsupply refsupply sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
        "xrefn2 refbar refmid 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xrefp3 ref refbar refsupply refsupply sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
        "xrefn3 ref refbar 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xrefwire ref 0 cparasitic c=20f",
    ]


def _lane_loads():
    # One lane's CML input on each of I and Q, biased from its own diode
    lines = ["* Lane CML inputs and output wires",
             "xlaner vdd lanebias 0 rppd w=0.5u l=6u",
             "xlaned lanebias lanebias 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u"]
    for side, (plus, minus) in {"i": ("ip", "in"), "q": ("qp", "qn")}.items():
        lines += [
            f"xlane{side}t lane{side}tail lanebias 0 0 sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u",
            f"xlane{side}p lane{side}outn {plus} lane{side}tail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
            f"xlane{side}n lane{side}outp {minus} lane{side}tail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
            f"xlane{side}rp vdd lane{side}outp 0 rppd w=1u l=2u",
            f"xlane{side}rn vdd lane{side}outn 0 rppd w=1u l=2u",
            f"xwire{plus} {plus} 0 cparasitic c=200f",
            f"xwire{minus} {minus} 0 cparasitic c=200f",
        ]
    return lines


def _behaviour_parameters(setup):
    values = {"vlogic": "{vdd}"}
    values.update(setup.behaviour)
    return " ".join(f"{key}={value}" for key, value in values.items())


def analog(setup):
    """The analog part: the transistor top, or behavioural stand-ins while the loop is brought up."""
    fine = " ".join(FINE_LINES)
    coarse = " ".join(COARSE_LINES)
    states = " ".join(STATE_LINES)
    lines = ["* Analog blocks, started warm: bias and oscillator enabled from the preset voltages"]
    if setup.oscillator == "transistor":
        if setup.dividers != "transistor" or setup.detector != "transistor":
            raise ValueError("a transistor oscillator runs with every other block on transistors")
        lines += [
            f"xpll vcc vdd 0 ref vdd vdd band sel16 div_rst_n {coarse} {fine} ip in qp qn early fb {states} pll_analog",
            "* Start the tank off balance, and unbalance the divider's master latch,",
            "* which a symmetric netlist leaves at its balance point",
            f".ic v(xpll.p)={{vcc+{setup.tank_start:g}}} v(xpll.n)={{vcc-{setup.tank_start:g}}}",
            ".ic v(xpll.xqdiv.mp)={vdd} v(xpll.xqdiv.mn)={vdd-0.4}",
            "* Start the HBTs' thermal nodes at no self-heating and skip the plain Newton solve. At ff",
            "* and -40 C that solve took them to NaN, gmin and source stepping then failed, and ngspice's",
            "* transient operating point ran for most of an hour. run_paused() runs the deck again with the",
            "* plain solve where the stepping alone finds no operating point.",
            ".nodeset v(xpll.xdco.xcore.xq1.t)=0 v(xpll.xdco.xcore.xq2.t)=0 v(xpll.xbuf.xqp.t)=0 v(xpll.xbuf.xqn.t)=0",
            SKIP_PLAIN_SOLVE,
            "aearly [early] [early_d] threshold",
        ]
        return lines + _lane_loads()

    if "transistor" in (setup.dividers, setup.detector):
        lines.append("xbias vdd 0 vdd ib_dco ib_buf ib_div ib_obuf ib_pd bias")
    if setup.dividers == "transistor":
        lines += [
            f"xdco vcc 0 p n band {coarse} {fine} dco_beh {_behaviour_parameters(setup)}",
            "xbuf vcc 0 p n ib_buf ckp ckn dco_buf",
            "xqdiv vdd 0 ib_div ib_obuf ckp ckn ip in qp qn div2 qdiv",
            f"xtspc vdd 0 div2 sel16 div_rst_n fb {states} tspc_div",
            "* Unbalance the divider's master latch, which a symmetric netlist leaves at its balance point",
            ".ic v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}",
            "xwireckp ckp 0 cparasitic c=10f",
            "xwireckn ckn 0 cparasitic c=10f",
            "xwirediv2 div2 0 cparasitic c=10f",
        ]
        lines += [f"xwire{name} {name} 0 cparasitic c=5f" for name in STATE_LINES]
        lines += _lane_loads()
    else:
        lines.append(f"xdco vdd 0 fb band sel16 div_rst_n {coarse} {fine} dco_div_beh {_behaviour_parameters(setup)}")
        lines += [f"v{name} {name} 0 0" for name in STATE_LINES]
    lines.append("xwirefb fb 0 cparasitic c=10f")
    if setup.detector == "transistor":
        lines += ["xpd vdd 0 ib_pd ref fb early bbpd",
                  "xwireearly early 0 cparasitic c=5f",
                  "aearly [early] [early_d] threshold"]
    else:
        lines += ["* Behavioural detector: a flip-flop on the bridged edges",
                  "asample [fb] [fb_d] threshold",
                  "adetect fb_d clk_d zero zero early_d early_bar_d sampler",
                  ".model sampler d_dff clk_delay=100p set_delay=100p reset_delay=100p",
                  "azero zero low",
                  ".model low d_pulldown",
                  "aobserve [early_d] [early] drive"]
    return lines


def needed_blocks(setup):
    names = []
    if "transistor" in (setup.oscillator, setup.dividers, setup.detector):
        names.append("bias")
    if setup.oscillator == "transistor":
        names += ["dco_core", "coarse_bank", "fine_bank"]
    if setup.dividers == "transistor":
        names += ["dco_buf", "qdiv", "tspc_div"]
    if setup.detector == "transistor":
        names.append("bbpd")
    return names


SAVED = ["v(ref)", "v(fb)", "v(lock)", "v(early)", "v(div_rst_n)", "i(vdd)", "i(vcc)", "v(gear1)", "v(gear0)"]


def deck(setup, image, header, netlist, saved=SAVED, threshold=0.6):
    step = setup.oscillator_period / 50 if setup.dividers == "transistor" else 20e-12
    lines = [f"blue-tank loop at {setup.corner}, ndiv {setup.ndiv}",
             f".include {header}",
             f".include {netlist}"]
    folder = Path(os.environ.get(WRAPPER_FOLDER, ROOT / "blocks"))
    for name in WRAPPERS:
        path = folder / name
        if setup.oscillator == "transistor" and path.is_file():
            lines.append(f".include {path}")
    if setup.oscillator != "transistor":
        lines.append(f".include {ROOT / 'models' / 'behavioural' / 'dco_models.sp'}")
    lines += ["vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}"]
    lines += _reference(setup)
    lines += _logic(setup, image)
    lines += analog(setup)
    if setup.settled:
        lines.append("* Start the slow nodes where a long run with the codes held left them")
        lines += [f".ic v({node})={volts:.6f}" for node, volts in sorted(setup.settled.items())]
    written = list(saved)
    if "fine_code" in written:
        saved = [name for name in saved if name != "fine_code"] + [f"v({name})" for name in FINE_LINES]
    # Trapezoidal integration rings undamped at the 55 mOhm series node inside the kit's cap_cmim
    # (the fine bank's coupling capacitors), until a step fails as too small; xmu 0.45 damps it
    lines.append(".options method=trap xmu=0.45")
    if setup.klu:
        lines.append(".options klu")
    lines += [f".save {' '.join(saved)}", ".control",
              "set wr_singlescale", "set wr_vecnames",
              "* ngspice drops trtol to 1 with XSPICE devices present. At 7 the steps stay at 5 ps as in the",
              "* block decks; without xmu the 3G warm start and a long 4G run then stopped on too small a step.",
              f"set xtrtol={setup.truncation}"]
    if setup.hold_after:
        # End the run a count of cycles after the trigger first rises, or at the stop time
        hold = setup.hold_after * REFERENCE_PERIOD
        lines += [f"stop when {setup.trigger} > {threshold:.4f}",
                  f"tran {step:.4e} {setup.stop:.4e} 0 {step:.4e}",
                  "let last = time[length(time) - 1]",
                  f"if last < {setup.stop - step:.6e}",
                  f"  let finish = last + {hold:.6e}",
                  "  delete all",
                  "  stop when time > $&finish",
                  "  resume",
                  "end"]
    else:
        lines.append(f"tran {step:.4e} {setup.stop:.4e} 0 {step:.4e}")
    if "fine_code" in written:
        lines.append("let fine_code = " + " + ".join(f"v({name})" for name in FINE_LINES))
    lines += ["rusage all", f"wrdata waves.txt {' '.join(written)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"waveform file {path} does not match its header")

    # Name the analog top's inner nets as the block-by-block decks do
    names = [name.replace("v(xpll.", "v(") for name in names]

    # Drop repeated time points that ngspice writes at breakpoints
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return {name: data[:, index] for index, name in enumerate(names)}


def cpu_figures(log):
    figures = {}
    for key, pattern in {"cpu_s": r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)",
                         "points": r"Transient timepoints\s*=\s*(\d+)",
                         "iterations": r"Transient iterations\s*=\s*(\d+)"}.items():
        match = re.search(pattern, log)
        if match:
            figures[key] = float(match.group(1))
    return figures


def pause_artefacts(log, reached_stop=False):
    """Whether every analysis fault in the log is the one ngspice reports when a stop condition pauses it.

    When a stop on a bridged digital line fires, ngspice 45 reports the pause as an iteration limit and
    then resumes cleanly. Such a line counts only when a met condition comes just before it, the
    interruption just after, and the run later met its closing time condition or, when the trigger
    rose less than the held cycles before the end, reached the transient's own stop time.
    """
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    faults = [index for index, line in enumerate(lines)
              if line.startswith("doAnalyses:") and "pause requested" not in line]
    if not faults:
        return False
    for index in faults:
        if not (0 < index < len(lines) - 1 and "condition met" in lines[index - 1]
                and lines[index + 1] == "tran simulation interrupted"
                and "Too many iterations without convergence" in lines[index]):
            return False
    closing = [line for line in lines[faults[-1]:] if re.search(r"condition met: stop\s+when time >", line)]
    other = [line for line in lines if re.search(r"^Error|failed!|singular matrix|Timestep too small", line)
             and not spice.SOLVER_WARNING.match(line)]
    return (bool(closing) or reached_stop) and not other


def last_time(path):
    """Last time point of a waveform file, or None when it has no data row."""
    last = None
    with open(path) as handle:
        handle.readline()
        for line in handle:
            if line.strip():
                last = line
    return float(last.split()[0]) if last else None


def run_paused(text, workdir, paused, stop=None, step=0.0):
    """Run the loop deck, accepting the pause report of a run that ends on a stop condition.

    A transistor deck whose gmin and source stepping find no operating point runs again with the
    plain Newton solve first, which found it at tt in 3G where the stepping alone did not.
    """
    try:
        _run_paused_once(text, workdir, paused, stop, step)
    except spice.SimulationError:
        log = Path(workdir) / "loop.log"
        if SKIP_PLAIN_SOLVE not in text.splitlines() or not (log.is_file() and operating_point_failed(log.read_text())):
            raise
        print(f"loop: no operating point in {workdir} without the plain Newton solve, running again with it",
              flush=True)
        log.replace(log.with_name("loop_stepping_only.log"))
        (Path(workdir) / "waves.txt").unlink(missing_ok=True)
        _run_paused_once(with_plain_solve(text), workdir, paused, stop, step)


def _run_paused_once(text, workdir, paused, stop, step):
    try:
        spice.run(text, workdir, "loop")
    except spice.SimulationError:
        log = Path(workdir) / "loop.log"
        waves = Path(workdir) / "waves.txt"
        if not (paused and log.is_file() and waves.is_file()):
            raise
        end = last_time(waves)
        reached = stop is not None and end is not None and end >= stop - step
        if not pause_artefacts(log.read_text(), reached):
            raise


HELD_SAVED = ["v(ref)", "v(fb)", "v(early)", "v(div_rst_n)", "i(vdd)", "i(vcc)"]


def operating_point_failed(log):
    """Whether ngspice found no operating point, as opposed to failing later in the transient."""
    return "operating point could not be simulated" in log


def with_plain_solve(text):
    """The transistor deck with the plain Newton solve put back ahead of gmin and source stepping."""
    lines = text.splitlines()
    if lines.count(SKIP_PLAIN_SOLVE) != 1:
        raise ValueError(f"the deck has no single {SKIP_PLAIN_SOLVE!r} line to drop")
    return "\n".join(PLAIN_SOLVE if line == SKIP_PLAIN_SOLVE else line for line in lines) + "\n"


def simulate(setup, workdir, extra_saved=()):
    """Run the loop deck once; return waveforms and CPU figures."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = compile_logic(setup, workdir) if setup.logic == "cosim" else None
    header, netlist = spice.context(workdir, setup.corner, needed_blocks(setup))
    saved = SAVED if setup.logic == "cosim" else HELD_SAVED
    threshold = float(spice.corner(setup.corner)["vdd"]) / 2
    text = deck(setup, image, header, netlist, saved + list(extra_saved), threshold)
    step = setup.oscillator_period / 50 if setup.dividers == "transistor" else 20e-12
    run_paused(text, workdir, setup.hold_after > 0, setup.stop, step)
    log = (workdir / "loop.log").read_text()
    return read_waves(workdir / "waves.txt"), cpu_figures(log)


def first_feedback_edge(waves, vdd):
    """The reference edge that pairs with the first feedback edge after the divider's release, and their error."""
    time = waves["time"]
    reference = crossings(time, waves["v(ref)"], vdd / 2, "rise")
    feedback = crossings(time, waves["v(fb)"], vdd / 2, "rise")
    release = crossings(time, waves["v(div_rst_n)"], vdd / 2, "rise")
    if not len(release) or not len(reference):
        raise spice.SimulationError("the calibration run shows no divider release or no reference edge")
    feedback = feedback[feedback > release[0]]
    if not len(feedback):
        raise spice.SimulationError("the calibration run shows no feedback edge after the divider's release")
    first = int(np.argmin(np.abs(reference - feedback[0])))
    error = float(feedback[0] - reference[first])
    if abs(error) > REFERENCE_PERIOD / 2:
        raise spice.SimulationError(f"the first feedback edge lies {error * 1e9:.2f} ns from every reference edge")
    return first, error


def sampled(time, value, instants):
    """A waveform read at the given instants, by linear interpolation."""
    return np.interp(instants, time, value)


def analyse(waves, setup, vdd, band=10e-12, held_cycles=32):
    """Per-cycle phase error at the detector, the lock flag and the lock verdict."""
    time = waves["time"]
    reference = crossings(time, waves["v(ref)"], vdd / 2, "rise")
    feedback = crossings(time, waves["v(fb)"], vdd / 2, "rise")
    errors = phase_errors(reference, feedback, REFERENCE_PERIOD)
    figures = {"errors": errors, "reference_edges": reference}

    # Read the logic's outputs half a cycle after each reference edge, once they have settled
    middle = np.minimum(reference + REFERENCE_PERIOD / 2, time[-1])
    if "v(gear1)" in waves:
        figures["gears"] = (2 * (sampled(time, waves["v(gear1)"], middle) > vdd / 2)
                            + (sampled(time, waves["v(gear0)"], middle) > vdd / 2)).astype(int)
    if "fine_code" in waves:
        figures["fine_codes"] = np.round(sampled(time, waves["fine_code"], middle) / vdd, 2)

    # Judge the loop from the divider's release on; fb can move while the divider clears in reset
    releases = crossings(time, waves["v(div_rst_n)"], vdd / 2, "rise")
    if not len(releases):
        raise ValueError("the divider's reset was never released")
    started = np.flatnonzero(np.isfinite(errors) & (reference > releases[0]))
    figures["release_index"] = int(started[0]) if started.size else -1
    flag_at = None
    if "v(lock)" in waves:
        flag_at = flag_cycle(reference, crossings(time, waves["v(lock)"], vdd / 2, "rise"),
                             crossings(time, waves["v(lock)"], vdd / 2, "fall"))
    figures["lock_cycle"] = -1 if flag_at is None else int(flag_at)
    if started.size >= held_cycles:
        first = int(started[0])
        figures["phase"] = phase_lock(errors[first:], band, held_cycles)
        relative = None if flag_at is None else max(flag_at - first, 0)
        figures["verdict"] = lock_verdict(figures["phase"], relative, errors.size - first, held_cycles)
        settled = figures["phase"]["settled_cycle"] + first
        if figures["phase"]["held"]:
            figures["power_w"] = mean_power(
                time, [(waves["i(vdd)"], vdd), (waves["i(vcc)"], setup_vcc(setup))],
                reference[settled], time[-1])
    return figures


def setup_vcc(setup):
    return float(spice.corner(setup.corner)["params"]["vcc"])
