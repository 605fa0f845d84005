"""Runs of the model's loop that mirror the whole-circuit benches, and their figures."""

import math

import numpy as np

import ldo_model as model

PERIOD = model.PERIOD
HOLD_LOADS = ((0.2e-3, "0p2ma"), (0.5e-3, "0p5ma"), (1e-3, "1ma"))
HOLD_WINDOW = 40

# Light loads hold from PRESET 0 (half a coarse unit), the nearest PRESET to
# every one of them. Below 20 uA the loop overshoots on its way up from the
# reset, because a step every cycle below the outer window outruns an output
# time constant of tens of microseconds, and it then steps down with waits.
LIGHT_LOADS = ((2e-6, "2ua"), (5e-6, "5ua"), (20e-6, "20ua"), (50e-6, "50ua"))
LIGHT_PRESET = 0
LIGHT_CYCLES = 1000

# The event benches release RST_N at 2.2 us with PRESET at the code that
# holds the starting load, and change the load about 30 cycles later and VIN
# about 20 cycles later.
EVENT_AT = 32.7e-6
SUPPLY_UP = 22.2e-6
SUPPLY_DOWN = 57.2e-6
CYCLES_AFTER = 100
SUPPLY_CYCLES_AFTER = 40
SUPPLY_LOW = 1.71
SUPPLY_HIGH = 1.89
SUPPLY_LOADS = ((0.5e-3, ""), (0.2e-3, "_0p2ma"))
SUPPLY_PRESET_ABOVE = 1

# Load changes to and from 5 uA start from the code that holds the first
# load, with VOUT where it holds it.
LIGHT_LOAD = 5e-6
LIGHT_WAKE_CYCLES = 150
LIGHT_RELEASE_CYCLES = 700

# start-up peak over the PRESETs that a system may give
STARTUP_PRESETS = tuple(range(12, 21))
STARTUP_PEAK_CYCLES = 120

# Slowest ramp that leaves the band. VOUT's excursion does not grow steadily
# with the ramp's speed, because the code steps fall at different moments of
# each ramp, so a log grid of ramp times is checked first and a bisection
# then refines between the slowest ramp on it that leaves the band and the
# next slower one.
RAMP_GRID = tuple(0.1e-6 * 10 ** (k / 4) for k in range(17))
RAMP_STEPS = 8
RAMP_CYCLES_AFTER = 60


def _before_frozen(trace, moment, label):
    """The loop must hold its code with both comparators reading hold over the
    five cycles before an event, or the event's figures mean nothing."""
    last = trace.after(moment)
    if last < model.STEP_BEFORE or not trace.frozen(last - model.STEP_BEFORE, last):
        raise model.ModelError(f"the loop is not frozen before the {label}")


def preset_of(code, rule):
    """The PRESET whose code lies nearest code K."""
    return min(max(round((code - rule.preset(0)) / 2 ** rule.fine_bits), 0), model.UNITS - 1)


def rule_code(ldo, load, rule):
    """The operating code at the rule's own fine bits."""
    return ldo.operating_code(load) >> (model.ARRAY_FINE_BITS - rule.fine_bits)


def load_step(ldo, rule):
    """The step bench: PRESET 80 at 0.5 mA, 0.5 to 0.6 mA at 40.7 us."""
    scenario = model.Scenario(preset=80, load=0.5e-3, load_step=0.1e-3, step_time=40.7e-6, stop=121e-6)
    trace = model.run(ldo, scenario, rule)
    before = trace.average(scenario.step_time - model.STEP_BEFORE * PERIOD, scenario.step_time)
    return {
        "droop_mv": (before - trace.between(scenario.step_time).min()) * 1e3,
        "recovery_cycles": trace.settled_from(trace.after(scenario.step_time)),
    }


def startup(ldo, rule):
    """The start-up bench: PRESET 16, released at 30 us with the clock running
    from 25 us, and the peak over PRESET 12 to 20 in shorter runs."""
    figures, peaks = {}, []
    for load, label in ((0.2e-3, "0p2ma"), (1e-3, "1ma")):
        scenario = model.Scenario(preset=16, load=load, release=30e-6, clock_start=25e-6, stop=330.5e-6)
        trace = model.run(ldo, scenario, rule)
        figures[f"startup_cycles_{label}"] = trace.settled_from(0)
        figures[f"startup_peak_{label}_v"] = float(trace.vout.max())
        for preset in STARTUP_PRESETS:
            if preset != 16:
                short = model.Scenario(preset=preset, load=load, release=30e-6, clock_start=25e-6,
                                       stop=30.5e-6 + STARTUP_PEAK_CYCLES * PERIOD)
                peaks.append(float(model.run(ldo, short, rule).vout.max()))
        peaks.append(figures[f"startup_peak_{label}_v"])
    figures["startup_peak_presets_v"] = max(peaks)
    return figures


