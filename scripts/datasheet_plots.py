#!/usr/bin/python3
"""Datasheet plots of the windowed LDO, drawn from the runs of `make datasheet-runs`."""

import argparse
import csv
import glob
import math
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

DPI = 120
WIDTH = 7.0
FOOTNOTE_SIZE = 6.5
FOOTNOTE_WIDTH = 140
RECORDS = "build/model/records/step_per_code.csv"
RECORD_COLUMNS = ["corner", "iload_ma", "step_mv", "source"]
SOURCES = ("model", "transistors")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class PlotError(Exception):
    pass


# run folders

class RunFolder:
    """One signoff sim run: its folder, deck parameters, corner words and simulated cells."""

    def __init__(self, path):
        self.path = path
        deck = os.path.join(path, "run.sp")
        cells = os.path.join(path, "cells.spice")
        for needed in (deck, cells):
            if not os.path.isfile(needed):
                raise PlotError(f"{needed} is missing")
        with open(deck) as file:
            lines = file.read().splitlines()
        if not lines or not lines[0].startswith("* run at "):
            raise PlotError(f"{deck} does not start with its corner line")
        self.corner_words = lines[0][len("* run at "):]
        self.params = {}
        for line in lines:
            if line.lower().startswith(".param "):
                for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param "):]):
                    self.params[name.lower()] = value
        self.extracted, self.schematic = [], []
        with open(cells) as file:
            for line in file:
                found = re.match(r"\* (\w+)(, extracted by \w+)?\s*$", line)
                if found and not line.startswith("* The cells"):
                    (self.extracted if found.group(2) else self.schematic).append(found.group(1))

    def number(self, name):
        if name not in self.params:
            raise PlotError(f"{self.path}/run.sp sets no {name}")
        return spice_number(self.params[name])

    def waves(self, bench):
        return measure.Run(measure.read_waveforms(os.path.join(self.path, f"{bench}.dat")))

    def netlists(self):
        parts = [f"{kind}: {', '.join(cells)}." for kind, cells in (("Extracted", self.extracted), ("Schematic", self.schematic)) if cells]
        return " ".join(parts)


def spice_number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not found:
        raise PlotError(f"{text!r} is not a plain SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1)


def find_runs(runs, name, bench, corner):
    """Run folders of one bench and corner under runs/name, at least one."""
    base = os.path.join(runs, name, "spec", bench)
    if not os.path.isdir(base):
        raise PlotError(f"{base} is missing, run `make datasheet-runs`")
    folders = sorted(path for path in glob.glob(os.path.join(base, "*"))
                     if os.path.isdir(path) and re.match(rf"{re.escape(corner)}(_|$)", os.path.basename(path)))
    if not folders:
        raise PlotError(f"no {corner} run in {base}")
    return [RunFolder(path) for path in folders]


def find_run(runs, name, bench, corner, **wanted):
    """The one run of a bench and corner whose deck ends with the wanted parameters."""
    folders = [folder for folder in find_runs(runs, name, bench, corner)
               if all(math.isclose(folder.number(key), value, rel_tol=1e-9) for key, value in wanted.items())]
    if len(folders) != 1:
        asked = ", ".join(f"{key} {value:g}" for key, value in wanted.items())
        raise PlotError(f"{len(folders)} {corner} runs with {asked or 'any parameters'} "
                        f"in {os.path.join(runs, name, 'spec', bench)}, not one")
    return folders[0]


def describe(folder, bench, corner, extra=""):
    load = folder.number("iload") * 1e3
    preset = round(folder.number("preset"))
    where = os.path.relpath(folder.path, ROOT)
    return (f"{bench} bench at {corner} ({folder.corner_words}), {load:g} mA{extra}, PRESET {preset}. "
            f"{folder.netlists()} Run {where}.")


# drawing

def code_steps(run, start, stop):
    """The code as steps in microseconds, read a quarter period after each falling clock edge.

    The bits rise in 100 ps and fall in 85 ps, so a sample taken inside a code change can
    read a code that never existed."""
    edges = measure.crossings(run.time, run.waves["clk"], run.logic, rising=False)
    moments = [start] + [edge for edge in edges if start < edge < stop]
    times, codes = [], []
    for moment in moments:
        reading = moment + run.period / 4 if moment != start else moment
        if reading <= run.time[-1]:
            times.append(moment * 1e6)
            codes.append(run.code(reading))
    times.append(stop * 1e6)
    codes.append(codes[-1])
    return times, codes


def code_plot(axis, run, start, stop, **style):
    times, codes = code_steps(run, start, stop)
    axis.step(times, codes, where="post", linewidth=0.8, **style)


def window_lines(axis):
    for index, level in enumerate((measure.THRESHOLD_LOW, measure.THRESHOLD_HIGH)):
        axis.axhline(level, color="tab:green", linestyle="--", linewidth=0.7, label=None if index else "window")
    for index, level in enumerate((measure.BAND_LOW, measure.BAND_HIGH)):
        axis.axhline(level, color="tab:red", linestyle=":", linewidth=0.7, label=None if index else "band")


def note(axis, text, height=0.05):
    axis.text(0.98, height, text, transform=axis.transAxes, ha="right", va="bottom", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.5})


