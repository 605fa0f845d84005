"""Behavioural model of the windowed LDO, built from block simulations at one corner."""

import bisect
import math
from dataclasses import dataclass, field, replace

import numpy as np

UNITS = 256
VREF = 0.6
TARGET = 1.2
PERIOD = 1e-6

# The fine array has seven binary bits, so the code K counts 128 fine units to
# a coarse unit. A rule may use fewer fine bits, the top bits of the array.
ARRAY_FINE_BITS = 7

# nominal windows of the divider: inner taps 39 and 41, outer taps 37 and 43
# units above VSS, of 80
DIVIDER_UNITS = 80
INNER_TAPS = (39, 41)
OUTER_TAPS = (37, 43)
THRESHOLD_UPPER = VREF * DIVIDER_UNITS / INNER_TAPS[0]
THRESHOLD_LOWER = VREF * DIVIDER_UNITS / INNER_TAPS[1]

# specification's VOUT band and the frozen stretch that settling needs, as in
# benches/measure.py
BAND_LOW = 1.15
BAND_HIGH = 1.25
FROZEN_AT_END = 20
STEP_BEFORE = 5

# Ten nanoseconds resolve the 100 ns load edge and the shortest output time
# constant in the code range (about 70 ns with every unit on).
TIME_STEP = 10e-9


class ModelError(Exception):
    pass


@dataclass
class PassUnit:
    """One unit's current into VOUT against VOUT, switched on and switched off."""

    vout: np.ndarray
    on_current: np.ndarray
    off_current: np.ndarray

    def __post_init__(self):
        self.vout = np.asarray(self.vout, dtype=float)
        self.on_current = np.asarray(self.on_current, dtype=float)
        self.off_current = np.asarray(self.off_current, dtype=float)
        if not len(self.vout) == len(self.on_current) == len(self.off_current) >= 2:
            raise ModelError("pass unit tables differ in length or hold under two points")
        if not all(np.isfinite(table).all() for table in (self.vout, self.on_current, self.off_current)):
            raise ModelError("pass unit tables hold a value that is not finite")
        if np.any(np.diff(self.vout) <= 0):
            raise ModelError("pass unit VOUT points do not rise")
        if np.any(np.diff(self.on_current) > 0):
            raise ModelError("pass unit current rises with VOUT")

    def on(self, vout):
        return np.interp(vout, self.vout, self.on_current)

    def off(self, vout):
        return np.interp(vout, self.vout, self.off_current)

    def scaled(self, share):
        return PassUnit(self.vout, self.on_current * share, self.off_current * share)


@dataclass
class SupplyUnits:
    """Pass unit tables at several supplies on one VOUT grid, linear in VIN between them."""

    supplies: np.ndarray
    units: list

    def __post_init__(self):
        self.supplies = np.asarray(self.supplies, dtype=float)
        if len(self.supplies) < 2 or len(self.units) != len(self.supplies):
            raise ModelError("the supply tables need two supplies or more, one unit table each")
        if np.any(np.diff(self.supplies) <= 0):
            raise ModelError("the supplies of the unit tables do not rise")
        if any(not np.array_equal(unit.vout, self.units[0].vout) for unit in self.units):
            raise ModelError("the unit tables have different VOUT points")
        self._cache = {}

    def at(self, vin):
        if not self.supplies[0] - 1e-9 <= vin <= self.supplies[-1] + 1e-9:
            raise ModelError(f"VIN {vin:.4g} V lies outside the unit tables ({self.supplies[0]:g} to {self.supplies[-1]:g} V)")
        if vin not in self._cache:
            index = min(max(int(np.searchsorted(self.supplies, vin)) - 1, 0), len(self.supplies) - 2)
            share = (vin - self.supplies[index]) / (self.supplies[index + 1] - self.supplies[index])
            low, high = self.units[index], self.units[index + 1]
            if len(self._cache) > 4096:
                self._cache.clear()
            self._cache[vin] = PassUnit(low.vout, low.on_current + share * (high.on_current - low.on_current),
                                        low.off_current + share * (high.off_current - low.off_current))
        return self._cache[vin]

    def scaled(self, share):
        return SupplyUnits(self.supplies, [unit.scaled(share) for unit in self.units])