def holding(trace):
    """Whether the whole code is frozen, both comparators read hold and VOUT stays
    in the band over the last HOLD_WINDOW cycles, and the cycles until that
    last frozen stretch began."""
    window = trace.vout[trace.time >= trace.edges[-HOLD_WINDOW - 1]]
    regulating = trace.frozen(len(trace.edges) - HOLD_WINDOW - 1, len(trace.edges))
    regulating = regulating and window.min() >= model.BAND_LOW and window.max() <= model.BAND_HIGH
    return regulating, trace.settled_from(0)


def hold(ldo, rule):
    """The hold bench: PRESET 128, 200 cycles, at each load."""
    figures, rests = {}, []
    for load, label in HOLD_LOADS:
        trace = model.run(ldo, model.Scenario(preset=128, load=load, stop=202.5e-6), rule)
        regulating, settled = holding(trace)
        rest = ldo.rest_distance(trace.average(trace.edges[-HOLD_WINDOW - 1], trace.edges[-1]))
        figures[f"hold_code_{label}"] = int(trace.coarse[-1])
        figures[f"hold_regulating_{label}"] = int(regulating)
        figures[f"hold_settled_{label}"] = settled
        figures[f"hold_rest_{label}_mv"] = rest * 1e3
        rests.append(rest)
    figures["rest_min_mv"] = min(rests) * 1e3
    figures["trip_probability_rest"] = model.noise_step_probability(min(rests), ldo.noise)
    return figures


def light_hold(ldo, rule):
    """Hold at light loads from the reset with PRESET 0."""
    figures = {}
    for load, label in LIGHT_LOADS:
        trace = model.run(ldo, model.Scenario(preset=LIGHT_PRESET, load=load, stop=(LIGHT_CYCLES + 2.5) * PERIOD), rule)
        regulating, settled = holding(trace)
        figures[f"hold_regulating_{label}"] = int(regulating)
        figures[f"hold_settled_{label}"] = settled
        figures[f"hold_peak_{label}_v"] = float(trace.vout.max())
    return figures


def load_changes(ldo, rule):
    """Wake-up 0.2 to 1 mA and release 1 to 0.2 mA in 100 ns, each from the
    PRESET nearest the code that holds the starting load."""
    figures = {}
    for name, load, change in (("wake_up", 0.2e-3, 0.8e-3), ("release", 1e-3, -0.8e-3)):
        scenario = model.Scenario(preset=preset_of(rule_code(ldo, load, rule), rule), load=load, load_step=change,
                                  step_time=EVENT_AT, stop=EVENT_AT + (CYCLES_AFTER - 0.2) * PERIOD)
        trace = model.run(ldo, scenario, rule)
        _before_frozen(trace, scenario.step_time, name.replace("_", "-"))
        following = trace.between(scenario.step_time)
        figures[f"{name}_preset"] = scenario.preset
        figures[f"{name}_cycles"] = trace.settled_from(trace.after(scenario.step_time))
        figures[f"{name}_vout_min_v"] = float(following.min())
        figures[f"{name}_vout_max_v"] = float(following.max())
    return figures


def light_changes(ldo, rule):
    """Wake-up from 5 uA to 1 mA and release from 1 mA to 5 uA in 100 ns, each
    from the code that holds the first load."""
    figures = {}
    for name, load, change, cycles in (("light_wake_up", LIGHT_LOAD, 1e-3 - LIGHT_LOAD, LIGHT_WAKE_CYCLES),
                                       ("light_release", 1e-3, LIGHT_LOAD - 1e-3, LIGHT_RELEASE_CYCLES)):
        scenario = model.Scenario(preset=0, code=rule_code(ldo, load, rule), load=load, load_step=change,
                                  step_time=EVENT_AT, stop=EVENT_AT + (cycles - 0.2) * PERIOD)
        trace = model.run(ldo, scenario, rule)
        _before_frozen(trace, scenario.step_time, name.replace("_", " "))
        following = trace.between(scenario.step_time)
        figures[f"{name}_cycles"] = trace.settled_from(trace.after(scenario.step_time))
        figures[f"{name}_vout_min_v"] = float(following.min())
        figures[f"{name}_vout_max_v"] = float(following.max())
    return figures


