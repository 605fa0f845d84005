#!/usr/bin/env python3
"""Command bench of the behavioural model: block simulations at one corner, then the model's figures."""

import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ldo_model as model  # noqa: E402
import scenarios  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# Mismatch samples of the comparator pair on the divider, fixed seeds. Every
# sample gives each preamplifier's balance point, and the first few also the
# trip point from a transient search. The balance points of a seed are those
# of the offset bench's sample of the same seed.
BALANCE_SEEDS = tuple(range(1, 31))
SEARCH_SEEDS = BALANCE_SEEDS[:8]

# one-sided confidence of the bound on the sigma of the latch's share
CONFIDENCE = 0.9

# pass unit tables, one for each supply of the nested sweep
SUPPLIES = (1.71, 1.80, 1.89)

STEP_LOAD = 0.5e-3
TRANSISTOR_LOADS = (0.2e-3, 0.5e-3, 1e-3)
MODEL_LOADS = tuple(np.round(np.arange(0.2, 1.0001, 0.05), 2) * 1e-3)
RESTING_DISTANCES = (1e-3, 3e-3)

# Words in an ngspice log that void a run, whatever it printed after them
FAILURES = ("error", "too many iterations without convergence", "timestep too small", "singular matrix", "aborted",
            "stepping failed")

# noise integrated from here up, about a thousand cycles of rest
NOISE_START = 1e3


class BenchError(Exception):
    pass


# reading ngspice output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.()#,]*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)


def printed(log, names):
    """Values that a deck printed as `name = number`, one for each name asked for."""
    found = {}
    for line in log.splitlines():
        if match := PRINTED.match(line):
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{name} was not printed")
        if len(found[name]) != 1:
            raise BenchError(f"{name} was printed {len(found[name])} times")
        value = found[name][0]
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        values[name] = value
    return values


