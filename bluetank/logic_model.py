"""Bit-exact model of the loop logic"""

FRACTION_BITS = 12
UNIT = 1 << FRACTION_BITS
FULL_SCALE = 64 * UNIT
MIDDLE = 32 * UNIT
TRACKING = 3

# Acquisition, settling and narrowing gains in integrator units (2^-12 LSB)
GEAR_KP = (16 * UNIT, 2 * UNIT, UNIT // 4)
GEAR_KI = (UNIT // 2, UNIT // 16, UNIT // 256)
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
    """

    def __init__(self, kp_shift=5, ki_shift=11, dwell=32):
        self.kp_shift = kp_shift
        self.ki_shift = ki_shift
        self.dwell = dwell
        self.start(MIDDLE, 0)

    def gains(self, gear=None):
        """(Kp, Ki, hand-on limit) of a gear in integrator units."""
        gear = self.gear if gear is None else gear
        tracking_kp = UNIT >> self.kp_shift
        tracking_ki = UNIT >> self.ki_shift
        if gear == TRACKING:
            return tracking_kp, tracking_ki, 0
        limits = (GEAR_KP[1] // 2, GEAR_KP[2] // 2, tracking_kp >> 1)
        return GEAR_KP[gear], GEAR_KI[gear], limits[gear]

    def start(self, preset, gear):
        """Load a preset integrator value (limited to 64.0) and a starting gear."""
        preset = min(int(preset), (1 << 19) - 1)
        preset = min(preset, FULL_SCALE)
        self.integrator = preset
        self.accumulator = 0
        self.code = preset >> FRACTION_BITS
        self.gear = gear
        self.window_start = preset
        self.dwell_count = 0
        self.changes = 0
        self.have_previous = False
        self.previous_early = False

    def step(self, early):
        """One loop cycle; returns the new thermometer level."""
        early = bool(early)
        kp, ki, limit = self.gains()
        integrator = saturated_step(self.integrator, ki, early)
        proportional = saturated_step(integrator, kp, early)

        # Modulate the fraction into the integer code
        total = self.accumulator + (proportional & (UNIT - 1))
        carry = total >> FRACTION_BITS
        self.accumulator = total & (UNIT - 1)
        self.code = min((proportional >> FRACTION_BITS) + carry, 64)

        # Count sign changes and motion over the dwell window
        changes = self.changes + int(self.have_previous and early != self.previous_early)
        motion = abs(integrator - self.window_start)
        hand_on = self.gear != TRACKING and changes >= (self.dwell >> 2) and motion < limit
        if self.dwell_count >= self.dwell - 1:
            self.dwell_count = 0
            self.changes = 0
            self.window_start = integrator
            if hand_on:
                self.gear += 1
        else:
            self.dwell_count += 1
            self.changes = changes

        self.integrator = integrator
        self.previous_early = early
        self.have_previous = True
        return self.code


class LockDetect:
    """Lock flag from the sign sum over a lock window in tracking gear."""

    def __init__(self, window=32):
        self.window = window
        self.clear()

    def clear(self):
        self.lock = False
        self.count = 0
        self.sum = 0

    def step(self, early, tracking):
        """One loop cycle with the gear before the edge; returns the lock flag."""
        if not tracking:
            self.count = 0
            self.sum = 0
            return self.lock
        total = self.sum + (1 if early else -1)
        if self.count >= self.window - 1:
            self.count = 0
            self.sum = 0
            if abs(total) <= self.window >> 2:
                self.lock = True
        else:
            self.count += 1
            self.sum = total
        return self.lock


class Logic:
    """The running loop of pll_ctrl after a warm start: filter and lock detector together.

    start(preset, gear) is the edge at which the sequencer starts the loop. step(early) is each
    rising edge after it and returns the thermometer level. Read filter.integrator, filter.gear,
    code and lock after each step.
    """

    def __init__(self, kp_shift=5, ki_shift=11, dwell=32, lock_window=32):
        self.filter = LoopFilter(kp_shift, ki_shift, dwell)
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