def figure(rows, height, columns=1, ratios=None):
    shape, axes = plt.subplots(rows, columns, figsize=(WIDTH, height), sharex="col", squeeze=False,
                               gridspec_kw={"hspace": 0.12, "height_ratios": ratios})
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    return shape, axes


def finish(shape, title, footnote, path, top=0.4):
    shape.suptitle(title, fontsize=10)
    text = "\n".join(textwrap.fill(line, FOOTNOTE_WIDTH) for line in footnote.splitlines())
    shape.text(0.01, 0.008, text, fontsize=FOOTNOTE_SIZE, va="bottom", ha="left")
    height = shape.get_figheight()
    footnote_inches = 0.05 + 0.11 * (text.count("\n") + 1)
    shape.subplots_adjust(left=0.1, right=0.97, top=1 - top / height, bottom=(0.5 + footnote_inches) / height)
    shape.savefig(path, dpi=DPI)
    plt.close(shape)
    return path


def limit(run, start, stop):
    """Indices of the samples from start to stop, in seconds."""
    return [index for index, moment in enumerate(run.time) if start <= moment <= stop]


def trace(axis, run, values, indices, **style):
    axis.plot([run.time[index] * 1e6 for index in indices], [values[index] for index in indices],
              linewidth=0.8, **style)


# plots

def plot_hold(runs, out):
    folder = find_run(runs, "hold", "hold", "ff_cold", vdd=1.89, iload=0.2e-3, preset=128)
    run = folder.waves("hold")
    figures = measure.hold_figures(run)
    shape, axes = figure(3, 5.6, ratios=[1.2, 1.2, 1])
    vout_axis, zoom_axis, code_axis = axes[:, 0]
    everything = range(len(run.time))
    for axis in (vout_axis, zoom_axis):
        trace(axis, run, run.waves["vout"], everything, color="tab:blue")
        window_lines(axis)
        axis.set_ylabel("VOUT (V)", fontsize=9)
    zoom_axis.set_ylim(measure.BAND_LOW - 0.01, measure.BAND_HIGH + 0.01)
    code_plot(code_axis, run, run.time[0], run.time[-1], color="tab:purple")
    code_axis.set_ylabel("code K", fontsize=9)
    code_axis.set_xlabel("time (us)", fontsize=9)
    note(zoom_axis, f"frozen at code {figures['code']}, VOUT {figures['vout_max']:.4f} V", 0.35)
    zoom_axis.legend(fontsize=7, loc="upper left")
    print(f"hold: code {figures['code']}, VOUT {figures['vout_min']:.4f} to {figures['vout_max']:.4f} V, "
          f"{figures['code_changes']} changes in the last 40 cycles")
    return finish(shape, "Hold from PRESET 128 at 0.2 mA, ff_cold", describe(folder, "hold", "ff_cold"),
                  os.path.join(out, "datasheet_hold.png"))


