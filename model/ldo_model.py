"""Behavioural model of the windowed LDO, built from block simulations at one corner."""

import bisect
import math
from dataclasses import dataclass, field, replace

import numpy as np

UNITS = 256
CODE_MAX = UNITS - 1
VREF = 0.6
TARGET = 1.2
PERIOD = 1e-6

# nominal window of the 39/2/39 divider
THRESHOLD_UPPER = VREF * 80 / 39
THRESHOLD_LOWER = VREF * 80 / 41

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

        self._points = self.vout.tolist()
        self._on = self.on_current.tolist()
        self._off = self.off_current.tolist()

    def on(self, vout):
        return np.interp(vout, self.vout, self.on_current)

    def off(self, vout):
        return np.interp(vout, self.vout, self.off_current)

    def at(self, vout):
        """On and off current and their slopes at one VOUT, for the loop's inner step."""
        points = self._points
        index = min(max(bisect.bisect_right(points, vout) - 1, 0), len(points) - 2)
        width = points[index + 1] - points[index]
        on_slope = (self._on[index + 1] - self._on[index]) / width
        off_slope = (self._off[index + 1] - self._off[index]) / width
        offset = vout - points[index]
        return self._on[index] + on_slope * offset, on_slope, self._off[index] + off_slope * offset, off_slope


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
            self._cache[vin] = PassUnit(low.vout, low.on_current + share * (high.on_current - low.on_current),
                                        low.off_current + share * (high.off_current - low.off_current))
        return self._cache[vin]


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


@dataclass
class Ldo:
    unit: PassUnit
    divider_resistance: float
    vin: float
    upper: Comparator
    lower: Comparator
    capacitance: float = math.nan
    supply: SupplyUnits = None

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

    # static behaviour

    def array_current(self, code, vout):
        on = np.asarray(code) + 1
        return on * self.unit.on(vout) + (UNITS - on) * self.unit.off(vout)

    def net_current(self, code, vout, load):
        """Current into the output capacitance: array less load less divider."""
        return self.array_current(code, vout) - load - vout / self.divider_resistance

    def vout(self, code, load):
        """VOUT at which the array carries the load and the divider, by bisection.

        code may be an array, which solves every code at once."""
        code = np.asarray(code)
        low = np.full(code.shape, self.unit.vout[0])
        high = np.full(code.shape, self.unit.vout[-1])
        for _ in range(60):
            middle = (low + high) / 2
            rising = self.net_current(code, middle, load) > 0
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        return (low + high) / 2

    def operating_code(self, load):
        """The code whose VOUT lies nearest 1.2 V at this load."""
        codes = np.arange(UNITS)
        return int(np.argmin(np.abs(self.vout(codes, load) - TARGET)))

    def step(self, load, code=None):
        """VOUT step from code to code + 1, at the operating code unless one is given."""
        code = self.operating_code(load) if code is None else code
        if not 0 <= code < CODE_MAX:
            raise ModelError(f"no step above code {code}")
        return float(self.vout(code + 1, load) - self.vout(code, load))

    def bracketing_step(self, load):
        """VOUT step between the two codes that bracket 1.2 V, the step that must fit
        inside the window for some code to hold."""
        levels = self.vout(np.arange(UNITS), load)
        above = np.nonzero(levels > TARGET)[0]
        if len(above) == 0 or above[0] == 0:
            raise ModelError(f"no two codes bracket 1.2 V at {load * 1e3:g} mA")
        return float(levels[above[0]] - levels[above[0] - 1])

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

    def hold_margin(self, loads, spread=3):
        """Window between the trip points, each moved inward by `spread` sigma, less
        the largest bracketing step over the loads."""
        window = (self.upper.trip - spread * self.upper.sigma) - (self.lower.trip + spread * self.lower.sigma)
        return window - max(self.bracketing_step(load) for load in loads)


def noise_step_probability(distance, noise):
    """Chance per cycle that noise of rms `noise` crosses a trip point `distance` away."""
    return 0.5 * math.erfc(distance / (noise * math.sqrt(2)))


def rc_droop(load_step, resistance, capacitance, time):
    """Droop of an RC output after a load step, before the loop has moved."""
    return load_step * resistance * (1 - math.exp(-time / (resistance * capacitance)))