def failures(log):
    """Lines of a log that report a failed analysis.

    After an operating point that needed gmin stepping, ngspice repeats that
    stepping's iteration message at the first pause of a transient, and the
    transient then runs on as usual. That one message is not a failure."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    stepped = any("gmin stepping completed" in line.lower() for line in lines)
    found = []
    for before, line in zip(["", *lines], lines):
        lowered = line.lower()
        if not any(word in lowered for word in FAILURES):
            continue
        if stepped and "too many iterations without convergence" in lowered and "condition met: stop" in before.lower():
            continue
        found.append(line)
    return found


def read_table(path, columns):
    """Numbers of an ngspice wrdata file with its names row; a complex vector fills two columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds fewer than two rows of data")
    if len(rows[0]) != columns:
        raise BenchError(f"{path} names {len(rows[0])} columns, not {columns}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a word that is not a number") from None
    if table.ndim != 2 or table.shape[1] != columns:
        raise BenchError(f"{path} has rows of unequal length")
    if not np.isfinite(table).all():
        raise BenchError(f"{path} holds a value that is not finite")
    return table


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and a seed of our own."""
    switched, count = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)\d+", r"\g<1>1", header)
    if count != 1:
        raise BenchError("the header has no single MC_MM_SWITCH parameter")
    seeded, count = re.subn(r"(?im)^(\.option\s+.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", switched)
    if count != 1:
        raise BenchError("the header has no single .option seed")
    return seeded


def group_delay(frequency, response):
    """Delay of a low-pass response at low frequency, which is the sum of its time
    constants, from its phase at the first point of 10 kHz or more."""
    index = int(np.argmax(frequency >= 1e4))
    if frequency[index] < 1e4 or frequency[index] > 1e5:
        raise BenchError("the sweep has no point between 10 and 100 kHz")
    phase = np.angle(response[index] * np.sign(response[0].real))
    return float(-phase / (2 * math.pi * frequency[index]))


def corner_pole(frequency, gain):
    """-3 dB frequency of a low-pass response, interpolated on a log scale."""
    magnitude = np.abs(gain)
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the response has no -3 dB point in the sweep")
    upper = below[0]
    lower = upper - 1
    share = (magnitude[lower] - level) / (magnitude[lower] - magnitude[upper])
    return float(math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))))


# simulations

class Simulator:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.header = Path(header)
        self.cells = Path(cells)

    def deck(self, template, **fields):
        text = (DECKS / f"{template}.spice").read_text()
        fields = {"HEADER": str(self.header), "CELLS": str(self.cells), "ROOT": str(ROOT), **fields}
        for name, value in fields.items():
            text = text.replace(f"@{name}@", str(value))
        if left := re.findall(r"@[A-Z_]+@", text):
            raise BenchError(f"deck {template} has unfilled fields {', '.join(sorted(set(left)))}")
        return text

    def run(self, name, text):
        """Writes and runs one deck on one thread, and returns its log."""
        deck = self.folder / f"{name}.spice"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        if bad := failures(log):
            raise BenchError(f"{name}: {bad[0].strip()}")
        return log


def supply_units(table):
    """One pass unit for each supply of the nested sweep, whose rows run through
    VOUT at the first supply, then at the next."""
    count = len(SUPPLIES)
    if len(table) % count:
        raise BenchError(f"the pass unit table has {len(table)} rows, not {count} sweeps of equal length")
    blocks = np.split(table, count)
    for block, supply in zip(blocks, SUPPLIES):
        if not np.array_equal(block[:, 0], blocks[0][:, 0]):
            raise BenchError("the pass unit sweeps have different VOUT points")
        if np.abs(block[:, 3] - supply).max() > 1e-6:
            raise BenchError(f"a pass unit sweep is not at VIN {supply} V")
    units = [model.PassUnit(block[:, 0], block[:, 1], block[:, 2]) for block in blocks]
    for unit, supply in zip(units, SUPPLIES):
        if not unit.on(model.TARGET) > 0:
            raise BenchError(f"a unit switched on carries no current into 1.2 V at VIN {supply} V")
    return model.SupplyUnits(SUPPLIES, units)


def pass_units(simulator):
    simulator.run("pass_unit", simulator.deck("pass_unit"))
    return supply_units(read_table(simulator.folder / "pass_unit.dat", 4))


def divider(simulator):
    log = simulator.run("divider", simulator.deck("divider"))
    values = printed(log, ["upper_ratio", "lower_ratio", "outer_upper_ratio", "outer_lower_ratio", "divider_current"])
    for name, nominal in (("upper_ratio", 39 / 80), ("lower_ratio", 41 / 80), ("outer_upper_ratio", 37 / 80), ("outer_lower_ratio", 43 / 80)):
        if abs(values[name] / nominal - 1) > 0.01:
            raise BenchError(f"divider {name} is {values[name]:.5f}, not near {nominal:.5f}")
    if not values["divider_current"] > 0:
        raise BenchError("the divider draws no current")
    return values


def noise(simulator):
    """Preamplifier gain and pole, and each comparator's rms noise referred to VOUT.

    The noise is an estimate from .noise with the StrongARM in reset: the
    preamplifier, the divider and the VREF source are in it, the latch's own
    noise during its decision is not."""
    log = simulator.run("noise", simulator.deck("noise"))
    totals = [float(match.group(1)) for match in re.finditer(rf"^\s*onoise_total\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)]
    if len(totals) != 2:
        raise BenchError(f"noise printed {len(totals)} totals, not 2")
    figures = {}
    for side, total in zip(("upper", "lower"), totals):
        response = read_table(simulator.folder / f"ac_{side}.dat", 5)
        frequency = response[:, 0]
        output = response[:, 1] + 1j * response[:, 2]
        tap = response[:, 3] + 1j * response[:, 4]
        spectrum = read_table(simulator.folder / f"noise_{side}.dat", 2)
        if not np.allclose(spectrum[:, 0], frequency, rtol=1e-6):
            raise BenchError(f"noise and AC sweeps of the {side} comparator differ")

        # the file must be the spectrum that gave this run's total
        whole = math.sqrt(np.trapezoid(spectrum[:, 1] ** 2, frequency))
        if abs(whole / total - 1) > 0.02:
            raise BenchError(f"{side} noise spectrum integrates to {whole:.4g} V, the run printed {total:.4g} V")
        band = frequency >= NOISE_START
        output_noise = math.sqrt(np.trapezoid(spectrum[band, 1] ** 2, frequency[band]))
        figures[side] = {
            "gain": float(abs(output[0] / tap[0])),
            "preamp_pole": corner_pole(frequency, output / tap),
            "tap_delay": group_delay(frequency, tap),
            "preamp_delay": group_delay(frequency, output / tap),
            "noise": output_noise / float(abs(output[0])),
        }
        # a gain this low means the preamplifier is not biased at all
        if figures[side]["gain"] < 2:
            raise BenchError(f"{side} preamplifier gain is {figures[side]['gain']:.3g}, not an amplifier's")
        if not all(0 < figures[side][name] < 1e-6 for name in ("tap_delay", "preamp_delay")):
            raise BenchError(f"{side} comparator delays {figures[side]['tap_delay']:.3g} and {figures[side]['preamp_delay']:.3g} s are not plausible")
    return figures


def trip_points(simulator, header):
    """Each comparator's preamplifier balance point at VOUT in every mismatch
    sample, and its trip point in the samples of SEARCH_SEEDS."""
    search = (DECKS / "trip_search.control").read_text()
    balances = {"upper": [], "lower": []}
    trips = {"upper": [], "lower": []}
    for seed in BALANCE_SEEDS:
        seeded = simulator.folder / f"header_seed{seed}.spice"
        seeded.write_text(mismatch_header(header, seed))
        searched = seed in SEARCH_SEEDS
        log = simulator.run(f"trip_points_seed{seed}", simulator.deck("trip_points", HEADER=seeded, SEARCH=search if searched else ""))
        values = printed(log, ["upper_balance", "lower_balance_tap", "lower_ratio", *(["upper_trip", "lower_trip_tap"] if searched else [])])
        ratio = values["lower_ratio"]
        if abs(ratio / (41 / 80) - 1) > 0.01:
            raise BenchError(f"seed {seed}: the divider's lower ratio is {ratio:.5f}, not near {41 / 80:.5f}")
        balances["upper"].append(values["upper_balance"])
        balances["lower"].append(values["lower_balance_tap"] / ratio)
        if searched:
            trips["upper"].append(values["upper_trip"])
            trips["lower"].append(values["lower_trip_tap"] / ratio)
    return {side: trip_statistics(balances[side], trips[side]) for side in ("upper", "lower")}


def chi_square_cdf(value, freedom):
    """Chance that a chi-square variable of `freedom` degrees lies under value,
    from the series of the regularized lower incomplete gamma function."""
    if value <= 0:
        return 0.0
    shape, half = freedom / 2, value / 2
    term = total = 1 / shape
    for count in range(1, 1000):
        term *= half / (shape + count)
        total += term
        if term < total * 1e-16:
            break
    return total * math.exp(-half + shape * math.log(half) - math.lgamma(shape))


def chi_square_quantile(probability, freedom):
    low, high = 0.0, 10.0 * freedom + 100
    for _ in range(200):
        middle = (low + high) / 2
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trip_statistics(balances, trips):
    """Trip point mean and sigma from the balance points of every sample and the
    trip points of the first few.

    The trip point is the preamplifier's balance point plus the share of the
    StrongARM and latch, whose devices mismatch independently of the
    preamplifier's. Its variance is the balance points' variance over every
    sample plus the variance of the difference between trip and balance, which
    only the searched samples give and which is taken at its one-sided upper
    bound of CONFIDENCE."""
    balances = np.asarray(balances, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if len(trips) != len(SEARCH_SEEDS) or len(balances) != len(BALANCE_SEEDS):
        raise BenchError(f"{len(balances)} balance points and {len(trips)} trip points, not {len(BALANCE_SEEDS)} and {len(SEARCH_SEEDS)}")
    if not (np.isfinite(balances).all() and np.isfinite(trips).all()):
        raise BenchError("a balance or trip point is not finite")
    differences = trips - balances[:len(trips)]
    freedom = len(trips) - 1
    balance_sigma = float(balances.std(ddof=1))
    latch_sigma = float(differences.std(ddof=1))

    # The latch's share is a fraction of the preamplifier's at every corner
    # (0.4 to 0.6 of its sigma), so balance points that do not follow the
    # trip points mean a broken search.
    if not latch_sigma < balance_sigma:
        raise BenchError(f"the balance points do not follow the trip points (sigma {latch_sigma * 1e3:.3g} mV apart, "
                         f"{balance_sigma * 1e3:.3g} mV in all)")
    latch_bound = latch_sigma * math.sqrt(freedom / chi_square_quantile(1 - CONFIDENCE, freedom))
    return {
        "mean": float(balances.mean() + differences.mean()),
        "sigma": math.hypot(balance_sigma, latch_bound),
        "balance_sigma": balance_sigma,
        "latch_sigma": latch_sigma,
        "latch_bound": latch_bound,
        "search_sigma": float(trips.std(ddof=1)),
        "balances": balances.tolist(),
        "trips": trips.tolist(),
    }


def fine_units(simulator, supply):
    """Each fine bit's current into VOUT switched on and off, at the supplies of
    the coarse unit's tables. One array has every bit off and each of seven
    more has one bit on, so a bit's on current is its array's current less
    the leakage of the six bits that stay off, taken as an equal share of the
    array that is all off."""
    simulator.run("fine_array", simulator.deck("fine_array"))
    bits = model.ARRAY_FINE_BITS
    table = read_table(simulator.folder / "fine_array.dat", bits + 3)
    count = len(SUPPLIES)
    if len(table) % count:
        raise BenchError(f"the fine array table has {len(table)} rows, not {count} sweeps of equal length")
    blocks = np.split(table, count)
    found = [[] for _ in range(bits)]
    for block, supply, unit in zip(blocks, SUPPLIES, supply.units):
        if not np.array_equal(block[:, 0], unit.vout):
            raise BenchError("the fine array sweep has other VOUT points than the pass unit's")
        if np.abs(block[:, -1] - supply).max() > 1e-6:
            raise BenchError(f"a fine array sweep is not at VIN {supply} V")
        leakage = block[:, 1] / bits
        for bit in range(bits):
            found[bit].append(model.PassUnit(unit.vout, block[:, 2 + bit] - (bits - 1) * leakage, leakage))
    return [model.SupplyUnits(SUPPLIES, units) for units in found]


def fine_ratio_error(ldo):
    """The largest error of a fine bit's current into 1.2 V against its share
    of a coarse unit's, in percent."""
    coarse = float(ldo.unit.on(model.TARGET))
    errors = [abs(float(table.on(model.TARGET)) / (coarse * 2 ** bit / 2 ** model.ARRAY_FINE_BITS) - 1) * 100
              for bit, table in enumerate(ldo.fine_at(ldo.vin))]
    return max(errors)