def supply_step(ldo, rule):
    """VIN 1.71 to 1.89 V in 1 us and back 35 cycles later at 0.5 and 0.2 mA,
    from a hold entered from one code above the highest code that rests in
    the window at 1.71 V, where a step up ends highest."""
    low = ldo.at_supply(SUPPLY_LOW)
    figures = {}
    for load, label in SUPPLY_LOADS:
        preset = min((resting_code_max(low, load) >> model.ARRAY_FINE_BITS) + SUPPLY_PRESET_ABOVE, model.UNITS - 1)
        scenario = model.Scenario(preset=preset, load=load, vin=SUPPLY_LOW, supply_step=SUPPLY_HIGH - SUPPLY_LOW,
                                  supply_up=SUPPLY_UP, supply_down=SUPPLY_DOWN,
                                  stop=SUPPLY_DOWN + (SUPPLY_CYCLES_AFTER + 0.3) * PERIOD)
        trace = model.run(ldo, scenario, rule)
        _before_frozen(trace, scenario.supply_up, "supply step")
        up, down = trace.after(scenario.supply_up), trace.after(scenario.supply_down)
        before_up = trace.average(scenario.supply_up - model.STEP_BEFORE * PERIOD, scenario.supply_up)
        before_down = trace.average(scenario.supply_down - model.STEP_BEFORE * PERIOD, scenario.supply_down)
        figures.update({
            f"supply_preset{label}": scenario.preset,
            f"supply_code_before{label}": int(trace.coarse[up - 1]),
            f"supply_up_cycles{label}": trace.settled_from(up, down),
            f"supply_down_cycles{label}": trace.settled_from(down),
            f"supply_rise{label}_mv": (trace.between(scenario.supply_up, scenario.supply_down).max() - before_up) * 1e3,
            f"supply_fall{label}_mv": (before_down - trace.between(scenario.supply_down).min()) * 1e3,
        })
    return figures


def low_supply_code(ldo, rule):
    """The settled CODE at 1.71 V and 1 mA from PRESET 255, and the highest CODE
    at which VOUT can rest between the trip points there."""
    low = ldo.at_supply(SUPPLY_LOW)
    trace = model.run(ldo, model.Scenario(preset=255, load=1e-3, vin=SUPPLY_LOW, stop=202.5e-6), rule)
    return {"settled_code": int(trace.coarse[-1]),
            "resting_code_max": resting_code_max(low, 1e-3) >> model.ARRAY_FINE_BITS}


def resting_code_max(ldo, load):
    """The highest code K at which VOUT rests between the trip points."""
    top = ldo.code_above(ldo.upper.trip, load) - 1
    if top < 0 or not ldo.vout(top, load) > ldo.lower.trip:
        raise model.ModelError(f"no code rests between the trip points at {load * 1e3:g} mA")
    return int(top)


def leaves_band(ldo, rule, ramp):
    """Whether a linear ramp from 0.2 to 1 mA over `ramp` seconds, from a hold at
    0.2 mA, takes VOUT out of the band before the run ends."""
    scenario = model.Scenario(preset=0, code=rule_code(ldo, 0.2e-3, rule), load=0.2e-3, load_step=0.8e-3,
                              step_time=EVENT_AT, step_edge=ramp, stop=EVENT_AT + ramp + RAMP_CYCLES_AFTER * PERIOD)
    trace = model.run(ldo, scenario, rule)
    _before_frozen(trace, scenario.step_time, "load ramp")
    following = trace.between(scenario.step_time)
    return bool(following.min() < model.BAND_LOW or following.max() > model.BAND_HIGH)


def slowest_ramp(ldo, rule, grid=RAMP_GRID, steps=RAMP_STEPS):
    """The slowest ramp that leaves the band, in seconds."""
    leaving = [ramp for ramp in grid if leaves_band(ldo, rule, ramp)]
    if not leaving:
        raise model.ModelError(f"even a {grid[0] * 1e6:g} us ramp keeps VOUT in the band")
    fast = max(leaving)
    if fast == max(grid):
        raise model.ModelError(f"a {fast * 1e6:g} us ramp still takes VOUT out of the band")
    slow = min(ramp for ramp in grid if ramp > fast)
    for _ in range(steps):
        middle = math.sqrt(fast * slow)
        if leaves_band(ldo, rule, middle):
            fast = middle
        else:
            slow = middle
    return fast


def margins(ldo, rule):
    """Hold margins and the coarse-boundary step, from the static array."""
    loads = [load for load, _ in HOLD_LOADS] + [0.35e-3, 0.7e-3]
    light = [load for load, _ in LIGHT_LOADS] + [10e-6, 0.1e-3]
    boundaries = [ldo.boundary_step(load) for load in sorted(loads + light)]
    boundaries = [abs(step) for step in boundaries if step is not None]
    return {
        "hold_margin_mv": ldo.hold_margin(loads, rule) * 1e3,
        "hold_margin_light_mv": ldo.hold_margin(loads + light, rule) * 1e3,
        "boundary_step_mv": max(boundaries, default=0.0) * 1e3,
    }


GROUPS = (margins, load_step, startup, load_changes, light_changes, supply_step, hold, light_hold, low_supply_code)


def figures(ldo, rule=model.DEFAULT_RULE, ramp=True, failures=None, groups=GROUPS):
    """Every loop figure of the model at one corner.

    With a failures list, a group whose run cannot be judged (for example a
    loop that never freezes before its event) leaves its figures out and adds
    its reason to the list, so the other groups still give theirs and each
    missing figure fails its own row. Without one, the first such group
    raises."""
    groups = list(groups)
    if ramp:
        groups.append(lambda ldo, rule: {"slowest_ramp_us": slowest_ramp(ldo, rule) * 1e6})
    found = {}
    for group in groups:
        try:
            found.update(group(ldo, rule))
        except model.ModelError as error:
            if failures is None:
                raise
            failures.append(str(error))
    return found