class ArrayTable:
    """Current of the whole array at one code against VOUT, for the loop's inner step."""

    def __init__(self, vout, current):
        self.points = vout.tolist()
        self.current = current.tolist()

    def at(self, vout):
        points = self.points
        index = min(max(bisect.bisect_right(points, vout) - 1, 0), len(points) - 2)
        slope = (self.current[index + 1] - self.current[index]) / (points[index + 1] - points[index])
        return self.current[index] + slope * (vout - points[index]), slope


@dataclass
class Comparator:
    """Trip point, offset sigma and rms noise, all referred to VOUT, and the time
    constants of the divider tap and of the preamplifier, through which the
    comparator's latch sees VOUT."""

    trip: float
    sigma: float
    noise: float
    tap_tau: float
    preamp_tau: float


def bench_load(level, vout):
    """The testbench load: a current sink that collapses below about 0.15 V."""
    return level * 0.5 * (1 + np.tanh((vout - 0.1) / 0.025))


def outer_comparators(upper, lower, taps=OUTER_TAPS):
    """The outer pair at the divider's outer taps: copies of the inner pair's
    comparators, so the same sigma, noise and time constants, with the trip
    points moved by the taps' ratio."""
    return (replace(upper, trip=upper.trip * INNER_TAPS[0] / taps[0]),
            replace(lower, trip=lower.trip * INNER_TAPS[1] / taps[1]))