def plot_load_step(runs, out):
    folder = find_run(runs, "step", "step", "ff_cold", vdd=1.89, iload=0.5e-3, load_step=0.1e-3)
    run = folder.waves("step")
    figures = measure.step_figures(run)
    step = measure.load_step(run)
    shape, axes = figure(2, 5.0)
    vout_axis, code_axis = axes[:, 0]
    shown = limit(run, step - 20e-6, run.time[-1])
    trace(vout_axis, run, run.waves["vout"], shown, color="tab:blue")
    window_lines(vout_axis)
    vout_axis.set_ylabel("VOUT (V)", fontsize=9)
    code_plot(code_axis, run, run.time[shown[0]], run.time[-1], color="tab:purple")
    code_axis.set_ylabel("code K", fontsize=9)
    code_axis.set_xlabel("time (us)", fontsize=9)
    for axis in (vout_axis, code_axis):
        axis.axvline(step * 1e6, color="gray", linewidth=0.6)
    note(vout_axis, f"droop {figures['droop_mv']:.1f} mV, recovery {figures['recovery_cycles']} cycles")
    vout_axis.legend(fontsize=7, loc="upper right")
    step_ma = folder.number("load_step") * 1e3
    print(f"load step: droop {figures['droop_mv']:.1f} mV, recovery {figures['recovery_cycles']} cycles")
    return finish(shape, "Load step 0.5 to 0.6 mA in 100 ns, ff_cold",
                  describe(folder, "step", "ff_cold", f" stepped by {step_ma:g} mA at {step * 1e6:g} us"),
                  os.path.join(out, "datasheet_load_step.png"))


def plot_startup(runs, out):
    folder = find_run(runs, "startup", "startup", "ss_hot", vdd=1.71, iload=1e-3, preset=16)
    run = folder.waves("startup")
    figures = measure.startup_figures(run)
    shape, axes = figure(2, 5.0)
    vout_axis, code_axis = axes[:, 0]
    everything = range(len(run.time))
    trace(vout_axis, run, run.waves["vin"], everything, color="tab:orange", label="VIN")
    trace(vout_axis, run, run.waves["vout"], everything, color="tab:blue", label="VOUT")
    window_lines(vout_axis)
    vout_axis.set_ylabel("V", fontsize=9)
    vout_axis.legend(fontsize=7, loc="lower right", ncol=2)
    code_plot(code_axis, run, run.time[0], run.time[-1], color="tab:purple")
    code_axis.set_ylabel("code K", fontsize=9)
    code_axis.set_xlabel("time (us)", fontsize=9)
    for axis in (vout_axis, code_axis):
        axis.axvline(run.release * 1e6, color="gray", linewidth=0.6)
    note(code_axis, f"settled {figures['settle_cycles']} cycles after the release")
    print(f"start-up: settled after {figures['settle_cycles']} cycles, VOUT peak {figures['vout_peak']:.4f} V")
    return finish(shape, "Start-up from PRESET 16 at 1 mA, ss_hot", describe(folder, "startup", "ss_hot"),
                  os.path.join(out, "datasheet_startup.png"))


