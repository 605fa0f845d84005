#!/usr/bin/env python3
"""Runs every loop scenario of the model for each candidate step rule, from the model bench's model.json files."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ldo_model as model  # noqa: E402
import scenarios  # noqa: E402

R = model.StepRule
CANDIDATES = (
    model.DEFAULT_RULE,
    model.FIRST_CUT,
    R(slow_shift=8, c0=2000, outer_in_run=True, outer_fast_from=0, label="L1 failing case: outer K>>3 at every K, counted into the run"),
    R(outer=False, label="no outer window"),
    R(waits="none", label="no waits"),
    R(waits="exact"),
    R(c0=500),
    R(c0=2000),
    R(c0=4000),
    R(slow_shift=8),
    R(slow_shift=7),
    R(slow_shift=5),
    R(fast_shift=5),
    R(fast_after=4),
    R(fast_after=2),
    R(outer_fast_from=2048),
    R(outer_fast_from=8192),
    R(fine_bits=6),
    R(fine_bits=5),
)

# Outer thresholds: the divider's outer taps, units above VSS of 80. Each
# pair is swept with the default rule.
OUTER_TAPS = ((36, 44), (38, 42))

# Figures that judge a rule: limit, whether larger is worse. The limits are
# the specification's rows and the project's own. Figures with no limit are
# printed for comparison.
JUDGED = (
    ("hold_regulating_0p2ma", 1, False),
    ("hold_regulating_0p5ma", 1, False),
    ("hold_regulating_1ma", 1, False),
    ("hold_regulating_2ua", 1, False),
    ("hold_regulating_5ua", 1, False),
    ("hold_regulating_20ua", 1, False),
    ("hold_regulating_50ua", 1, False),
    ("hold_margin_mv", 20, False),
    ("hold_margin_light_mv", 0, False),
    ("startup_cycles_0p2ma", 255, True),
    ("startup_cycles_1ma", 255, True),
    ("startup_peak_presets_v", 1.25, True),
    ("recovery_cycles", 60, True),
    ("droop_mv", 200, True),
    ("settled_code", 230, True),
    ("resting_code_max", 230, True),
    ("wake_up_cycles", 25, True),
    ("release_cycles", 25, True),
    ("light_wake_up_cycles", 100, True),
    ("light_release_cycles", 500, True),
    ("light_release_vout_min_v", 1.15, False),
    ("supply_up_cycles", 10, True),
    ("supply_down_cycles", 10, True),
    ("supply_up_cycles_0p2ma", 10, True),
    ("supply_down_cycles_0p2ma", 10, True),
    ("hold_settled_2ua", None, True),
    ("hold_settled_5ua", None, True),
    ("hold_peak_5ua_v", None, True),
    ("boundary_step_mv", None, True),
    ("slowest_ramp_us", None, True),
)


# Each corner also runs with its window narrowed by three sigma of each trip
# point, which leaves about 37 mV at VOUT, and with trip points drawn at
# random from their spread. The slowest ramp is left out of both.
NARROW = " narrow"
SAMPLE = " sample "


class RulesError(Exception):
    pass


def load_models(folders):
    """Every model.json under the given run folders, by corner."""
    models = {}
    for folder in folders:
        paths = sorted(Path(folder).rglob("model.json"))
        if not paths:
            raise RulesError(f"no model.json under {folder}")
        for path in paths:
            try:
                found = json.loads(path.read_text())
                corner = found["corner"]
                ldo = model.from_parameters(found["model"])
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise RulesError(f"{path}: {error!r}") from None
            except model.ModelError as error:
                raise RulesError(f"{path}: {error}") from None
            if corner in models:
                raise RulesError(f"corner {corner} appears twice, the second time in {path}")
            models[corner] = ldo
    return models


narrowed = model.narrowed


def sampled(models, count, seed=1):
    """For each corner, `count` copies with all four trip points drawn anew
    from their mean and sigma, with a fixed seed."""
    generator = np.random.default_rng(seed)
    found = {}
    for corner in sorted(models):
        ldo = models[corner]
        for index in range(count):
            drawn = {name: replace(getattr(ldo, name), trip=getattr(ldo, name).trip + getattr(ldo, name).sigma * generator.standard_normal())
                     for name in ("upper", "lower", "outer_upper", "outer_lower")}
            found[f"{corner}{SAMPLE}{index + 1}"] = replace(ldo, **drawn)
    return found


@dataclass(frozen=True)
class Candidate:
    """A step rule, with the divider's outer taps where they differ from the drawn ones."""

    rule: model.StepRule
    taps: tuple = None

    @property
    def name(self):
        if self.taps is None:
            return self.rule.name
        return f"{self.rule.name}, outer taps {self.taps[0]} and {self.taps[1]}"

    def applied(self, ldo):
        if self.taps is None:
            return ldo
        outer = model.outer_comparators(ldo.upper, ldo.lower, self.taps)
        return replace(ldo, outer_upper=outer[0], outer_lower=outer[1])