@dataclass
class Ldo:
    """The analog side at one corner. The code K counts fine units: K >> 7
    coarse units are on, and bit j of K mod 128 turns on fine bit j, whose
    table is its own (2^j / 128 of a coarse unit when none is given)."""

    unit: PassUnit
    divider_resistance: float
    vin: float
    upper: Comparator
    lower: Comparator
    capacitance: float = math.nan
    supply: SupplyUnits = None
    fine: list = None
    outer_upper: Comparator = None
    outer_lower: Comparator = None

    def __post_init__(self):
        if self.outer_upper is None or self.outer_lower is None:
            self.outer_upper, self.outer_lower = outer_comparators(self.upper, self.lower)
        if self.fine is not None and len(self.fine) != ARRAY_FINE_BITS:
            raise ModelError(f"the fine array has {len(self.fine)} bit tables, not {ARRAY_FINE_BITS}")
        self._tables = {}
        self._fine = {}

    @property
    def ideal_fine(self):
        return self.fine is None

    def at_supply(self, vin):
        """The same LDO at another VIN, from the supply tables."""
        if self.supply is None:
            raise ModelError("the model has no unit tables at other supplies")
        return replace(self, unit=self.supply.at(vin), vin=vin)

    def unit_at(self, vin):
        if vin == self.vin:
            return self.unit
        if self.supply is None:
            raise ModelError("the model has no unit tables at other supplies")
        return self.supply.at(vin)

    def fine_at(self, vin):
        """The fine bits' tables at one VIN, bit 0 first."""
        if vin in self._fine:
            return self._fine[vin]
        if self.fine is None:
            unit = self.unit_at(vin)
            found = [unit.scaled(2 ** bit / 2 ** ARRAY_FINE_BITS) for bit in range(ARRAY_FINE_BITS)]
        else:
            found = [bit.at(vin) if isinstance(bit, SupplyUnits) else bit for bit in self.fine]
        if len(self._fine) > 4096:
            self._fine.clear()
        self._fine[vin] = found
        return found

    # static behaviour

    def array_current(self, code, vout, vin=None):
        """Current of the array at code K (on the array's seven fine bits) into VOUT."""
        vin = self.vin if vin is None else vin
        unit = self.unit_at(vin)
        code = np.asarray(code)
        coarse = code >> ARRAY_FINE_BITS
        current = coarse * unit.on(vout) + (UNITS - coarse) * unit.off(vout)
        for bit, table in enumerate(self.fine_at(vin)):
            lit = (code >> bit) & 1
            current = current + np.where(lit, table.on(vout), table.off(vout))
        return current

    def table(self, code, vin):
        """The array's current against VOUT at one code and VIN, kept for reuse."""
        key = (code, vin)
        if key not in self._tables:
            if len(self._tables) > 20000:
                self._tables.clear()
            unit = self.unit_at(vin)
            coarse = code >> ARRAY_FINE_BITS
            current = coarse * unit.on_current + (UNITS - coarse) * unit.off_current
            for bit, fine in enumerate(self.fine_at(vin)):
                current = current + (fine.on_current if (code >> bit) & 1 else fine.off_current)
            self._tables[key] = ArrayTable(unit.vout, current)
        return self._tables[key]

    def net_current(self, code, vout, load):
        """Current into the output capacitance: array less load less divider."""
        return self.array_current(code, vout) - load - vout / self.divider_resistance

    def vout(self, code, load):
        """VOUT at which the array carries the load and the divider, by bisection.

        code may be an array, which solves every code at once."""
        code = np.asarray(code)
        low = np.full(code.shape, self.unit.vout[0])
        high = np.full(code.shape, self.unit.vout[-1])
        for _ in range(50):
            middle = (low + high) / 2
            rising = self.net_current(code, middle, load) > 0
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        return (low + high) / 2

    def code_above(self, level, load):
        """The lowest code whose VOUT reaches level, or the top code plus one."""
        low, high = 0, UNITS * 2 ** ARRAY_FINE_BITS
        while low < high:
            middle = (low + high) // 2
            if float(self.vout(middle, load)) >= level:
                high = middle
            else:
                low = middle + 1
        return low

    def operating_code(self, load):
        """The code whose VOUT lies nearest 1.2 V at this load."""
        above = self.code_above(TARGET, load)
        candidates = [code for code in (above - 1, above) if 0 <= code < UNITS * 2 ** ARRAY_FINE_BITS]
        return min(candidates, key=lambda code: abs(float(self.vout(code, load)) - TARGET))

    def step(self, load, code=None, size=1):
        """VOUT step from code to code + size, at the operating code unless one is given."""
        code = self.operating_code(load) if code is None else code
        return float(self.vout(code + size, load) - self.vout(code, load))

    def hold_step(self, load, rule):
        """The largest VOUT move of the rule's small step from any code whose VOUT
        lies in the window or up to 20 mV under it, coarse boundaries included:
        the step that must fit inside the window for some code to hold."""
        first = self.code_above(self.lower.trip - 20e-3, load)
        last = self.code_above(self.upper.trip, load)
        top = UNITS * 2 ** ARRAY_FINE_BITS - 1
        if first >= top:
            raise ModelError(f"no code reaches the window at {load * 1e3:g} mA")
        codes = np.arange(first, min(last, top) + 1)
        scale = ARRAY_FINE_BITS - rule.fine_bits
        sizes = np.array([rule.small_step(int(code) >> scale) << scale for code in codes])
        upper = np.minimum(codes + sizes, top)
        return float(np.max(self.vout(upper, load) - self.vout(codes, load)))

    def boundary_step(self, load, reach=8):
        """How far one fine step across the coarse boundary nearest 1.2 V moves
        VOUT beyond the mean of the fine steps around it, or None where no
        boundary lies within 60 mV of 1.2 V."""
        fine = 2 ** ARRAY_FINE_BITS
        boundary = round(self.operating_code(load) / fine) * fine
        if not fine <= boundary < UNITS * fine:
            return None
        levels = self.vout(np.arange(boundary - reach, boundary + reach + 1), load)
        if abs(levels[reach] - TARGET) > 60e-3:
            return None
        steps = np.diff(levels)
        across = steps[reach - 1]
        return float(across - np.delete(steps, reach - 1).mean())

    def output_resistance(self, code, load):
        vout = self.vout(code, load)
        change = 1e-4
        slope = (self.net_current(code, vout + change, load) - self.net_current(code, vout - change, load)) / (2 * change)
        return float(-1 / slope)

    # window and noise

    @property
    def noise(self):
        return max(self.upper.noise, self.lower.noise)

    def rest_distance(self, vout):
        """Distance from a resting VOUT to the nearer trip point, negative outside."""
        return min(vout - self.lower.trip, self.upper.trip - vout)

    def window(self, spread=3):
        """Window between the trip points, each moved inward by `spread` sigma."""
        return (self.upper.trip - spread * self.upper.sigma) - (self.lower.trip + spread * self.lower.sigma)

    def hold_margin(self, loads, rule, spread=3):
        """The narrowed window less the largest hold step over the loads."""
        return self.window(spread) - max(self.hold_step(load, rule) for load in loads)


def narrowed(ldo, spread=3):
    """The same LDO with each trip point of both pairs moved `spread` sigma
    into its window, where a fast step crosses the window most easily."""
    moved = {}
    for name, sign in (("upper", -1), ("lower", 1), ("outer_upper", -1), ("outer_lower", 1)):
        comparator = getattr(ldo, name)
        moved[name] = replace(comparator, trip=comparator.trip + sign * spread * comparator.sigma)
    return replace(ldo, **moved)


