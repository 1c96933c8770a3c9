"""Bit-exact model of the loop logic"""

FRACTION_BITS = 12
UNIT = 1 << FRACTION_BITS
FULL_SCALE = 64 * UNIT
MIDDLE = 32 * UNIT
SETTLING = 1
NARROWING = 2
TRACKING = 3
HAND_ON_CHANGES = 2
RUN_LIMIT = 12
RESTART_RUN = 8
SETTLING_RESTART_RUN = 5
BOOST_CYCLES = 64
NARROWING_MINIMUM = 16
BOOST_SHIFT = 2
LOCK_CHANGES = 2
BANK_END_CYCLES = 256
RECENTRE_LOW = 8 * UNIT
RECENTRE_HIGH = 56 * UNIT
KP_SHIFT_RESET = 5
KI_SHIFT_RESET = 11
DWELL_CODE_RESET = 1
LOCK_CODE_RESET = 0

# Acquisition, settling and narrowing gains in integrator units (2^-12 LSB)
GEAR_KP = (16 * UNIT, 2 * UNIT, UNIT // 4)
GEAR_KI = (UNIT // 2, UNIT // 16, UNIT // 64)
WINDOW_LENGTHS = (16, 32, 64, 64)


def saturated_step(value, step, down):
    """The integrator's saturating step: down by step to 0, or up by step to 64.0."""
    if down:
        return value - step if value >= step else 0
    return min(value + step, FULL_SCALE)


def window_length(code):
    """Dwell or lock window in cycles from its two-bit register code."""
    if code not in range(4):
        raise ValueError(f"window code {code!r} is not 0 to 3")
    return WINDOW_LENGTHS[code]


class LoopFilter:
    """Gears, integrator, proportional path, modulator and thermometer level of pll_ctrl.

    One call of step() is one rising reference edge while the loop runs, with the detector
    decision that the logic sampled on the falling edge before it. Fields after each call:
    integrator (7.12 fixed point, units of 2^-12 LSB), accumulator (modulator state),
    code (thermometer level 0 to 64 that drives f0 to f63), gear (0 acquisition to 3 tracking).

    Acquisition and settling run windows of the dwell length, narrowing windows of half of it.
    A run of more than RESTART_RUN equal signs (SETTLING_RESTART_RUN in settling) restarts the
    window, so a window that ends has seen the phase held near the reference. A gear hands on at the end of a window with at
    least two sign changes. Leaving acquisition and settling, the integrator takes the mean of
    the proportional path over the window, which is the code that held the phase. For the first
    BOOST_CYCLES cycles of tracking both gains are four times the register's. In acquisition
    gear the integrator holds while the run of equal signs is longer than 12, so a phase slew
    does not wind it up. In 3G (sel16 low) the tracking Kp is half the register's and the
    tracking Ki twice.
    """

    def __init__(self, kp_shift=KP_SHIFT_RESET, ki_shift=KI_SHIFT_RESET, dwell=WINDOW_LENGTHS[DWELL_CODE_RESET],
                 sel16=True):
        self.kp_shift = kp_shift
        self.ki_shift = ki_shift
        self.dwell = dwell
        self.sel16 = sel16
        self.start(MIDDLE, 0)
        self.previous_early = False

    def gains(self, gear=None, boosted=None):
        """(Kp, Ki) of a gear in integrator units; tracking is boosted while its boost count runs."""
        gear = self.gear if gear is None else gear
        if gear != TRACKING:
            return GEAR_KP[gear], GEAR_KI[gear]
        boosted = self.boost > 0 if boosted is None else boosted
        shift = BOOST_SHIFT if boosted else 0
        kp = ((UNIT >> self.kp_shift) >> (0 if self.sel16 else 1)) << shift
        ki = ((UNIT if self.sel16 else UNIT << 1) >> self.ki_shift) << shift
        return kp, ki

    def window(self, gear=None):
        """Window length of a gear in cycles."""
        gear = self.gear if gear is None else gear
        return max(self.dwell >> 1, NARROWING_MINIMUM) if gear == NARROWING else self.dwell

    def _clear_window(self):
        self.dwell_count = 0
        self.changes = 0
        self.code_sum = 0

    def start(self, preset, gear):
        """Load a preset integrator value (limited to 64.0) and a starting gear."""
        preset = min(int(preset) & ((1 << 19) - 1), FULL_SCALE)
        self.integrator = preset
        self.accumulator = 0
        self.code = preset >> FRACTION_BITS
        self.gear = gear
        self.run = 0
        self.boost = 0
        self.have_previous = False
        self._clear_window()

    def recentre(self, step, up):
        """Move the integrator by a coarse step (down when the coarse code goes up) into settling gear."""
        self.integrator = saturated_step(self.integrator, step, up)
        self.code = self.integrator >> FRACTION_BITS
        self.gear = SETTLING
        self.run = 0
        self.boost = 0
        self.have_previous = False
        self._clear_window()
        return self.code

    def step(self, early):
        """One loop cycle; returns the new thermometer level."""
        early = bool(early)
        kp, ki = self.gains()
        same = self.have_previous and early == self.previous_early
        run = min(self.run + 1, 127) if same else 1

        # Hold the acquisition integrator through a slew
        if self.gear == 0 and run > RUN_LIMIT:
            integrator = self.integrator
        else:
            integrator = saturated_step(self.integrator, ki, early)
        proportional = saturated_step(integrator, kp, early)

        # Modulate the fraction into the integer code
        total = self.accumulator + (proportional & (UNIT - 1))
        carry = total >> FRACTION_BITS
        self.accumulator = total & (UNIT - 1)
        self.code = min((proportional >> FRACTION_BITS) + carry, 64)

        # Count sign changes and sum the proportional path over the window
        window = self.window()
        changes = self.changes + int(self.have_previous and not same)
        code_sum = self.code_sum + proportional
        tracking = self.gear == TRACKING
        if tracking and self.boost:
            self.boost -= 1
        restart = SETTLING_RESTART_RUN if self.gear == SETTLING else RESTART_RUN
        if not tracking and run > restart:
            self._clear_window()
        elif self.dwell_count >= window - 1:
            self._clear_window()
            if not tracking and changes >= HAND_ON_CHANGES:
                if self.gear < NARROWING:
                    integrator = code_sum >> (window.bit_length() - 1)
                self.gear += 1
                if self.gear == TRACKING:
                    self.boost = BOOST_CYCLES
        else:
            self.dwell_count += 1
            self.changes = changes
            self.code_sum = code_sum

        self.run = run
        self.integrator = integrator
        self.previous_early = early
        self.have_previous = True
        return self.code


class LockDetect:
    """Lock from sign changes in tracking gear, loss of lock by frequency.

    Lock rises at the end of a lock window in tracking gear with at least two sign changes,
    and stays until the loop stops or loses lock. Loss of lock is a feedback edge difference
    of two since lock (slip is the per-cycle difference from the divider state) or a fine
    code held at 0 or 64 for 256 cycles. hold (a recentre) suspends both and the lock count,
    and stalled (a recentre that has not reached tracking gear in 1024 cycles) drops lock.
    """

    def __init__(self, window=WINDOW_LENGTHS[LOCK_CODE_RESET]):
        self.window = window
        self.clear()
        self.previous_early = False

    def clear(self):
        self.lock = False
        self.count = 0
        self.changes = 0
        self.have_previous = False
        self.bank_end_count = 0
        self.difference = 0

    def lost(self, bank_end, slip, hold=False, stalled=False):
        """Whether this cycle drops lock, from the state before the edge."""
        if stalled:
            return True
        if hold:
            return False
        difference = self.difference + slip
        return (self.lock and abs(difference) >= 2) or (bank_end and self.bank_end_count >= BANK_END_CYCLES - 1)

    def step(self, early, tracking, bank_end=False, slip=0, hold=False, stalled=False):
        """One loop cycle with the gear before the edge; returns whether lock was lost."""
        early = bool(early)
        if self.lost(bank_end, slip, hold, stalled):
            self.clear()
            return True
        changes = self.changes + int(self.have_previous and early != self.previous_early)
        self.previous_early = early
        self.have_previous = True
        self.bank_end_count = self.bank_end_count + 1 if bank_end and not hold else 0
        if self.lock:
            self.difference = max(-2, min(2, self.difference + slip))
        else:
            self.difference = 0
        if not tracking or hold:
            self.count = 0
            self.changes = 0
        elif self.count >= self.window - 1:
            self.count = 0
            self.changes = 0
            if changes >= LOCK_CHANGES:
                self.lock = True
        else:
            self.count += 1
            self.changes = changes
        return False


class Logic:
    """The running loop of pll_ctrl after a warm start: filter and lock detector together.

    start(preset, gear) is the edge at which the sequencer starts the loop. step(early) is each
    rising edge after it and returns the thermometer level. Read code, lock, gear and integrator
    after each step. Loss of lock is not modelled here (see Controller).
    """

    def __init__(self, kp_shift=KP_SHIFT_RESET, ki_shift=KI_SHIFT_RESET, dwell=WINDOW_LENGTHS[DWELL_CODE_RESET],
                 lock_window=WINDOW_LENGTHS[LOCK_CODE_RESET], sel16=True):
        self.filter = LoopFilter(kp_shift, ki_shift, dwell, sel16)
        self.detector = LockDetect(lock_window)

    def start(self, preset, gear):
        self.filter.start(preset, gear)
        self.detector.clear()

    def step(self, early):
        tracking = self.filter.gear == TRACKING
        self.detector.step(early, tracking)
        return self.filter.step(early)

    @property
    def code(self):
        return self.filter.code

    @property
    def lock(self):
        return self.detector.lock

    @property
    def gear(self):
        return self.filter.gear

    @property
    def integrator(self):
        return self.filter.integrator


# Start-up sequence states, as the status register shows them
OFF, BIAS, OSCILLATOR, SEARCH, LOOP, ALIGN, FAILED = range(7)
BIAS_LAST = 124
OSCILLATOR_LAST = 15
SETTLE = 8
SUCCESSIVE, NEIGHBOURS, GAIN, DIVIDE, FINISHED = range(5)
COARSE_TOP = 127
COARSE_BITS = 7

# Count windows of the search in reference cycles
SUCCESSIVE_WINDOW = 256
NEIGHBOUR_WINDOW = 1024
GAIN_WINDOW = 512

# The gain count is taken at fine code 0 against the neighbour count at mid-range, so it spans 32 units
GAIN_SPAN = 32
DIVIDEND_SHIFT = 17
QUOTIENT_BITS = 25
STEP_LIMIT = (1 << 19) - 1
COUNT_LIMIT = 255


def trailing_ones(code):
    """The carry that code to code + 1 crosses: the count of ones below its lowest zero."""
    ones = 0
    code &= COARSE_TOP
    while code & 1:
        code >>= 1
        ones += 1
    return ones


def fine_step(count, gain):
    """A coarse step count in units of 2^-12 LSB, as the search's restoring divider gives it."""
    return min((min(count, COUNT_LIMIT) << DIVIDEND_SHIFT) // max(gain, 1), STEP_LIMIT)


def johnson_position(state, sel16):
    """Position 0 to N-1 of a Johnson state (st0 first) in the feedback period."""
    stages = 8 if sel16 else 6
    bits = [int(bit) for bit in state[:stages]]
    ones = sum(bits)
    if bits[0]:
        return ones
    return 0 if ones == 0 else 2 * stages - ones


def johnson_state(position, sel16):
    """The eight stage outputs (st0 first) at a position of the feedback period."""
    stages = 8 if sel16 else 6
    position %= 2 * stages
    if position <= stages:
        bits = [1] * position + [0] * (stages - position)
    else:
        bits = [0] * (position - stages) + [1] * (2 * stages - position)
    return tuple(bits + [0] * (8 - stages))


def bits_of(value):
    """An eight-bit state word (st0 the LSB) as a tuple, st0 first."""
    return tuple((int(value) >> k) & 1 for k in range(8))


class JohnsonPhase:
    """Two-flip-flop synchroniser of the divider state and its signed change each cycle."""

    def __init__(self):
        self.first = (0,) * 8
        self.second = (0,) * 8
        self.previous = 0

    def outputs(self, sel16):
        """(change, slip) from the registers before the edge."""
        period = 16 if sel16 else 12
        position = johnson_position(self.second, sel16)
        raw = position - self.previous
        if raw >= period // 2:
            raw -= period
        elif raw < -(period // 2):
            raw += period
        advanced = self.previous + raw
        slip = 1 if advanced >= period else (-1 if advanced < 0 else 0)
        return raw, slip, position

    def clock(self, state, sel16):
        _, _, position = self.outputs(sel16)
        self.previous = position
        self.second = self.first
        self.first = tuple(state)


class BandSearch:
    """Successive approximation of the coarse code, then the steps of three carries and the fine gain.

    The successive approximation counts its last bit over NEIGHBOUR_WINDOW cycles, so that with
    one more count of the same length it has both d and d + 1, of which it keeps the nearer. It
    then counts the code on the other side of the kept code, which gives the steps of the carries
    up and down from it, and over GAIN_WINDOW cycles the code two away on the side whose second
    carry is not carry 0 (above an even code, below an odd one). A count of the kept code at fine
    code 0 over GAIN_WINDOW cycles against its count at mid-range gives the fine gain over 32
    units. The search ends there, and a restoring divider then converts the three steps into
    units of 2^-12 LSB, 25 cycles each, while the loop starts; calibrated marks its last edge.
    """

    def __init__(self):
        self.phase = FINISHED
        self.index = 0
        self.count = 0
        self.sum = 0
        self.first_count = 0
        self.first_above = False
        self.best_count = 0
        self.up_count = 0
        self.down_count = 0
        self.decided = 0
        self.best = 64
        self.best_magnitude = 0
        self.coarse = 64
        self.fine_low = False
        self.done = False
        self.calibrated = False
        self.fail = False
        self.step_count = 0
        self.gain = 0
        self.up = 0
        self.down = 0
        self.second = 0
        self.up_fine = 0
        self.down_fine = 0
        self.second_fine = 0

    def trial(self):
        if self.phase == SUCCESSIVE:
            return self.decided | (1 << self.index)
        if self.phase == NEIGHBOURS:
            if self.index == 0:
                return self.decided if self.first_above else min(self.decided + 1, COARSE_TOP)
            if self.index == 1:
                return max(self.best - 1, 0) if self.best == self.decided else min(self.best + 1, COARSE_TOP)
            return max(self.best - 2, 0) if self.best & 1 else min(self.best + 2, COARSE_TOP)
        return self.best

    def window_last(self):
        if self.phase == SUCCESSIVE:
            window = NEIGHBOUR_WINDOW if self.index == 0 else SUCCESSIVE_WINDOW
        elif self.phase == NEIGHBOURS:
            window = GAIN_WINDOW if self.index == 2 else NEIGHBOUR_WINDOW
        else:
            window = GAIN_WINDOW
        return SETTLE + window - 1

    def clock(self, begin, active, change, load, override, step_up, step_down):
        if begin:
            self.phase, self.index, self.count, self.sum, self.decided = SUCCESSIVE, 6, 0, 0, 0
            self.coarse, self.done, self.fail, self.fine_low, self.calibrated = 64, False, False, False, False
            return
        if load:
            self.coarse, self.done, self.fail, self.calibrated = override, False, False, False
            return
        if self.phase == DIVIDE or not (active and self.phase != FINISHED):
            self.done = False
            self.calibrated = False
            if self.phase == DIVIDE:
                self._divide()
            if step_up and self.coarse != COARSE_TOP:
                self.coarse += 1
            elif step_down and self.coarse != 0:
                self.coarse -= 1
            return

        trial = self.trial()
        window_end = self.count == self.window_last()
        total = self.sum + change
        magnitude = abs(total)
        settling = self.count < SETTLE
        self.coarse = trial
        self.fine_low = self.phase == GAIN and not window_end
        self.count = 0 if window_end else self.count + 1
        self.sum = 0 if settling or window_end else total
        if not window_end:
            return
        if self.phase == SUCCESSIVE:
            if total <= 0:
                self.decided = trial
            if self.index == 0:
                self.first_count, self.first_above = total, total > 0
                self.phase, self.index = NEIGHBOURS, 0
            else:
                self.index -= 1
        elif self.phase == NEIGHBOURS:
            if self.index == 0:
                # Keep the nearer of d and d + 1; the other is the first count of its carry
                lower, upper = (total, self.first_count) if self.first_above else (self.first_count, total)
                if abs(upper) < abs(lower):
                    self.best, self.best_count, self.down_count = min(self.decided + 1, COARSE_TOP), upper, lower
                    self.best_magnitude = abs(upper)
                else:
                    self.best, self.best_count, self.up_count = self.decided, lower, upper
                    self.best_magnitude = abs(lower)
                self.index = 1
            elif self.index == 1:
                if self.best == self.decided:
                    self.down_count = total
                else:
                    self.up_count = total
                self.index = 2
            else:
                if self.best & 1:
                    self.second = abs(self.down_count - 2 * total)
                else:
                    self.second = abs(2 * total - self.up_count)
                self.up = abs(self.up_count - self.best_count)
                self.down = abs(self.best_count - self.down_count)
                self.phase, self.index = GAIN, 0
        else:
            # A code at a bank end has one carry, which stands in for the other
            up = self.down if self.best == COARSE_TOP else self.up
            down = self.up if self.best == 0 else self.down
            self.up, self.down = up, down
            self.gain = self.best_count - 2 * total
            self.step_count = min(self.up, COUNT_LIMIT)
            self.phase, self.index = DIVIDE, 0
            self.done = True
            self.fail = self.best_magnitude > 2 * self.up or self.gain < 1

    def _divide(self):
        if self.count < QUOTIENT_BITS - 1:
            self.count += 1
            return
        self.count = 0
        if self.index == 0:
            self.up_fine = fine_step(self.up, self.gain)
            self.index = 1
        elif self.index == 1:
            self.down_fine = fine_step(self.down, self.gain)
            self.index = 2
        else:
            self.second_fine = fine_step(self.second, self.gain)
            self.phase = FINISHED
            self.calibrated = True


class CarrySteps:
    """The recentre step of each of the seven carries, in units of 2^-12 LSB.

    A carry is named by the count of ones below the lowest zero of the lower code, and in a
    binary bank its step is the same wherever it falls. The search loads the steps of the three
    carries that it counted, one of which is always carry 0 (the weight of bit 0), and carry 0's
    step for the other four. A recentre that returns to tracking gear then replaces the step of
    the carry it crossed with the integrator's move.
    """

    def __init__(self):
        self.steps = [0] * COARSE_BITS
        self.pending = False
        self.carry = 0
        self.up = False
        self.before = 0

    @staticmethod
    def carry_of(coarse, up):
        return trailing_ones(coarse if up else coarse - 1)

    @staticmethod
    def second_carry(best):
        """The carry two codes from best that the search counts: above an even code, below an odd one."""
        return trailing_ones(best - 2 if best & 1 else best + 1)

    def step(self, coarse, up):
        carry = self.carry_of(coarse, up)
        return self.steps[carry] if carry < COARSE_BITS else 0

    def clock(self, load, best, fine_steps, running, stalled, up, down, tracking, coarse, integrator):
        if load:
            up_fine, down_fine, second_fine = fine_steps
            self.steps = [down_fine if best & 1 else up_fine] * COARSE_BITS
            for carry, step in ((self.second_carry(best), second_fine), (trailing_ones(best), up_fine),
                                (trailing_ones(best - 1), down_fine)):
                if carry < COARSE_BITS:
                    self.steps[carry] = step
            self.pending = False
        elif not running or stalled:
            self.pending = False
        elif up or down:
            self.pending, self.carry, self.up, self.before = True, self.carry_of(coarse, up), up, integrator
        elif self.pending and tracking:
            moved = self.before - integrator if self.up else integrator - self.before
            if moved > 0 and self.carry < COARSE_BITS:
                self.steps[self.carry] = moved
            self.pending = False


class Controller:
    """Every register of pll_ctrl, stepped once a rising reference edge.

    step(early, state, write) is one rising edge. early is the decision that the logic sampled
    on the falling edge before it, state the divider's eight stage outputs (st0 first, or an
    integer with st0 as LSB) at the rising edge, and write an optional (address, value)
    register write that the edge takes. Outputs after the edge: en_bias, en_dco, band, sel16,
    div_rst_n, coarse, code (thermometer level of fine), lock, gear, sequence_state, and
    read(address) gives the register read data. The fields filter, detector and search hold
    the parts, whose own fields (filter.integrator and so on) can be read as well.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.enable = self.mode = self.restart = self.mode_change = self.manual = self.warm = False
        self.start_gear = 0
        self.coarse_override = 64
        self.fine_preset = MIDDLE
        self.kp_shift, self.ki_shift = KP_SHIFT_RESET, KI_SHIFT_RESET
        self.dwell_code, self.lock_code = DWELL_CODE_RESET, LOCK_CODE_RESET
        self.sequence_state = OFF
        self.count = 0
        self.en_bias = self.en_dco = False
        self.band = self.sel16 = True
        self.div_rst_n = False
        self.recentring = False
        self.recentre_count = 0
        self.filter = LoopFilter(self.kp_shift, self.ki_shift, window_length(self.dwell_code))
        self.detector = LockDetect(window_length(self.lock_code))
        self.search = BandSearch()
        self.carries = CarrySteps()
        self.phase = JohnsonPhase()

    # Outputs
    @property
    def coarse(self):
        return self.search.coarse

    @property
    def code(self):
        return 0 if self.search.fine_low else self.filter.code

    @property
    def gear(self):
        return self.filter.gear

    @property
    def lock(self):
        return self.detector.lock

    @property
    def integrator(self):
        return self.filter.integrator

    @property
    def gain(self):
        """The fine gain count over 32 units as the step register reads it."""
        return min(max(self.search.gain, 0), COUNT_LIMIT)

    @property
    def search_fail(self):
        return self.search.fail

    def read(self, address):
        """Register read data at an address 0 to 7."""
        if address == 0:
            return self.warm << 4 | self.manual << 3 | self.mode << 1 | self.enable
        if address == 1:
            return self.sequence_state << 4 | self.gear << 2 | self.search_fail << 1 | self.lock
        if address == 2:
            return self.coarse
        if address == 3:
            return self.integrator >> FRACTION_BITS
        if address == 4:
            return self.integrator & (UNIT - 1)
        if address == 5:
            return self.ki_shift << 4 | self.kp_shift
        if address == 6:
            return self.lock_code << 2 | self.dwell_code
        if address == 7:
            return self.gain << 8 | self.search.step_count
        raise ValueError(f"register address {address!r} is not 0 to 7")

    def recentre_step(self, up):
        """The step of the carry that a recentre up or down from the present coarse code crosses."""
        return self.carries.step(self.coarse, up)

    def _next_state(self, lost):
        state = self.sequence_state
        band_ready = self.band == (not self.mode) and self.sel16 == (not self.mode)
        if not self.enable:
            return OFF
        if self.restart or state == OFF:
            return OSCILLATOR if self.warm else BIAS
        if self.mode_change and state != BIAS:
            return OSCILLATOR
        if state == BIAS and (self.warm or self.count >= BIAS_LAST):
            return OSCILLATOR
        if state == OSCILLATOR and band_ready and (self.warm or self.count >= OSCILLATOR_LAST):
            return LOOP if self.manual else SEARCH
        if state == SEARCH and self.search.done:
            return FAILED if self.search.fail else ALIGN
        if state == ALIGN and self.count >= 1:
            return LOOP
        if state == LOOP and lost:
            return LOOP if self.manual else SEARCH
        return state

    def step(self, early=False, state=(0,) * 8, write=None):
        """One rising reference edge; returns the thermometer level after it."""
        if isinstance(state, int):
            state = bits_of(state)
        early = bool(early)

        # Combinational values from the registers before the edge
        running = self.sequence_state == LOOP and self.enable and not self.restart and not self.mode_change
        change, slip, _ = self.phase.outputs(self.sel16)
        tracking = self.filter.gear == TRACKING
        active_recentre = running and not self.manual and tracking
        up = active_recentre and self.integrator > RECENTRE_HIGH and self.coarse != 127
        down = active_recentre and self.integrator < RECENTRE_LOW and self.coarse != 0
        hold = self.recentring or up or down
        stalled = self.recentring and self.recentre_count == 1023
        bank_end = self.code in (0, 64)
        lost = running and self.detector.lost(bank_end, slip, hold, stalled)
        next_state = self._next_state(lost)
        begin_search = next_state == SEARCH and self.sequence_state != SEARCH
        start = next_state == LOOP and (self.sequence_state != LOOP or lost)
        change_band = self.sequence_state == OSCILLATOR or (next_state == OSCILLATOR and not self.div_rst_n)
        preset = MIDDLE if begin_search or not self.manual else self.fine_preset
        step = self.recentre_step(up)
        calibrated = self.search.calibrated
        coarse = self.coarse
        integrator = self.integrator

        # Filter and lock detector
        self.filter.sel16 = self.sel16
        if start or begin_search:
            self.filter.start(min(preset, FULL_SCALE), self.start_gear)
        elif running and (up or down):
            self.filter.recentre(step, up)
        elif running:
            self.filter.step(early)
        if running:
            self.detector.step(early, tracking, bank_end, slip, hold, stalled)
        else:
            self.detector.clear()

        # Band search, carry steps and divider phase
        self.search.clock(begin_search, self.sequence_state == SEARCH, change, start and self.manual,
                          self.coarse_override, up, down)
        fine_steps = (self.search.up_fine, self.search.down_fine, self.search.second_fine)
        self.carries.clock(calibrated, self.search.best, fine_steps, running, stalled, up, down, tracking, coarse,
                           integrator)
        self.phase.clock(state, self.sel16)

        # Recentre flag and its time-out
        if not running or stalled or (tracking and not (up or down)):
            self.recentring, self.recentre_count = False, 0
        elif up or down:
            self.recentring, self.recentre_count = True, 0
        elif self.recentring:
            self.recentre_count += 1

        # Sequencer
        self.count = 0 if (next_state != self.sequence_state or self.restart or self.mode_change) \
            else min(self.count + 1, 127)
        self.sequence_state = next_state
        self.en_bias = next_state != OFF
        self.en_dco = next_state not in (OFF, BIAS)
        self.div_rst_n = next_state in (LOOP, SEARCH)
        if change_band:
            self.band = self.sel16 = not self.mode

        # Registers
        self.restart = write is not None and write[0] == 0 and bool(write[1] & 4)
        self.mode_change = write is not None and write[0] == 0 and bool(write[1] & 2) != self.mode
        if write is not None:
            self._write(*write)
        return self.code

    def _write(self, address, value):
        value = int(value) & 0xFFFF
        if address == 0:
            self.enable, self.mode = bool(value & 1), bool(value & 2)
            self.manual, self.warm = bool(value & 8), bool(value & 16)
        elif address == 1:
            self.start_gear = value & 3
        elif address == 2:
            self.coarse_override = value & 127
        elif address == 3:
            self.fine_preset = (value & 127) << FRACTION_BITS | (self.fine_preset & (UNIT - 1))
        elif address == 4:
            self.fine_preset = (self.fine_preset & ~(UNIT - 1)) | (value & (UNIT - 1))
        elif address == 5:
            self.kp_shift, self.ki_shift = value & 15, value >> 4 & 15
            self.filter.kp_shift, self.filter.ki_shift = self.kp_shift, self.ki_shift
        elif address == 6:
            self.dwell_code, self.lock_code = value & 3, value >> 2 & 3
            self.filter.dwell = window_length(self.dwell_code)
            self.detector.window = window_length(self.lock_code)
        elif address != 7:
            raise ValueError(f"register address {address!r} is not 0 to 7")
