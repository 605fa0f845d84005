#!/usr/bin/env python3
"""Figures of the whole-circuit benches, from the waveforms that each deck writes."""

import bisect
import math
import os
import sys

# specification's VOUT band
BAND_LOW = 1.15
BAND_HIGH = 1.25

# window thresholds of the 39/2/39 divider against the 0.6 V reference
THRESHOLD_LOW = 0.6 * 80 / 41
THRESHOLD_HIGH = 0.6 * 80 / 39

# A run whose VOUT leaves this margin around ground and VIN started from, or
# fell into, an operating point that no chip can be in.
RAIL_MARGIN = 0.3

HOLD_CYCLES = 200
SUPPLY_CYCLES = 60
HOLD_WINDOW = 40
STEP_BEFORE = 5
FROZEN_AT_END = 20

# smallest VIN change that counts as the supply bench's step
SUPPLY_STEP_MIN = 0.05

# A time step longer than this across a rising clock edge jumps over the
# StrongARM's decision, which then resolves on no real input.
EDGE_STEP_MAX = 20e-9

# The whole code K counts fine units, 128 to a coarse unit: CODE[7:0] gives
# its coarse units and FINE[6:0] the rest. A loop that toggles its fine bits
# alone keeps CODE still, so every frozen-code figure reads K.
FINE_BITS = 7
BITS = [f"code{bit}" for bit in range(8)]
FINE = [f"fine{bit}" for bit in range(FINE_BITS)]
NEEDED = ["time", "vin", "vout", "clk", "rst_n", *BITS, *FINE, "xldo.above", "xldo.below"]


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or lines[0][0] != "time":
        raise MeasureError(f"{path} has no wrdata header or too few rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number} has {len(row)} values, not {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"no data at {moment:.4g} s")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment or index == 0:
        return values[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def between(time, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    inner = [value for moment, value in zip(time, values) if start < moment < stop]
    return [value_at(time, values, start), *inner, value_at(time, values, stop)]


def time_average(time, values, start, stop):
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


class Run:
    """One transient of the whole LDO: clock edges, reset release, code and comparator decisions."""

    def __init__(self, waves):
        if missing := [name for name in NEEDED if name not in waves]:
            raise MeasureError(f"missing waveforms: {', '.join(missing)}")
        self.waves = waves
        self.time = waves["time"]
        for moment, vout, vin in zip(self.time, waves["vout"], waves["vin"]):
            if not -RAIL_MARGIN <= vout <= vin + RAIL_MARGIN:
                raise MeasureError(f"VOUT is {vout:.4g} V at {moment:.4g} s, outside the rails by more than {RAIL_MARGIN} V")
        self.logic = max(waves["vin"]) / 2
        releases = crossings(self.time, waves["rst_n"], self.logic, rising=True)
        if not releases:
            raise MeasureError("RST_N is never released")
        self.release = releases[0]
        edges = crossings(self.time, waves["clk"], self.logic, rising=True)
        self.rising = [edge for edge in edges if edge > self.release]
        self.falling = [edge for edge in crossings(self.time, waves["clk"], self.logic, rising=False) if edge > self.release]
        if len(self.rising) < 3:
            raise MeasureError("fewer than three clock edges after the release")
        for edge in self.rising:
            index = bisect.bisect_left(self.time, edge)
            if 0 < index < len(self.time) and self.time[index] - self.time[index - 1] > EDGE_STEP_MAX:
                raise MeasureError(f"a time step of {(self.time[index] - self.time[index - 1]) * 1e9:.0f} ns "
                                   f"crosses the clock edge at {edge:.4g} s")
        gaps = sorted(b - a for a, b in zip(self.rising, self.rising[1:]))
        self.period = gaps[len(gaps) // 2]

    def level(self, name, moment):
        return value_at(self.time, self.waves[name], moment) > self.logic

    def code(self, moment):
        """The whole code K at a moment."""
        coarse = sum(self.level(bit, moment) << index for index, bit in enumerate(BITS))
        fine = sum(self.level(bit, moment) << index for index, bit in enumerate(FINE))
        return coarse << FINE_BITS | fine

    def decision(self, edge):
        """above and below as the comparators hold them a quarter period after a rising edge."""
        moment = edge + self.period / 4
        return self.level("xldo.above", moment), self.level("xldo.below", moment)

    def vout(self, start, stop):
        return between(self.time, self.waves["vout"], start, stop)

    def frozen_from(self, edges):
        """First cycle of the stretch at the end of edges with the code frozen, both comparators
        reading hold and VOUT in the band, or None when that stretch is shorter than FROZEN_AT_END
        cycles. edges are the rising clock edges after an event, the first being cycle 1."""
        codes = [self.code(edge) for edge in edges]
        holds = [self.decision(edge) == (False, False) for edge in edges]
        cycle = len(edges)
        while cycle >= 1 and holds[cycle - 1] and codes[cycle - 1] == codes[-1]:
            cycle -= 1
        first = cycle + 1
        while first <= len(edges):
            samples = self.vout(edges[first - 1], edges[-1])
            if min(samples) >= BAND_LOW and max(samples) <= BAND_HIGH:
                break
            first += 1
        if len(edges) - first < FROZEN_AT_END:
            return None
        return first

    def settled_from(self, edges):
        """Cycles until the code stays frozen, both comparators read hold and VOUT stays in the band.

        A run that is not settled gives the number of edges, a lower bound."""
        first = self.frozen_from(edges)
        return len(edges) if first is None else first

    def settled_by_end(self, edges):
        """settled_from for a deck that stops once settled and otherwise runs to the end it writes
        as end_at. A run that stopped short of end_at without settling fails, so a run cut short
        never reads as a pass."""
        first = self.frozen_from(edges)
        if first is not None:
            return first
        end = constant(self, "end_at")
        if self.time[-1] < end - self.period / 4:
            raise MeasureError(f"the run stops at {self.time[-1]:.4g} s, unsettled and short of its end at {end:.4g} s")
        return len(edges)

    def frozen_before(self, moment, what):
        """Fails unless the last STEP_BEFORE cycles before moment show a frozen code, both
        comparators reading hold and VOUT in the band."""
        edges = [edge for edge in self.rising if moment - STEP_BEFORE * self.period <= edge < moment]
        samples = self.vout(edges[0], edges[-1]) if edges else []
        if (len(edges) < STEP_BEFORE or len({self.code(edge) for edge in edges}) != 1
                or any(self.decision(edge) != (False, False) for edge in edges)
                or min(samples) < BAND_LOW or max(samples) > BAND_HIGH):
            raise MeasureError(f"the loop is not frozen in the band before {what}")


def held_figures(run, cycles):
    """Figures of a run that holds a constant load, over its last HOLD_WINDOW of the given cycles."""
    if len(run.rising) < cycles:
        raise MeasureError(f"only {len(run.rising)} of {cycles} cycles after the release")
    window = run.rising[cycles - HOLD_WINDOW - 1:cycles]
    codes = [run.code(edge) for edge in window]
    changes = sum(a != b for a, b in zip(codes, codes[1:]))
    samples = run.vout(window[0], window[-1])
    low, high = min(samples), max(samples)
    both = sum(all(run.level(name, edge - run.period / 100) for name in ("xldo.above", "xldo.below")) for edge in run.falling)
    resting = time_average(run.time, run.waves["vout"], window[0], window[-1])
    return {
        "regulating": int(changes == 0 and low >= BAND_LOW and high <= BAND_HIGH),
        "code_changes": changes,
        "ripple_mv": (high - low) * 1e3,
        "vout_min": low,
        "vout_max": high,
        "code": max(codes) >> FINE_BITS,
        "whole_code": max(codes),
        "both_asserted": both,
        "rest_mv": min(resting - THRESHOLD_LOW, THRESHOLD_HIGH - resting) * 1e3,
    }


def hold_figures(run):
    return held_figures(run, HOLD_CYCLES)


def light_hold_figures(run):
    """A hold that ends once frozen for HOLD_WINDOW cycles, or at its planned end:
    the hold figures over its last HOLD_WINDOW cycles and the cycles until the
    whole code froze."""
    end = constant(run, "end_at")
    if run.time[-1] < end - run.period / 4 and len(run.rising) < HOLD_WINDOW + 1:
        raise MeasureError(f"the run stops at {run.time[-1]:.4g} s after {len(run.rising)} cycles")
    figures = held_figures(run, len(run.rising))
    settled = run.frozen_from(run.rising)
    figures["settle_cycles"] = len(run.rising) if settled is None else settled
    figures["cycles"] = len(run.rising)
    return figures


def supply_figures(run):
    figures = held_figures(run, SUPPLY_CYCLES)
    return {name: figures[name] for name in ("regulating", "both_asserted")}


def constant(run, name):
    """A constant column that the deck writes, such as end_at from its run_end."""
    marks = run.waves.get(name)
    if marks is None:
        raise MeasureError(f"missing waveform: {name}")
    moment = marks[0]
    if any(mark != moment for mark in marks):
        raise MeasureError(f"{name} is not constant")
    if not run.release < moment:
        raise MeasureError(f"{name} at {moment:.4g} s is not after the release")
    return moment


def event_time(run, name):
    """A time that the deck writes as a constant column, such as step_at from its step_time."""
    moment = constant(run, name)
    if not moment < run.time[-1]:
        raise MeasureError(f"{name} at {moment:.4g} s is not inside the run after the release")
    return moment


def load_step(run):
    return event_time(run, "step_at")


def step_figures(run):
    step = load_step(run)
    run.frozen_before(step, "the load step")
    before = time_average(run.time, run.waves["vout"], step - STEP_BEFORE * run.period, step)
    after = [edge for edge in run.rising if edge > step]
    droop = before - min(run.vout(step, run.time[-1]))
    return {"droop_mv": droop * 1e3, "recovery_cycles": run.settled_by_end(after)}


def load_change_figures(run):
    step = load_step(run)
    run.frozen_before(step, "the load change")
    after = [edge for edge in run.rising if edge > step]
    samples = run.vout(step, run.time[-1])
    return {"vout_min": min(samples), "vout_max": max(samples), "recovery_cycles": run.settled_by_end(after)}


def supply_step_figures(run):
    """VOUT's excursion and the cycles to refreeze after VIN steps up at up_at and back down at down_at."""
    up = event_time(run, "up_at")
    down = event_time(run, "down_at")
    if not up < down:
        raise MeasureError(f"the supply returns at {down:.4g} s, before it steps up at {up:.4g} s")

    def level(name, moment):
        return time_average(run.time, run.waves[name], moment - STEP_BEFORE * run.period, moment)

    vin_low, vin_high, vin_end = level("vin", up), level("vin", down), level("vin", run.time[-1])
    if vin_high - vin_low < SUPPLY_STEP_MIN:
        raise MeasureError(f"VIN does not step up at {up:.4g} s ({vin_low:.4g} to {vin_high:.4g} V)")
    if vin_high - vin_end < SUPPLY_STEP_MIN:
        raise MeasureError(f"VIN does not step back down at {down:.4g} s ({vin_high:.4g} to {vin_end:.4g} V)")

    run.frozen_before(up, "the supply step")

    rising = [edge for edge in run.rising if up < edge < down]
    falling = [edge for edge in run.rising if edge > down]
    peak = max(run.vout(up, down))
    dip = min(run.vout(down, run.time[-1]))
    return {
        "vin_low": vin_low,
        "vin_high": vin_high,
        "vin_max": max(run.waves["vin"]),
        "code_low": run.code(up) >> FINE_BITS,
        "code_high": run.code(down) >> FINE_BITS,
        "vout_peak": peak,
        "vout_dip": dip,
        "rise_mv": (peak - level("vout", up)) * 1e3,
        "fall_mv": (level("vout", down) - dip) * 1e3,
        "up_cycles": run.settled_from(rising),
        "down_cycles": run.settled_by_end(falling),
    }


def startup_figures(run):
    return {"settle_cycles": run.settled_by_end(run.rising), "vout_peak": max(run.waves["vout"])}


BENCHES = {
    "hold": hold_figures,
    "hold_light": light_hold_figures,
    "supply": supply_figures,
    "step": step_figures,
    "startup": startup_figures,
    "load_change": load_change_figures,
    "supply_step": supply_step_figures,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[bench](Run(read_waveforms(os.path.join(folder, f"{bench}.dat"))))
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