def noise_step_probability(distance, noise):
    """Chance per cycle that noise of rms `noise` crosses a trip point `distance` away."""
    return 0.5 * math.erfc(distance / (noise * math.sqrt(2)))


def rc_droop(load_step, resistance, capacitance, time):
    """Droop of an RC output after a load step, before the loop has moved."""
    return load_step * resistance * (1 - math.exp(-time / (resistance * capacitance)))


# step rule

@dataclass(frozen=True)
class StepRule:
    """Step sizes as fractions of the code K, waits and the outer window.

    Between the windows the first `fast_after` - 1 equal decisions step by
    max(1, K >> slow_shift) and the later ones by max(1, K >> fast_shift).
    Below the outer window the code steps up every cycle, by
    max(1, K >> outer_shift) from outer_fast_from on and by the fast step
    under it, and a wait ends at once; above it the code steps down by the
    same sizes. An outer decision clears the run unless outer_in_run. After
    every other step that moves K the loop waits ceil(c0 / K') - 1 cycles,
    with K' the new code or, for "leading" waits, the power of two of its
    leading bit. c0 and outer_fast_from are given at seven fine bits and
    scale with the fine bits of the rule."""

    fast_after: int = 3
    slow_shift: int = 6
    fast_shift: int = 4
    outer_shift: int = 3
    outer_fast_from: int = 4096
    c0: int = 1000
    waits: str = "leading"
    outer: bool = True
    outer_in_run: bool = False
    fine_bits: int = ARRAY_FINE_BITS
    label: str = field(default="", compare=False)

    def __post_init__(self):
        if self.fast_after < 1 or min(self.slow_shift, self.fast_shift, self.outer_shift) < 0 or self.c0 < 1:
            raise ModelError(f"step rule {self} has no meaning")
        if self.waits not in ("leading", "exact", "none"):
            raise ModelError(f"step rule waits {self.waits!r} are not leading, exact or none")
        if not 0 <= self.fine_bits <= ARRAY_FINE_BITS:
            raise ModelError(f"the array has {ARRAY_FINE_BITS} fine bits, not {self.fine_bits}")

    @property
    def top(self):
        return UNITS * 2 ** self.fine_bits - 1

    def scale(self, value):
        return max(1, round(value * 2 ** self.fine_bits / 2 ** ARRAY_FINE_BITS))

    @property
    def name(self):
        if self.label:
            return self.label
        words = [f"F {self.fine_bits}", f"K>>{self.slow_shift} then K>>{self.fast_shift} from run {self.fast_after}"]
        if self.outer:
            words.append(f"outer K>>{self.outer_shift} from {self.outer_fast_from}")
            if self.outer_in_run:
                words.append("counted into the run")
        else:
            words.append("no outer window")
        words.append("no waits" if self.waits == "none" else f"waits {self.waits} c0 {self.c0}")
        return ", ".join(words)

    def small_step(self, code):
        return max(1, code >> self.slow_shift)

    def inner_size(self, code, run):
        return self.small_step(code) if run < self.fast_after else max(1, code >> self.fast_shift)

    def outer_size(self, code):
        shift = self.outer_shift if code >= self.scale(self.outer_fast_from) else self.fast_shift
        return max(1, code >> shift)

    def wait(self, code):
        if self.waits == "none":
            return 0
        c0 = self.scale(self.c0)
        if self.waits == "exact":
            return math.ceil(c0 / max(code, 1)) - 1
        return math.ceil(c0 / 2 ** max(code.bit_length() - 1, 0)) - 1

    def preset(self, preset):
        """K that PRESET loads: PRESET coarse units and half of one."""
        return preset * 2 ** self.fine_bits + 2 ** self.fine_bits // 2


# The rule of the RTL, chosen with make model-rules (doc/design_notes.rst):
# the first cut below with small steps of K >> 6 and waits of c0 = 1000.
DEFAULT_RULE = StepRule()
FIRST_CUT = StepRule(slow_shift=8, c0=2000, label="first cut: K>>8 then K>>4 from run 3, outer K>>3 from 4096, waits leading c0 2000")


@dataclass(frozen=True)
class State:
    code: int
    run: int = 0
    last: int = 0     # +1 up, -1 down, 0 none
    wait: int = 0
    size: int = 0     # the step just taken, signed