def array(simulator, ldo):
    """VOUT of the transistor array at the coarse codes around each load's
    operating code, every fine bit off, and the output node's capacitance at
    the step load's code. Coarse code n turns on units 0 to n - 1."""
    fine = 2 ** model.ARRAY_FINE_BITS
    plans = {}
    for load in TRANSISTOR_LOADS:
        centre = round(ldo.operating_code(load) / fine)
        plans[load] = [code for code in range(centre - 2, centre + 4) if 0 <= code < model.UNITS]

    # each operating point changes only the lines that differ from the last one
    lines = [f"von{k} on{k} 0 0" for k in range(model.UNITS)]
    control, names, state = [], {}, 0
    for load, codes in plans.items():
        control.append(f"alter iload dc = {load:.6g}")
        for code in codes:
            for unit in range(min(state, code), max(state, code)):
                control.append(f"alter von{unit} dc = {'$&supply' if unit < code else '0'}")
            state = code
            name = f"array_vout_{len(names)}"
            names[name] = (load, code)
            control += ["op", f"let {name} = v(vout)", f"print {name}"]
    step_code = round(ldo.operating_code(STEP_LOAD) / fine)
    capacitance = [f"alter iload dc = {STEP_LOAD:.6g}"]
    for unit in range(min(state, step_code), max(state, step_code)):
        capacitance.append(f"alter von{unit} dc = {'$&supply' if unit < step_code else '0'}")

    text = simulator.deck(
        "array",
        LINES="\n".join(lines),
        PORTS=" ".join(f"on{k}" for k in range(model.UNITS)),
        OPERATING_POINTS="\n".join(["let supply = @vvin[dc]", *control]),
        CAPACITANCE_CODE="\n".join(capacitance),
    )
    log = simulator.run("array", text)
    values = printed(log, [*names, "output_capacitance"])

    results = {}
    for load in plans:
        vout = {code: values[name] for name, (where, code) in names.items() if where == load}
        if any(not 0 < level < ldo.vin for level in vout.values()):
            raise BenchError(f"array VOUT outside the rails at {load * 1e3:g} mA")
        results[load] = nearest_step(vout)
    capacitance = values["output_capacitance"]
    if not 100e-12 < capacitance < 400e-12:
        raise BenchError(f"output capacitance {capacitance * 1e12:.1f} pF is far from 200 pF")
    return results, capacitance