def offsets_of(folder):
    with open(os.path.join(folder.path, "run.log")) as file:
        text = file.read()
    values = {}
    for name in ("upper_mv", "lower_mv"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{folder.path}/run.log prints {name} {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def plot_offset(runs, out):
    folders = find_runs(runs, "offset", "offset", "tt")
    samples = [offsets_of(folder) for folder in folders]
    if len(samples) < 2 or any("sample" not in os.path.basename(folder.path) for folder in folders):
        raise PlotError(f"the offset plot needs mismatch samples, found {len(samples)} runs")
    shape, axes = figure(1, 3.8)
    axis = axes[0, 0]
    everything = [value for sample in samples for value in sample.values()]
    edges = [-6 + 0.5 * index for index in range(25)]
    if min(everything) < edges[0] or max(everything) > edges[-1]:
        raise PlotError(f"an offset lies outside {edges[0]} to {edges[-1]} mV")
    sets, labels = [], []
    for name, label in (("upper_mv", "upper"), ("lower_mv", "lower")):
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        sets.append(values)
        labels.append(f"{label}: mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
        print(f"offset {label}: {len(values)} samples, mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
    axis.hist(sets, bins=edges, color=["tab:red", "tab:blue"], edgecolor="black", linewidth=0.4, label=labels)
    axis.set_xlabel("offset at the comparator input (mV)", fontsize=9)
    axis.set_ylabel("samples", fontsize=9)
    axis.legend(fontsize=7)
    folder = folders[0]
    where = os.path.relpath(os.path.dirname(folder.path), ROOT)
    footnote = (f"offset bench at tt ({folder.corner_words}), {len(samples)} mismatch samples with fixed seeds, "
                f"trip points found by bisection on the divider and referred to the tap. {folder.netlists()} "
                f"Runs {where}/tt_sample_*.")
    return finish(shape, f"Comparator offset, {len(samples)} samples at tt", footnote,
                  os.path.join(out, "datasheet_offset.png"))


def plot_supply_step(runs, out):
    # each corner from its own run, which starts one code above its own highest resting code
    corners = {"ss_hot": "supply_step", "ss_cold": "supply_step_cold"}
    colours = {"ss_hot": "tab:red", "ss_cold": "tab:blue"}
    shape, axes = figure(3, 6.2, ratios=[1, 2, 1.5])
    vin_axis, vout_axis, code_axis = axes[:, 0]
    notes = []
    for corner, name in corners.items():
        folder = find_run(runs, name, "supply_step", corner, vdd=1.71, iload=0.5e-3, supply_step=0.18)
        run = folder.waves("supply_step")
        figures = measure.supply_step_figures(run)
        up = measure.event_time(run, "up_at")
        shown = limit(run, up - 10e-6, run.time[-1])
        colour = colours[corner]
        trace(vin_axis, run, run.waves["vin"], shown, color=colour, label=corner)
        trace(vout_axis, run, run.waves["vout"], shown, color=colour,
              label=f"{corner}: up {figures['rise_mv']:.0f} mV, {figures['up_cycles']} cycles; "
                    f"down {figures['fall_mv']:.0f} mV, {figures['down_cycles']} cycles")
        code_plot(code_axis, run, run.time[shown[0]], run.time[-1], color=colour, label=corner)
        print(f"supply step {corner}: VIN {figures['vin_low']:.3f} to {figures['vin_high']:.3f} V, "
              f"code {figures['code_low']} to {figures['code_high']}, "
              f"VOUT peak {figures['vout_peak']:.4f} V (+{figures['rise_mv']:.1f} mV) refrozen in {figures['up_cycles']} cycles, "
              f"dip {figures['vout_dip']:.4f} V (-{figures['fall_mv']:.1f} mV) refrozen in {figures['down_cycles']} cycles")
        notes.append(describe(folder, "supply_step", corner))
    window_lines(vout_axis)
    vin_axis.set_ylabel("VIN (V)", fontsize=9)
    vout_axis.set_ylabel("VOUT (V)", fontsize=9)
    vout_axis.legend(fontsize=6.5, loc="upper right")
    code_axis.set_ylabel("code K", fontsize=9)
    code_axis.set_xlabel("time (us)", fontsize=9)
    code_axis.legend(fontsize=7, loc="center right")
    return finish(shape, "Supply step 1.71 to 1.89 V and back in 1 us, 0.5 mA", "\n".join(notes),
                  os.path.join(out, "datasheet_supply_step.png"))


def load_change_panels(runs, cases, title, path, log_codes=False):
    """VOUT and the code of load changes at ss_hot, one column for each case
    (run name, label, starting load, change, time of the change). The bench's
    light wake-up row runs each sim a second time at its own later change, so
    the time picks the run."""
    shape, axes = figure(2, 5.6, columns=2)
    notes = []
    for column, (name, label, load, change, moment) in enumerate(cases):
        folder = find_run(runs, name, "load_change", "ss_hot", vdd=1.71, iload=load, load_step=change, step_time=moment)
        run = folder.waves("load_change")
        figures = measure.load_change_figures(run)
        step = measure.load_step(run)
        vout_axis, code_axis = axes[:, column]
        shown = limit(run, step - 10e-6, run.time[-1])
        trace(vout_axis, run, run.waves["vout"], shown, color="tab:blue")
        window_lines(vout_axis)
        code_plot(code_axis, run, run.time[shown[0]], run.time[-1], color="tab:purple")
        if log_codes:
            code_axis.set_yscale("log")
        vout_axis.set_title(f"{label}\nVOUT {figures['vout_min']:.3f} to {figures['vout_max']:.3f} V, "
                            f"{figures['recovery_cycles']} cycles to refreeze", fontsize=8)
        code_axis.set_xlabel("time (us)", fontsize=9)
        print(f"{name}: VOUT {figures['vout_min']:.3f} to {figures['vout_max']:.3f} V, "
              f"{figures['recovery_cycles']} cycles to refreeze")
        step_ma = folder.number("load_step") * 1e3
        notes.append(describe(folder, "load_change", "ss_hot", f" stepped by {step_ma:+g} mA at {step * 1e6:g} us"))
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=9)
    axes[1, 0].set_ylabel("code K", fontsize=9)
    return finish(shape, title, "\n".join(notes), path, top=0.75)


def plot_load_change(runs, out):
    cases = (("wake_up", "wake-up, 0.2 to 1 mA", 0.2e-3, 0.8e-3, 32.7e-6),
             ("release", "release, 1 to 0.2 mA", 1e-3, -0.8e-3, 32.7e-6))
    return load_change_panels(runs, cases, "In-range load changes in 100 ns, ss_hot",
                              os.path.join(out, "datasheet_load_change.png"))


def plot_light_load(runs, out):
    cases = (("light_wake_up", "wake-up, 5 uA to 1 mA", 5e-6, 0.995e-3, 172.7e-6),
             ("light_release", "release, 1 mA to 5 uA", 1e-3, -0.995e-3, 32.7e-6))
    return load_change_panels(runs, cases, "Load changes to and from 5 uA in 100 ns, ss_hot",
                              os.path.join(out, "datasheet_light_load.png"), log_codes=True)


def read_records(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing, run `make model-records`")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        missing = [name for name in RECORD_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path} has no column {', '.join(missing)}")
        records = []
        for number, row in enumerate(reader, start=2):
            try:
                load, step = float(row["iload_ma"]), float(row["step_mv"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number} is not numeric") from None
            if not (math.isfinite(load) and math.isfinite(step)):
                raise PlotError(f"{path}:{number} holds a value that is not finite")
            if row["source"] not in SOURCES:
                raise PlotError(f"{path}:{number} has source {row['source']!r}, not model or transistors")
            if not row["corner"]:
                raise PlotError(f"{path}:{number} names no corner")
            records.append((row["corner"], load, step, row["source"]))
    if not records:
        raise PlotError(f"{path} has no records")
    return records


def plot_step_per_code(records_path, out):
    records = read_records(records_path)
    shape, axes = figure(1, 3.8)
    axis = axes[0, 0]
    corners = sorted({record[0] for record in records})
    colours = dict(zip(corners, plt.rcParams["axes.prop_cycle"].by_key()["color"] * 4))
    for corner in corners:
        for source in SOURCES:
            points = sorted((load, step) for name, load, step, kind in records if name == corner and kind == source)
            if not points:
                continue
            loads, steps = zip(*points)
            if source == "model":
                axis.plot(loads, steps, color=colours[corner], linewidth=1, marker=".", label=f"{corner}, model")
            else:
                axis.plot(loads, steps, color=colours[corner], linestyle="none", marker="o", fillstyle="none",
                          label=f"{corner}, transistors")
        measured = [f"{load:g} mA {step:.2f} mV" for name, load, step, kind in sorted(records)
                    if name == corner and kind == "transistors"]
        modelled = sum(name == corner and kind == "model" for name, load, step, kind in records)
        print(f"step per code {corner}: {modelled} model loads, transistors at {', '.join(measured) or 'no load'}")
    axis.set_xlabel("load (mA)", fontsize=9)
    axis.set_ylabel("VOUT step per coarse unit (mV)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    footnote = (f"From {os.path.relpath(os.path.abspath(records_path), ROOT)}, written by make model-records. "
                "Lines are the behavioural model and open markers the transistor-level runs recorded there.")
    return finish(shape, "Step of VOUT per coarse unit against load", footnote,
                  os.path.join(out, "datasheet_step_per_code.png"))


PLOTS = {
    "hold": plot_hold,
    "load_step": plot_load_step,
    "startup": plot_startup,
    "offset": plot_offset,
    "supply_step": plot_supply_step,
    "load_change": plot_load_change,
    "light_load": plot_light_load,
}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--records", default=RECORDS)
    parser.add_argument("--only", nargs="+", choices=[*PLOTS, "step_per_code"])
    options = parser.parse_args(arguments)

    chosen = options.only or [*PLOTS, "step_per_code"]
    failed = []
    for name in chosen:
        try:
            if name == "step_per_code":
                path = plot_step_per_code(options.records, options.out)
            else:
                path = PLOTS[name](options.runs, options.out)
            print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")
        except (PlotError, measure.MeasureError, OSError) as error:
            plt.close("all")
            print(f"datasheet_plots.py: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots.py: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