# step rule

@dataclass(frozen=True)
class StepRule:
    """Step size against the code and the run of equal decisions.

    The step is one unit until `fast_after` equal decisions in a row, and
    max(1, (N + 1) // divisor) from then on. A second stage can take over at
    `grow_after` equal decisions with its own divisor. With `doubling`, the
    fast step starts at 2 units and doubles each cycle, never above the
    proportional step. Down steps may have a divisor of their own, and the
    fast step may have a floor above one unit."""

    fast_after: int = 3
    divisor: int = 16
    down_divisor: int = 0
    grow_after: int = 0
    grow_divisor: int = 0
    doubling: bool = False
    least: int = 1
    label: str = field(default="", compare=False)

    def __post_init__(self):
        if self.fast_after < 1 or self.divisor < 1 or self.down_divisor < 0 or self.least < 1:
            raise ModelError(f"step rule {self} has no meaning")
        if self.grow_after and not (self.grow_after > self.fast_after and self.grow_divisor >= 1):
            raise ModelError(f"step rule {self} grows before its fast steps")

    @property
    def run_limit(self):
        """Where the run saturates: the last run length that changes the step."""
        if self.doubling:
            return self.fast_after + 7
        return max(self.fast_after, self.grow_after)

    @property
    def name(self):
        if self.label:
            return self.label
        words = [f"run {self.fast_after}"]
        if self.doubling:
            words.append("doubling")
        words.append(f"(N+1)/{self.divisor}")
        if self.down_divisor and self.down_divisor != self.divisor:
            words.append(f"down (N+1)/{self.down_divisor}")
        if self.grow_after:
            words.append(f"from run {self.grow_after} (N+1)/{self.grow_divisor}")
        if self.least > 1:
            words.append(f"at least {self.least}")
        return " ".join(words)

    def size(self, code, run, decision):
        if run < self.fast_after:
            return 1
        divisor = self.down_divisor if decision < 0 and self.down_divisor else self.divisor
        if self.grow_after and run >= self.grow_after:
            divisor = self.grow_divisor
        proportional = max(self.least, (code + 1) // divisor)
        if self.doubling:
            return min(2 ** (run - self.fast_after + 1), proportional)
        return proportional


FIRST_CUT = StepRule()
DEFAULT_RULE = FIRST_CUT

# the signed-off loop, one unit a cycle whatever the run
ONE_UNIT = StepRule(fast_after=255, divisor=256, label="one unit")


@dataclass(frozen=True)
class Step:
    decision: int   # +1 up, -1 down, 0 hold
    run: int
    size: int
    code: int


def step_rule(code, run, last, above, below, rule=DEFAULT_RULE):
    """One falling edge of the counting accumulator.

    run is the number of equal non-hold decisions in a row up to the last
    edge and last is the decision taken there. A hold clears the run and
    leaves the code, a reversal restarts the run at 1, and the code is
    clipped at 0 and 255."""
    if below and not above:
        decision = 1
    elif above and not below:
        decision = -1
    else:
        return Step(0, 0, 0, code)
    run = min(run + 1, rule.run_limit) if run > 0 and decision == last else 1
    size = rule.size(code, run, decision)
    return Step(decision, run, size, min(max(code + decision * size, 0), CODE_MAX))


# cycle-by-cycle loop

def _ramp(time, start, edge):
    return min(max((time - start) / edge, 0.0), 1.0)


@dataclass
class Scenario:
    """A run of a whole-circuit bench: reset, release with PRESET, a load with a
    linear change of load_step over step_edge, and VIN with a step of
    supply_step up at supply_up and back at supply_down."""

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
    codes: np.ndarray      # code registered when each edge comes
    above: np.ndarray      # decisions taken at each edge
    below: np.ndarray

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
        """Whether the code holds and both comparators read hold over edges first_edge to last_edge - 1."""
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

    VOUT integrates on the output capacitance between clock edges. Each
    comparator sees VOUT through the divider tap and the preamplifier, a
    single time constant each, and decides on the rising edge against its
    trip point. The accumulator takes the next code from step_rule on the
    falling edge, half a cycle later, and loads PRESET on the first two
    falling edges after the release with its run held at 0. The run starts
    from the state that RST_N leaves: code 0, with VOUT where one unit meets
    the load."""
    code = 0
    run_length = 0
    last = 0
    synchroniser = [0, 0]
    above = below = False
    if not ldo.capacitance > 0:
        raise ModelError("the loop needs the output capacitance")
    unit = ldo.unit_at(scenario.vin_at(scenario.release, ldo.vin))
    vout = held_vout(ldo, code, scenario.load_at(scenario.release), unit)
    comparators = (ldo.upper, ldo.lower)
    taps = [vout, vout]
    preamps = [vout, vout]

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
                unit = ldo.unit_at(scenario.vin_at(middle, ldo.vin))

            # C dV/dt = I(V), integrated exactly for I linear in V about this point
            current, slope = _output_current(ldo, unit, code, level, vout)
            rate = slope * length / ldo.capacitance
            growth = math.expm1(rate) / rate if abs(rate) > 1e-12 else 1.0
            vout = vout + current * length / ldo.capacitance * growth

            # each comparator sees VOUT through its tap and its preamplifier
            for side in (0, 1):
                taps[side] = vout + (taps[side] - vout) * tap_decay[side]
                preamps[side] = taps[side] + (preamps[side] - taps[side]) * preamp_decay[side]
            now += length
            times.append(now)
            vouts.append(vout)

        if kind == "rising":
            above = preamps[0] > ldo.upper.trip
            below = preamps[1] < ldo.lower.trip
            edges.append(when)
            codes.append(code)
            aboves.append(above)
            belows.append(below)
        elif kind == "falling":
            if not synchroniser[1]:
                code, run_length, last = scenario.preset, 0, 0
            else:
                step = step_rule(code, run_length, last, above, below, rule)
                code, run_length, last = step.code, step.run, step.decision
            synchroniser = [1, synchroniser[0]]

    return Trace(np.array(times), np.array(vouts), np.array(edges), np.array(codes, dtype=int),
                 np.array(aboves, dtype=bool), np.array(belows, dtype=bool))


def _output_current(ldo, unit, code, level, vout):
    """Current into the output capacitance and its slope dI/dV."""
    on, on_slope, off, off_slope = unit.at(vout)
    units_on = code + 1
    units_off = UNITS - units_on
    shape = math.tanh((vout - 0.1) / 0.025)
    load = level * 0.5 * (1 + shape)
    load_slope = level * 0.5 * (1 - shape * shape) / 0.025
    current = units_on * on + units_off * off - load - vout / ldo.divider_resistance
    slope = units_on * on_slope + units_off * off_slope - load_slope - 1 / ldo.divider_resistance
    return current, slope


def held_vout(ldo, code, level, unit=None):
    """VOUT that a fixed code holds with the testbench load."""
    unit = ldo.unit if unit is None else unit
    low, high = unit.vout[0], unit.vout[-1]
    for _ in range(60):
        middle = (low + high) / 2
        units_on = code + 1
        current = units_on * unit.on(middle) + (UNITS - units_on) * unit.off(middle)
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
    return {
        "vin": ldo.vin,
        "divider_resistance": ldo.divider_resistance,
        "capacitance": ldo.capacitance,
        "upper": vars(ldo.upper),
        "lower": vars(ldo.lower),
        "supplies": ldo.supply.supplies.tolist(),
        "unit_vout": ldo.supply.units[0].vout.tolist(),
        "unit_on": [unit.on_current.tolist() for unit in ldo.supply.units],
        "unit_off": [unit.off_current.tolist() for unit in ldo.supply.units],
    }


def from_parameters(found):
    try:
        units = [PassUnit(found["unit_vout"], on, off) for on, off in zip(found["unit_on"], found["unit_off"], strict=True)]
        supply = SupplyUnits(found["supplies"], units)
        ldo = Ldo(supply.at(found["vin"]), float(found["divider_resistance"]), float(found["vin"]),
                  Comparator(**found["upper"]), Comparator(**found["lower"]), float(found["capacitance"]), supply)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"model parameters are incomplete or garbled: {error!r}") from None
    numbers = (ldo.divider_resistance, ldo.capacitance, *vars(ldo.upper).values(), *vars(ldo.lower).values())
    if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
        raise ModelError("model parameters hold a value that is not a finite number")
    return ldo