def nearest_step(vout):
    """The code whose VOUT lies nearest 1.2 V, its VOUT and its step to the next code,
    from VOUT at consecutive codes."""
    codes = sorted(vout)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError(f"codes {codes} are not consecutive")
    if any(vout[code + 1] <= vout[code] for code in codes[:-1]):
        raise BenchError("VOUT does not rise with the code")
    bracket = [code for code in codes[:-1] if vout[code] <= model.TARGET <= vout[code + 1]]
    if not bracket:
        raise BenchError(f"codes {codes[0]} to {codes[-1]} do not bracket 1.2 V")
    low = bracket[0]
    nearest = low if model.TARGET - vout[low] <= vout[low + 1] - model.TARGET else low + 1
    if nearest + 1 not in vout:
        raise BenchError(f"code {nearest + 1} was not simulated")
    return {"code": nearest, "vout": vout[nearest], "step": vout[nearest + 1] - vout[nearest]}


def comparator_figures(found):
    """The weaker comparator's gain, pole and input delay, from both."""
    upper, lower = found["upper"], found["lower"]
    return {
        "preamp_gain": min(upper["gain"], lower["gain"]),
        "preamp_pole_ns": 1e9 / (2 * math.pi * min(upper["preamp_pole"], lower["preamp_pole"])),
        "input_delay_ns": max(side["tap_delay"] + side["preamp_delay"] for side in (upper, lower)) * 1e9,
    }


# bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def main():
    started = time.process_time(), os.times()
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
        vin = float(settings["SIGNOFF_VDD"])
        simulator = Simulator(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])

        # blocks
        supply = pass_units(simulator)
        unit = supply.at(vin)
        ratios = divider(simulator)
        comparator = noise(simulator)
        trips = trip_points(simulator, header)

        # model, without its output capacitance until the array has given it
        def comparator_of(side):
            found = comparator[side]
            return model.Comparator(trips[side]["mean"], trips[side]["sigma"], found["noise"], found["tap_delay"], found["preamp_delay"])

        # The outer pair are copies of the inner comparators on the outer
        # taps, so their offsets at the tap are the inner pair's, and each
        # tap's own ratio refers them to VOUT.
        def outer_of(side):
            inner = comparator_of(side)
            scale = ratios[f"{side}_ratio"] / ratios[f"outer_{side}_ratio"]
            return replace(inner, trip=inner.trip * scale, sigma=inner.sigma * scale, noise=inner.noise * scale)

        fine = fine_units(simulator, supply)
        ldo = model.Ldo(unit, model.TARGET / ratios["divider_current"], vin, comparator_of("upper"), comparator_of("lower"),
                        supply=supply, fine=fine, outer_upper=outer_of("upper"), outer_lower=outer_of("lower"))
        transistors, ldo.capacitance = array(simulator, ldo)

        # figures
        figures = {}
        figures["unit_kohm"] = (vin - model.TARGET) / float(unit.on(model.TARGET)) / 1e3
        figures["fine_ratio_error_pct"] = fine_ratio_error(ldo)
        for supply_vin in SUPPLIES:
            figures[f"unit_kohm_{supply_vin:.2f}v".replace(".", "p")] = (supply_vin - model.TARGET) / float(supply.at(supply_vin).on(model.TARGET)) / 1e3
        figures["upper_threshold_v"] = model.VREF / ratios["upper_ratio"]
        figures["lower_threshold_v"] = model.VREF / ratios["lower_ratio"]
        figures["outer_upper_trip_v"] = ldo.outer_upper.trip
        figures["outer_lower_trip_v"] = ldo.outer_lower.trip
        figures["output_cap_pf"] = ldo.capacitance * 1e12
        figures["upper_trip_v"] = ldo.upper.trip
        figures["lower_trip_v"] = ldo.lower.trip
        figures["upper_offset_mv"] = (ldo.upper.trip * 39 / 80 - model.VREF) * 1e3
        figures["lower_offset_mv"] = (ldo.lower.trip * 41 / 80 - model.VREF) * 1e3

        # trip point sigma at the tap, with its parts
        figures["trip_samples"] = len(BALANCE_SEEDS)
        figures["searched_samples"] = len(SEARCH_SEEDS)
        for side, ratio in (("upper", 39 / 80), ("lower", 41 / 80)):
            figures[f"{side}_sigma_mv"] = trips[side]["sigma"] * ratio * 1e3
            figures[f"{side}_balance_sigma_mv"] = trips[side]["balance_sigma"] * ratio * 1e3
            figures[f"{side}_latch_sigma_mv"] = trips[side]["latch_sigma"] * ratio * 1e3
            figures[f"{side}_latch_bound_mv"] = trips[side]["latch_bound"] * ratio * 1e3
            figures[f"{side}_searched_sigma_mv"] = trips[side]["search_sigma"] * ratio * 1e3
        figures.update(comparator_figures(comparator))
        # estimates from .noise, since the transient runs are silent
        figures["noise_estimate_upper_uv"] = ldo.upper.noise * 1e6
        figures["noise_estimate_lower_uv"] = ldo.lower.noise * 1e6
        for distance in RESTING_DISTANCES:
            figures[f"trip_probability_{distance * 1e3:g}mv"] = model.noise_step_probability(distance, ldo.noise)

        # coarse steps against the transistor array, every fine bit off
        fine_units_per_code = 2 ** model.ARRAY_FINE_BITS
        step = transistors[STEP_LOAD]
        figures["code_0p5ma"] = step["code"]
        figures["step_mv"] = ldo.step(STEP_LOAD, step["code"] * fine_units_per_code, fine_units_per_code) * 1e3
        figures["step_transistor_mv"] = step["step"] * 1e3
        figures["step_error_pct"] = abs(figures["step_mv"] - figures["step_transistor_mv"]) / figures["step_transistor_mv"] * 100
        figures["vout_error_mv"] = (float(ldo.vout(step["code"] * fine_units_per_code, STEP_LOAD)) - step["vout"]) * 1e3
        steps = {load: ldo.step(load, size=fine_units_per_code) for load in MODEL_LOADS}

        # A loop run that cannot be judged leaves out its own figures, whose
        # rows then fail for want of a value, and the rest are still printed.
        loop_failures = []
        figures.update(scenarios.figures(ldo, failures=loop_failures))

        # light holds again with both trip points of each pair three sigma in
        try:
            light = scenarios.light_hold(model.narrowed(ldo), model.DEFAULT_RULE)
            figures.update({f"{name}_narrow": value for name, value in light.items()})
        except model.ModelError as error:
            loop_failures.append(str(error))
        for reason in loop_failures:
            print(f"model bench: figures left out, {reason}", file=sys.stderr)

        # step per code against load for the datasheet
        with open(folder / "step_per_code.csv", "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["corner", "iload_ma", "step_mv", "source"])
            for load, value in steps.items():
                writer.writerow([settings["SIGNOFF_CORNER"], f"{load * 1e3:.2f}", f"{value * 1e3:.4f}", "model"])
            for load, result in transistors.items():
                writer.writerow([settings["SIGNOFF_CORNER"], f"{load * 1e3:.2f}", f"{result['step'] * 1e3:.4f}", "transistors"])
        parameters = {
            "corner": settings["SIGNOFF_CORNER"],
            "model": model.parameters(ldo),
            "trips": trips,
            "comparator": comparator,
            "transistors": {f"{load * 1e3:g}": result for load, result in transistors.items()},
        }
        (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    finished = os.times()
    own = time.process_time() - started[0]
    children = finished.children_user + finished.children_system - started[1].children_user - started[1].children_system
    (folder / "cpu.txt").write_text(f"{own + children:.1f} s, of which ngspice {children:.1f} s\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