def worst(results, name, larger_worse):
    """The worst value of one figure over the corners that give it, and its corner."""
    values = [(figures[name], corner) for corner, figures in results.items() if name in figures]
    if not values:
        raise RulesError(f"no corner gives {name}")
    return max(values) if larger_worse else min(values)


def meets(value, limit, larger_worse):
    if limit is None:
        return True
    return value <= limit if larger_worse else value >= limit


def _figures(job):
    """Every figure of one candidate at one corner. The margins and the slowest
    ramp are figures of the corner's own trip points, so the narrowed and
    sampled copies leave them out."""
    candidate, corner, ldo = job
    own = not (corner.endswith(NARROW) or SAMPLE in corner)
    groups = scenarios.GROUPS if own else [group for group in scenarios.GROUPS if group is not scenarios.margins]
    try:
        return candidate, corner, scenarios.figures(candidate.applied(ldo), candidate.rule, ramp=own, groups=groups), ""
    except model.ModelError as error:
        return candidate, corner, None, str(error)


def sweep(models, rules, jobs):
    work = [(rule, corner, ldo) for rule in rules for corner, ldo in models.items()]
    results = {rule: {} for rule in rules}
    failures = {rule: [] for rule in rules}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for rule, corner, figures, error in pool.map(_figures, work):
            if figures is None:
                failures[rule].append(f"{corner}: {error}")
            else:
                results[rule][corner] = figures
    return results, failures


def table(results, failures):
    """One row for each rule: its worst figures with their corners over the
    corners that ran, and the limits it misses, followed by any scenario that
    could not run and where."""
    lines = ["| rule | " + " | ".join(name for name, _, _ in JUDGED) + " | misses |",
             "|---" * (len(JUDGED) + 2) + "|"]
    for rule, found in results.items():
        cells, misses = [], []
        for name, limit, larger_worse in JUDGED:
            try:
                value, corner = worst(found, name, larger_worse)
            except RulesError:
                cells.append("")
                misses.append(f"{name} not given")
                continue
            cells.append(f"{value:.4g} ({corner})")
            if not meets(value, limit, larger_worse):
                misses.append(name)
        misses += [f"could not run at {failure}" for failure in failures.get(rule, [])]
        lines.append(f"| {rule.name} | " + " | ".join(cells) + f" | {'; '.join(misses) or 'none'} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders of the model bench")
    parser.add_argument("--out", required=True, help="table of the sweep, in Markdown")
    parser.add_argument("--figures", help="every figure of every rule and corner, as JSON")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=4, help="copies of each corner with trip points drawn at random")
    parser.add_argument("--only", help="comma-separated places of the candidates to run, from 0, instead of all")
    options = parser.parse_args(arguments)
    try:
        models = load_models(options.runs)
        models.update({corner + NARROW: narrowed(ldo) for corner, ldo in list(models.items())} | sampled(models, options.samples))
        candidates = [Candidate(rule) for rule in CANDIDATES] + [Candidate(model.DEFAULT_RULE, taps) for taps in OUTER_TAPS]
        chosen = candidates if options.only is None else [candidates[int(place)] for place in options.only.split(",")]
        results, failures = sweep(models, chosen, options.jobs)
    except (RulesError, ValueError, IndexError) as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    corners = [corner for corner in models if NARROW not in corner and SAMPLE not in corner]
    text = (f"Corners: {', '.join(corners)}, each also with its window narrowed by 3 sigma of both trip points "
            f"and in {options.samples} samples of its trip points\n\n" + table(results, failures))
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    if options.figures:
        dump = {rule.name: found for rule, found in results.items()}
        Path(options.figures).write_text(json.dumps(dump, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
