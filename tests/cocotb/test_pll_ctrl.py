"""Closed-loop cases of pll_ctrl around the plant and the logic model"""

import itertools

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from bluetank.logic_model import FAILED, LOOP, OFF, SEARCH, TRACKING, UNIT, Controller, johnson_position
from plant import TT_4G_WEIGHTS_MHZ, Plant, carries, weights_ps

OUTPUTS = ("en_bias", "en_dco", "band", "sel16", "div_rst_n", "coarse", "code", "lock", "gear")
CONTROL_ON = 0b00001
MANUAL_WARM = 0b11101
RAMP_UNITS = 6e-4
EXCURSION_LIMIT_PS = 20.0
SLOW_FINE_PS = 0.88
FAST_FINE_PS = 1.17


class Bench:
    """pll_ctrl, its model and the plant stepped together, compared after every rising edge."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.model = Controller()
        self.pending = None
        self.sampled = 0
        self.decision = 0
        self.presented = 0
        self.address = 0
        self.bus = 0
        self.cycles = 0
        self.codes = []
        self.pattern = None

    async def begin(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.state.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        self.sampled = 0

    async def reset(self):
        """Assert reset between edges, hold it for three edges and release it."""
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        self.model.reset()
        self.pending = None
        for _ in range(3):
            await RisingEdge(self.dut.clk)
        await Timer(1, unit="ns")
        self.dut.rst_n.value = 1
        self.sampled = 0

    def outputs(self):
        dut = self.dut
        values = {}
        for name in ("en_bias", "en_dco", "band", "sel16", "div_rst_n", "coarse", "fine", "lock", "gear",
                     "reg_rdata"):
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise AssertionError(f"{name} is unknown at cycle {self.cycles}: {value}")
            values[name] = int(value)
        fine = values.pop("fine")
        code = bin(fine).count("1")
        if fine != (1 << code) - 1:
            raise AssertionError(f"fine {fine:#x} is not a thermometer code at cycle {self.cycles}")
        values["code"] = code
        return values

    def compare(self, values):
        model = self.model
        expected = {name: int(getattr(model, name)) for name in OUTPUTS}
        expected["reg_rdata"] = model.read(self.bus)
        for name, value in expected.items():
            if values[name] != value:
                raise AssertionError(f"cycle {self.cycles}: {name} is {values[name]} in the RTL and {value} "
                                     f"in the model (state {model.sequence_state}, gear {model.gear})")

    async def cycle(self, write=None, address=None):
        """One reference cycle: model edge, comparison, plant step and the next inputs."""
        self.model.step(self.sampled, self.presented, self.pending)
        values = self.outputs()
        self.compare(values)
        self.codes.append(values["code"])

        # Drive the decision of this edge for the falling-edge sample
        self.dut.early.value = self.decision
        self.sampled = self.decision

        # Move the plant to the next edge
        self.plant.advance(values)
        self.presented = self.plant.state()
        self.dut.state.value = self.presented
        self.decision = self.plant.decide()
        if self.pattern is not None:
            self.decision = self.pattern(self.cycles)

        # Register write taken by the next edge
        self.pending = write
        if address is not None:
            self.address = address
        self.bus = write[0] if write is not None else self.address
        self.dut.reg_we.value = int(write is not None)
        self.dut.reg_addr.value = self.bus
        if write is not None:
            self.dut.reg_wdata.value = write[1]
        self.cycles += 1
        await RisingEdge(self.dut.clk)
        await Timer(1, unit="ns")
        return values

    async def write(self, address, value):
        await self.cycle((address, value))

    async def run(self, cycles, until=None):
        """Run up to a count of cycles, stopping early once until(model) holds; return cycles run."""
        for count in range(cycles):
            if until is not None and until(self.model):
                return count
            await self.cycle()
        return cycles

    def check_plant(self):
        assert not self.plant.violations, self.plant.violations[0]


async def cold_start(bench, mode=0, limit=12000):
    """Enable from reset in a mode and run until lock; return the cycle count."""
    await bench.write(0, CONTROL_ON | mode << 1)
    return await bench.run(limit, until=lambda model: model.lock)


async def manual_start(bench, integer, fraction=0, gear=0, coarse=64, windows=0b0101, mode=0):
    for address, value in ((2, coarse), (3, integer), (4, fraction), (1, gear), (6, windows),
                           (0, MANUAL_WARM | mode << 1)):
        await bench.write(address, value)
    await bench.run(3)


def log(dut, text):
    dut._log.info(text)


@cocotb.test()
async def filter_matches_model(dut):
    """10,000 closed-loop cycles from a manual start, compared with the model at every edge."""
    bench = Bench(dut, Plant(target_coarse=64.3, hysteresis=0.5, seed=3))
    await bench.begin()
    await manual_start(bench, 32, gear=1)
    await bench.run(10000)
    log(dut, f"10000 cycles equal, lock {bench.model.lock}, gear {bench.model.gear}")
    assert bench.model.lock and bench.model.gear == TRACKING


@cocotb.test()
async def gear_shift_patterns(dut):
    """The period-six limit cycle and the longer-latency patterns hand on from acquisition."""
    bench = Bench(dut, Plant(target_coarse=64.0, seed=4))
    await bench.begin()
    for half in (3, 4, 5, 6):
        await manual_start(bench, 32, gear=0)
        start = bench.cycles
        bench.pattern = lambda cycle, half=half, start=start: int((cycle - start) % (2 * half) < half)
        cycles = await bench.run(200, until=lambda model: model.gear > 0)
        bench.pattern = None
        log(dut, f"pattern of period {2 * half}: settling gear after {cycles} cycles")
        assert bench.model.gear == 1, f"period {2 * half} never hands on"
        assert cycles <= 5 * 32 + 3


@cocotb.test()
async def mode_change_every_phase(dut):
    """Both mode changes at every divider phase hold the divider while band and sel16 change."""
    bench = Bench(dut, Plant(target_coarse=64.0, seed=5))
    await bench.begin()
    await manual_start(bench, 32, gear=1)
    checked = 0
    for mode in (1, 0):
        period = 16 if mode else 12
        for phase in range(period):
            # Reach the phase, then write the other mode
            await bench.run(40, until=lambda model, phase=phase: johnson_position(
                model.phase.first, model.sel16) == phase)
            previous = await bench.cycle((0, MANUAL_WARM | mode << 1))
            held = False
            for _ in range(8):
                values = await bench.cycle()
                held |= values["div_rst_n"] == 0
                if values["sel16"] != previous["sel16"] or values["band"] != previous["band"]:
                    assert values["div_rst_n"] == 0 and previous["div_rst_n"] == 0, \
                        "band or sel16 changed with the divider released"
                previous = values
            assert held and values["div_rst_n"] == 1 and values["sel16"] == (not mode), \
                f"mode {mode} at phase {phase} did not restart the divider"
            bench.check_plant()
            checked += 1
    log(dut, f"{checked} mode changes, the divider held in reset at every band change")


@cocotb.test()
async def search_fails_outside_bank(dut):
    """A target 12 coarse steps above the bank sets search_fail and never locks."""
    bench = Bench(dut, Plant(target_coarse=139.0, seed=6))
    await bench.begin()
    await bench.write(0, CONTROL_ON | 1 << 1)
    cycles = await bench.run(6000, until=lambda model: model.sequence_state == FAILED)
    await bench.run(300)
    status = bench.model.read(1)
    log(dut, f"search ended after {cycles} cycles at code {bench.model.coarse}, status {status:#x}")
    assert bench.model.search_fail and not bench.model.lock
    assert bench.model.sequence_state == FAILED and bench.model.coarse == 127


@cocotb.test()
async def search_window_on_feedback_edge(dut):
    """Reference edges on feedback edges through every count (R10): the search still lands exactly."""
    plant = Plant(target_coarse=71.0, seed=7, metastable_ps=4.0, release_ps=0.0, jitter=0.0)
    bench = Bench(dut, plant)
    await bench.begin()
    await bench.write(0, CONTROL_ON)
    cycles = await bench.run(6000, until=lambda model: model.sequence_state not in (OFF, 1, 2, SEARCH))
    step, gain = bench.model.read(7) & 0xFF, bench.model.read(7) >> 8
    log(dut, f"search ended after {cycles} cycles at code {bench.model.coarse}, step count {step}, "
             f"gain count {gain}")
    assert bench.model.coarse == 71 and not bench.model.search_fail
    assert abs(step - 12.8 * 16 * 1024 / 8000) <= 1
    assert abs(gain - 32 * 16 * 1024 / 8000) <= 3


@cocotb.test()
async def band_search_sweep(dut):
    """Targets near codes 8, 16, 32, 64 and 96 in both modes end on the nearest code (R3)."""
    bench = Bench(dut, Plant())
    await bench.begin()
    misses = []
    for number, (mode, centre) in enumerate((mode, centre) for mode in (0, 1) for centre in (8, 16, 32, 64, 96)):
        target = centre + (-3.6, 0.45, 3.3, -0.3, 1.5)[(number + mode) % 5]
        bench.plant = Plant(target_coarse=target, seed=40 + number, release_ps=800.0 * number)
        await bench.write(0, 0)
        await bench.write(0, CONTROL_ON | mode << 1)
        await bench.run(200, until=lambda model: model.sequence_state == SEARCH)
        await bench.run(6000, until=lambda model: model.sequence_state != SEARCH)
        if bench.model.search_fail or abs(bench.model.coarse - target) > 0.65:
            misses.append((mode, target, bench.model.coarse))
    log(dut, f"10 searches, {len(misses)} off the nearest code {misses}")
    assert not misses


@cocotb.test()
async def cold_start_both_modes(dut):
    """From reset the search finds the band and the loop locks, in 4G and in 3G."""
    for mode, target in ((0, 40.4), (1, 88.7)):
        if mode == 0:
            bench = Bench(dut, Plant(target_coarse=target, hysteresis=0.5, seed=8))
            await bench.begin()
        else:
            bench.plant = Plant(target_coarse=target, hysteresis=0.5, seed=9)
            await bench.reset()
        cycles = await cold_start(bench, mode)
        log(dut, f"mode {mode}: lock {cycles} cycles ({cycles * 8e-3:.1f} us) after enable at code "
                 f"{bench.model.coarse}")
        assert bench.model.lock and abs(bench.model.coarse - target) <= 1
        assert cycles * 8e-3 < 50.0


@cocotb.test()
async def relock_after_leaving_bank(dut):
    """A target that jumps 6 coarse steps while locked drops lock and relocks through the search (R11)."""
    bench = Bench(dut, Plant(target_coarse=50.2, hysteresis=0.5, seed=10))
    await bench.begin()
    await cold_start(bench)
    assert bench.model.lock
    bench.plant.set_target(56.2)
    cycles = await bench.run(2000, until=lambda model: not model.lock)
    log(dut, f"lock dropped {cycles} cycles after the jump, state {bench.model.sequence_state}")
    assert not bench.model.lock and bench.model.sequence_state == SEARCH
    cycles = await bench.run(12000, until=lambda model: model.lock)
    log(dut, f"relocked after {cycles} cycles at code {bench.model.coarse}")
    assert bench.model.lock and abs(bench.model.coarse - 56) <= 1


async def ramp_recentres(bench, label):
    """Ramp the target up, then down, until two recentres each way; return the moves and excursions.

    The excursion of a recentre is the largest phase error from its edge to the next recentre or
    the end of the ramp. The ramp is RAMP_UNITS fine units a cycle at the plant's own fine gain.
    """
    dut, plant = bench.dut, bench.plant
    previous = bench.model.coarse
    moves, excursions = [], []
    for direction in (1, -1):
        for _ in range(150000):
            plant.needed += direction * RAMP_UNITS * plant.fine_ps
            await bench.cycle()
            assert bench.model.lock, f"{label}: lock dropped during the ramp at cycle {bench.cycles}"
            lead = abs(plant.lead())
            if excursions:
                excursions[-1] = max(excursions[-1], lead)
            if bench.model.coarse != previous:
                moves.append(bench.model.coarse - previous)
                excursions.append(lead)
                log(dut, f"{label}: recentre to code {bench.model.coarse} at cycle {bench.cycles}")
                previous = bench.model.coarse
            if moves.count(direction) >= 2:
                break
    steps = ", ".join(f"{step / UNIT:.2f}" for step in bench.model.carries.steps)
    log(dut, f"{label}: coarse moves {moves}, largest phase error after each "
             f"{', '.join(f'{value:.1f}' for value in excursions)} ps, carry steps now {steps} LSB")
    return moves, excursions


async def locked_for_ramp(bench, first=True):
    """Cold start with 16-cycle windows and the tracking integrator at ki_shift 8."""
    if first:
        await bench.begin()
    else:
        await bench.reset()
    await bench.write(5, 0x85)
    await bench.write(6, 0b0000)
    await cold_start(bench)
    assert bench.model.lock


async def ramp_case(bench, label, first=True):
    """Lock, ramp through two recentres each way, and return the largest excursion after them."""
    await locked_for_ramp(bench, first=first)
    moves, excursions = await ramp_recentres(bench, label)
    assert moves.count(1) >= 2 and moves.count(-1) >= 2
    return max(excursions)


def fitted_plant(target, fine_ps):
    """Plant with the tt 4G bit weights and a fitted fine gain."""
    return Plant(target_coarse=target, hysteresis=0.5, seed=11, fine_ps=fine_ps,
                 weights=weights_ps(TT_4G_WEIGHTS_MHZ))


@cocotb.test()
async def recentre_under_ramp(dut):
    """A temperature-like ramp of the target drives two recentres each way, and lock holds.

    The case runs 16-cycle windows and the tracking integrator at ki_shift 8, so that a ramp of
    6e-4 fine units a cycle passes the recentring thresholds within about 150,000 cycles. The
    ramp stays under the narrowing gear's motion limit (1/64 in a window), which a recentre
    must pass to return to tracking.
    """
    bench = Bench(dut, Plant(target_coarse=60.0, hysteresis=0.5, seed=11))
    assert await ramp_case(bench, "1 ps a unit, equal carries") < EXCURSION_LIMIT_PS


@cocotb.test()
async def recentre_at_slow_fine_gain(dut):
    """The ramp at 0.88 ps a unit (442 kHz at ss in 4G) over unequal carries, from code 60.

    The ramp crosses carries 0 and 1 up and back. The search counts carries 0 and 2 next to
    code 60 over 1024 cycles and carry 1 (61 to 62) over 512.
    """
    bench = Bench(dut, fitted_plant(60.0, SLOW_FINE_PS))
    assert await ramp_case(bench, f"{SLOW_FINE_PS} ps a unit, tt carries from 60") < EXCURSION_LIMIT_PS


@cocotb.test()
async def recentre_at_fast_fine_gain(dut):
    """The ramp at 1.17 ps a unit (585 kHz at tt in 4G) over unequal carries, from code 60."""
    bench = Bench(dut, fitted_plant(60.0, FAST_FINE_PS))
    assert await ramp_case(bench, f"{FAST_FINE_PS} ps a unit, tt carries from 60") < EXCURSION_LIMIT_PS


@cocotb.test()
async def recentre_across_the_msb_carry(dut):
    """From code 62 the second recentre up crosses carry 6 (63 to 64), the smallest, at both fitted gains.

    Carry 6 is 4.7 MHz against carry 0's 6.6 MHz. Taken as carry 0, it would land about 3 units
    off at 1.17 ps a unit and 4 at 0.88, so the search counts it as the second carry above 62.
    """
    steps = carries(TT_4G_WEIGHTS_MHZ)
    log(dut, f"tt 4G carries from the weights: {min(steps):.2f} to {max(steps):.2f} MHz, "
             f"mean {sum(steps) / len(steps):.2f} MHz")
    worst = []
    bench = Bench(dut, fitted_plant(62.3, FAST_FINE_PS))
    for number, fine_ps in enumerate((FAST_FINE_PS, SLOW_FINE_PS)):
        bench.plant = fitted_plant(62.3, fine_ps)
        worst.append(await ramp_case(bench, f"{fine_ps} ps a unit, tt carries from 62", first=number == 0))
    assert max(worst) < EXCURSION_LIMIT_PS


@cocotb.test()
async def no_wrap_at_bank_ends(dut):
    """The fine code rests at 0 and 64 without wrapping, and a code held at an end restarts the loop."""
    bench = Bench(dut, Plant(seed=12))
    await bench.begin()
    await manual_start(bench, 60, gear=0)
    first = len(bench.codes)
    # Walk to each end with runs of 12, because the acquisition integrator holds through longer runs
    for sign in (0, 1, 0):
        begin = bench.cycles
        bench.pattern = lambda cycle, sign=sign, begin=begin: \
            sign if cycle - begin >= 300 or (cycle - begin) % 13 else 1 - sign
        await bench.run(700)
    bench.pattern = None
    codes = bench.codes[first:]
    for left, right in zip(codes, codes[1:]):
        assert not (left == 64 and right == 0) and not (left == 0 and right == 64), "the fine code wrapped"
    held = max((len(list(group)) for key, group in itertools.groupby(codes) if key in (0, 64)), default=0)
    log(dut, f"codes from {min(codes)} to {max(codes)}, longest rest at an end {held} cycles")
    assert max(codes) == 64 and min(codes) == 0
    assert 250 <= held <= 257, "a code held at a bank end must restart the loop after 256 cycles"


@cocotb.test()
async def reset_during_lock(dut):
    """An asynchronous reset in lock clears every output at once, and the loop locks again."""
    bench = Bench(dut, Plant(target_coarse=64.25, hysteresis=0.5, seed=13))
    await bench.begin()
    await manual_start(bench, 32, gear=1)
    await bench.run(2000, until=lambda model: model.lock)
    assert bench.model.lock
    await Timer(2, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    values = bench.outputs()
    assert values["lock"] == 0 and values["en_bias"] == 0 and values["div_rst_n"] == 0
    assert values["code"] == 32 and values["gear"] == 0 and values["coarse"] == 64
    await bench.reset()
    await manual_start(bench, 32, gear=1)
    cycles = await bench.run(2000, until=lambda model: model.lock)
    log(dut, f"relocked {cycles} cycles after the reset")
    assert bench.model.lock


@cocotb.test()
async def register_access(dut):
    """Every register reads back what was written, and the read-only fields follow the logic."""
    bench = Bench(dut, Plant(target_coarse=64.0, seed=14))
    await bench.begin()
    expected = {}
    for address, value, mask in ((1, 0x2, 0x3), (2, 0x55, 0x7f), (5, 0x97, 0xff), (6, 0xe, 0xf)):
        await bench.write(address, value)
        expected[address] = (value, mask)
    for address, (value, mask) in expected.items():
        await bench.cycle(address=address)
        read = int(dut.reg_rdata.value)
        if address in (1, 2):
            continue
        assert read & mask == value & mask, f"address {address} reads {read:#x}"
    await bench.write(0, 0b11011)
    await bench.cycle(address=0)
    assert int(dut.reg_rdata.value) == 0b11011, "control reads enable, mode, manual and warm, never restart"
    for address in range(8):
        await bench.cycle(address=address)
    await bench.write(3, 45)
    await bench.write(4, 123)
    await bench.write(0, 0b11001)
    await bench.run(4)
    await bench.cycle(address=3)
    await bench.cycle(address=4)
    log(dut, f"integrator after a manual start reads {bench.model.integrator / UNIT:.4f}")
    assert bench.model.sequence_state == LOOP


@cocotb.test()
async def hysteresis_lock_time(dut):
    """From settling gear with a 50 ps phase error and 1 ps of detector history, lock within 3 us."""
    worst = 0
    bench = Bench(dut, Plant())
    await bench.begin()
    for seed in range(4):
        bench.plant = Plant(target_coarse=64.0 + 0.07 * seed, hysteresis=1.0, release_ps=50.0, seed=20 + seed)
        await manual_start(bench, 32, gear=1, windows=0b0000)
        cycles = await bench.run(600, until=lambda model: model.lock)
        log(dut, f"seed {seed}: lock {cycles} cycles after the start")
        worst = max(worst, cycles)
        assert bench.model.lock
    assert worst * 8e-3 <= 3.2