def accumulate(state, above, below, far_above, far_below, rule=DEFAULT_RULE):
    """One falling edge of the accumulator while it counts."""
    code, run, last, wait = state.code, state.run, state.last, state.wait
    outer_up = rule.outer and far_below and not far_above
    outer_down = rule.outer and far_above and not far_below
    if wait > 0 and not outer_up:
        return State(code, run, last, wait - 1)

    if outer_up or outer_down:
        direction = 1 if outer_up else -1
        size = rule.outer_size(code)
        if rule.outer_in_run:
            run = min(run + 1, rule.fast_after) if run > 0 and direction == last else 1
        else:
            run = 0
    elif below != above:
        direction = 1 if below else -1
        run = min(run + 1, rule.fast_after) if run > 0 and direction == last else 1
        size = rule.inner_size(code, run)
    else:
        return State(code, 0, last, 0)

    moved = min(max(code + direction * size, 0), rule.top)
    pause = 0 if outer_up or moved == code else rule.wait(moved)
    return State(moved, run, direction, pause, moved - code)


# cycle-by-cycle loop

def _ramp(time, start, edge):
    return min(max((time - start) / edge, 0.0), 1.0)


@dataclass
class Scenario:
    """A run of a whole-circuit bench: reset, release with PRESET, a load with a
    linear change of load_step over step_edge, and VIN with a step of
    supply_step up at supply_up and back at supply_down. A run of the model
    alone can instead start from code K with VOUT where it holds that code,
    which the falling edges after the release then keep in place of PRESET."""

    preset: int
    load: float
    stop: float
    load_step: float = 0.0
    step_time: float = math.inf
    step_edge: float = 100e-9
    release: float = 2.2e-6
    clock_start: float = 1e-6
    vin: float = None
    supply_step: float = 0.0
    supply_up: float = math.inf
    supply_down: float = math.inf
    supply_edge: float = 1e-6
    code: int = None

    def load_at(self, time):
        return self.load + self.load_step * _ramp(time, self.step_time, self.step_edge)

    def vin_at(self, time, own):
        """VIN at a moment; own is the model's VIN, taken unless the scenario gives one."""
        start = own if self.vin is None else self.vin
        if not self.supply_step:
            return start
        share = _ramp(time, self.supply_up, self.supply_edge) - _ramp(time, self.supply_down, self.supply_edge)
        return start + self.supply_step * share

    @property
    def supply_moves(self):
        return bool(self.supply_step)


@dataclass
class Trace:
    time: np.ndarray
    vout: np.ndarray
    edges: np.ndarray      # rising clock edges from the release on
    codes: np.ndarray      # code K registered when each edge comes
    above: np.ndarray      # inner decisions taken at each edge
    below: np.ndarray
    fine_bits: int = ARRAY_FINE_BITS

    @property
    def coarse(self):
        """CODE[7:0] at each edge, the coarse units fully on."""
        return self.codes >> self.fine_bits

    def average(self, start, stop):
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise ModelError(f"no trace over {start:.4g} to {stop:.4g} s")
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate([[start], self.time[inside], [stop]])
        vout = np.interp(time, self.time, self.vout)
        return float(np.trapezoid(vout, time) / (stop - start))

    def between(self, start, stop=None):
        """VOUT from start to stop (the run's end unless given), both ends interpolated."""
        stop = self.time[-1] if stop is None else stop

        # an edge at the very end of a run may lie a rounding error past it
        if abs(stop - self.time[-1]) < 1e-12:
            stop = self.time[-1]
        if not self.time[0] <= start <= stop <= self.time[-1]:
            raise ModelError(f"no trace over {start:.4g} to {stop:.4g} s")
        inside = (self.time > start) & (self.time < stop)
        ends = np.interp([start, stop], self.time, self.vout)
        return np.concatenate([[ends[0]], self.vout[inside], [ends[1]]])

    def after(self, moment):
        """Index of the first rising edge after a moment."""
        return int(np.searchsorted(self.edges, moment, side="right"))

    def frozen(self, first_edge, last_edge):
        """Whether the whole code holds and both comparators read hold over edges first_edge to last_edge - 1."""
        if not 0 <= first_edge < last_edge <= len(self.edges):
            raise ModelError(f"edges {first_edge} to {last_edge} are not in the run")
        codes = self.codes[first_edge:last_edge]
        moved = self.above[first_edge:last_edge] | self.below[first_edge:last_edge]
        return bool(np.all(codes == codes[0]) and not moved.any())

    def settled_from(self, first_edge, last_edge=None):
        """Cycles from first_edge until the code stays frozen, both comparators read hold
        and VOUT stays in the band up to the edge before last_edge (the run's end unless
        given), the first edge being cycle 1; the stretch's length when fewer than
        FROZEN_AT_END such cycles end it."""
        last_edge = len(self.edges) if last_edge is None else last_edge
        edges = self.edges[first_edge:last_edge]
        codes = self.codes[first_edge:last_edge]
        holds = ~(self.above[first_edge:last_edge] | self.below[first_edge:last_edge])
        if len(edges) == 0:
            raise ModelError("no edges to settle over")
        cycle = len(edges)
        while cycle >= 1 and holds[cycle - 1] and codes[cycle - 1] == codes[-1]:
            cycle -= 1
        first = cycle + 1
        while first <= len(edges):
            inside = self.between(edges[first - 1], edges[-1])
            if inside.min() >= BAND_LOW and inside.max() <= BAND_HIGH:
                break
            first += 1
        if len(edges) - first < FROZEN_AT_END:
            return len(edges)
        return first


def run(ldo, scenario, rule=DEFAULT_RULE, time_step=TIME_STEP):
    """The loop from the release of RST_N to scenario.stop.

    VOUT integrates on the output capacitance between clock edges. Each of
    the four comparators sees VOUT through its divider tap and its
    preamplifier, a single time constant each, and decides on the rising edge
    against its trip point. The accumulator takes the next state from
    accumulate on the falling edge, half a cycle later, and loads PRESET on
    the first two falling edges after the release with its run and wait
    cleared. The run starts from the state that RST_N leaves: K = 0, every
    unit off, with VOUT where the off array meets the load."""
    start = 0 if scenario.code is None else scenario.code
    state = State(start)
    synchroniser = [0, 0]
    decisions = (False, False, False, False)
    if not ldo.capacitance > 0:
        raise ModelError("the loop needs the output capacitance")
    scale = ARRAY_FINE_BITS - rule.fine_bits
    vin = scenario.vin_at(scenario.release, ldo.vin)
    vout = held_vout(ldo, start << scale, scenario.load_at(scenario.release), vin)
    table = ldo.table(start << scale, vin)
    comparators = (ldo.upper, ldo.lower, ldo.outer_upper, ldo.outer_lower)
    trips = [comparator.trip for comparator in comparators]
    taps = [vout] * 4
    preamps = [vout] * 4

    # Clock edges from the release on. A rising edge at the very moment of the
    # release is the first cycle, as in the start-up bench, where the clock
    # reaches the logic through its source resistance a little after RST_N.
    count = math.ceil((scenario.stop - scenario.clock_start) / PERIOD) + 1
    events = [(scenario.clock_start + k * PERIOD, "rising") for k in range(count)]
    events += [(scenario.clock_start + (k + 0.5) * PERIOD, "falling") for k in range(count)]
    events = sorted(event for event in events if scenario.release - 1e-12 <= event[0] < scenario.stop)
    events.append((scenario.stop, "end"))

    times, vouts = [scenario.release], [vout]
    edges, codes, aboves, belows = [], [], [], []
    now = scenario.release
    capacitance = ldo.capacitance
    conductance = 1 / ldo.divider_resistance
    for when, kind in events:
        when = max(when, now)
        steps = math.ceil((when - now) / time_step - 1e-9)
        length = (when - now) / max(steps, 1)
        tap_decay = [math.exp(-length / comparator.tap_tau) for comparator in comparators]
        preamp_decay = [math.exp(-length / comparator.preamp_tau) for comparator in comparators]
        for _ in range(steps):
            middle = now + length / 2
            level = scenario.load_at(middle)
            if scenario.supply_moves:
                table = ldo.table(state.code << scale, scenario.vin_at(middle, ldo.vin))

            # C dV/dt = I(V), integrated exactly for I linear in V about this point
            current, slope = table.at(vout)
            shape = math.tanh((vout - 0.1) / 0.025)
            current -= level * 0.5 * (1 + shape) + vout * conductance
            slope -= level * 0.5 * (1 - shape * shape) / 0.025 + conductance
            rate = slope * length / capacitance
            growth = math.expm1(rate) / rate if abs(rate) > 1e-12 else 1.0
            vout = vout + current * length / capacitance * growth

            # each comparator sees VOUT through its tap and its preamplifier
            for side in range(4):
                taps[side] = vout + (taps[side] - vout) * tap_decay[side]
                preamps[side] = taps[side] + (preamps[side] - taps[side]) * preamp_decay[side]
            now += length
            times.append(now)
            vouts.append(vout)

        if kind == "rising":
            decisions = (preamps[0] > trips[0], preamps[1] < trips[1], preamps[2] > trips[2], preamps[3] < trips[3])
            edges.append(when)
            codes.append(state.code)
            aboves.append(decisions[0])
            belows.append(decisions[1])
        elif kind == "falling":
            if not synchroniser[1]:
                state = State(rule.preset(scenario.preset) if scenario.code is None else scenario.code)
            else:
                state = accumulate(state, *decisions, rule)
            synchroniser = [1, synchroniser[0]]
            table = ldo.table(state.code << scale, scenario.vin_at(when, ldo.vin))

    return Trace(np.array(times), np.array(vouts), np.array(edges), np.array(codes, dtype=int),
                 np.array(aboves, dtype=bool), np.array(belows, dtype=bool), rule.fine_bits)


def held_vout(ldo, code, level, vin=None):
    """VOUT that a fixed code K holds with the testbench load."""
    vin = ldo.vin if vin is None else vin
    table = ldo.table(code, vin)
    low, high = table.points[0], table.points[-1]
    for _ in range(60):
        middle = (low + high) / 2
        current = table.at(middle)[0]
        if current - bench_load(level, middle) - middle / ldo.divider_resistance > 0:
            low = middle
        else:
            high = middle
    return float((low + high) / 2)


# parameters on file

def parameters(ldo):
    """Everything that rebuilds the model, as plain numbers and lists."""
    if ldo.supply is None:
        raise ModelError("the model has no unit tables at other supplies to save")
    found = {
        "vin": ldo.vin,
        "divider_resistance": ldo.divider_resistance,
        "capacitance": ldo.capacitance,
        "upper": vars(ldo.upper),
        "lower": vars(ldo.lower),
        "outer_upper": vars(ldo.outer_upper),
        "outer_lower": vars(ldo.outer_lower),
        "supplies": ldo.supply.supplies.tolist(),
        "unit_vout": ldo.supply.units[0].vout.tolist(),
        "unit_on": [unit.on_current.tolist() for unit in ldo.supply.units],
        "unit_off": [unit.off_current.tolist() for unit in ldo.supply.units],
    }
    if ldo.fine is not None:
        found["fine_on"] = [[unit.on_current.tolist() for unit in bit.units] for bit in ldo.fine]
        found["fine_off"] = [[unit.off_current.tolist() for unit in bit.units] for bit in ldo.fine]
    return found


def from_parameters(found):
    """The model from its parameters. Files of the coarse-only loop carry no
    outer pair and no fine tables: the outer pair then comes from the inner
    one and the divider's taps, and the fine bits are scaled coarse units."""
    try:
        vout = found["unit_vout"]
        units = [PassUnit(vout, on, off) for on, off in zip(found["unit_on"], found["unit_off"], strict=True)]
        supply = SupplyUnits(found["supplies"], units)
        fine = None
        if "fine_on" in found or "fine_off" in found:
            fine = [SupplyUnits(found["supplies"], [PassUnit(vout, on, off) for on, off in zip(ons, offs, strict=True)])
                    for ons, offs in zip(found["fine_on"], found["fine_off"], strict=True)]
        upper, lower = Comparator(**found["upper"]), Comparator(**found["lower"])
        outer = (Comparator(**found["outer_upper"]), Comparator(**found["outer_lower"])) if "outer_upper" in found else outer_comparators(upper, lower)
        ldo = Ldo(supply.at(found["vin"]), float(found["divider_resistance"]), float(found["vin"]), upper, lower,
                  float(found["capacitance"]), supply, fine, *outer)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"model parameters are incomplete or garbled: {error!r}") from None
    numbers = (ldo.divider_resistance, ldo.capacitance,
               *(value for comparator in (ldo.upper, ldo.lower, ldo.outer_upper, ldo.outer_lower) for value in vars(comparator).values()))
    if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
        raise ModelError("model parameters hold a value that is not a finite number")
    return ldo
