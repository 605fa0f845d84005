"""Known-answer tests of benches/measure.py on synthetic waveforms."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 1e-6
RELEASE = 2.2e-6
VDD = 1.8
EDGE = 2e-9


def clock(moment):
    phase = (moment % PERIOD) / PERIOD
    return VDD if 0 < phase < 0.5 else 0.0


def synthetic(cycles, codes, vout, above=None, below=None, load=None, step_at=None, vin=None, marks=None, end_at=0, fine=None):
    """Waveforms of a run with `cycles` clock cycles after the release.

    codes(k) is CODE registered at the falling edge of cycle k (k = 0 before the first)
    and fine(k) FINE, 64 unless given,
    above(k) and below(k) are the decisions of the rising edge that starts cycle k, vout(t)
    and vin(t) are the output and supply voltages, step_at the load step time that a step
    deck writes, and marks more such constant columns by name. end_at is the deck's planned
    end, 0 for the run's own end and None for no such column."""
    above = above or (lambda k: False)
    below = below or (lambda k: False)
    stop = (math.ceil(RELEASE / PERIOD) + cycles - 1 + 0.4) * PERIOD
    moments = set()
    step = 25e-9
    for index in range(int(stop / step) + 1):
        moments.add(index * step)
    for index in range(int(stop / (PERIOD / 2)) + 1):
        for offset in (-EDGE, EDGE):
            if 0 <= index * PERIOD / 2 + offset <= stop:
                moments.add(index * PERIOD / 2 + offset)
    moments.update([RELEASE - EDGE, RELEASE + EDGE])
    time = sorted(moments)
    first = math.ceil(RELEASE / PERIOD)

    def cycle_of(moment):
        """Cycle k starts at the k-th rising edge after the release."""
        return math.floor(moment / PERIOD + 1e-9) - first + 1

    def registered(moment):
        # the code moves at the falling edge in the middle of each cycle
        k = max(cycle_of(moment - PERIOD / 2), 0)
        return codes(k), fine(k) if fine else 64

    waves = {name: [] for name in measure.NEEDED}
    waves["vload_sense#branch"] = []
    if step_at is not None:
        waves["step_at"] = [step_at] * len(time)
    for name, moment in (marks or {}).items():
        waves[name] = [moment] * len(time)
    if end_at is not None:
        waves["end_at"] = [end_at or stop] * len(time)
    for moment in time:
        k = cycle_of(moment)
        waves["time"].append(moment)
        waves["vin"].append(vin(moment) if vin else VDD)
        waves["vout"].append(vout(moment))
        waves["clk"].append(clock(moment))
        waves["rst_n"].append(VDD if moment > RELEASE else 0.0)
        code, fine_code = registered(moment)
        for bit in range(8):
            waves[f"code{bit}"].append(VDD * ((code >> bit) & 1))
        for bit in range(7):
            waves[f"fine{bit}"].append(VDD * ((fine_code >> bit) & 1))
        waves["xldo.above"].append(VDD * bool(k >= 1 and above(k)))
        waves["xldo.below"].append(VDD * bool(k >= 1 and below(k)))
        waves["vload_sense#branch"].append(load(moment) if load else 0.5e-3)
    return waves


def cycle_start(k):
    return (math.ceil(RELEASE / PERIOD) + k - 1) * PERIOD


class HoldTest(unittest.TestCase):
    def test_frozen_code_with_known_ripple(self):
        waves = synthetic(200, lambda k: 77, lambda t: 1.2 + 1e-3 * math.sin(2 * math.pi * t / 7e-6))
        figures = measure.hold_figures(measure.Run(waves))
        self.assertEqual(figures["regulating"], 1)
        self.assertEqual(figures["code_changes"], 0)
        self.assertEqual(figures["code"], 77)
        self.assertAlmostEqual(figures["ripple_mv"], 2.0, delta=0.1)
        self.assertAlmostEqual(figures["vout_min"], 1.199, delta=1e-4)
        self.assertAlmostEqual(figures["vout_max"], 1.201, delta=1e-4)
        self.assertEqual(figures["both_asserted"], 0)

    def test_limit_cycle_counts_each_change_and_keeps_the_highest_code(self):
        for low, high in ((77, 78), (78, 77)):
            waves = synthetic(200, lambda k: low if k % 2 else high, lambda t: 1.2)
            figures = measure.hold_figures(measure.Run(waves))
            self.assertEqual(figures["code_changes"], 40)
            self.assertEqual(figures["code"], 78)
            self.assertEqual(figures["regulating"], 0)

    def test_fine_bits_that_toggle_under_a_still_code_are_changes(self):
        # CODE 21 on every edge while FINE toggles between 106 and 117, a
        # loop that CODE alone would read as frozen
        for first, second in ((106, 117), (117, 106)):
            waves = synthetic(200, lambda k: 21, lambda t: 1.2, fine=lambda k: first if k % 2 else second)
            figures = measure.hold_figures(measure.Run(waves))
            self.assertEqual(figures["code_changes"], 40)
            self.assertEqual(figures["regulating"], 0)
            self.assertEqual(figures["code"], 21)
            self.assertEqual(figures["whole_code"], 21 * 128 + 117)

    def test_case_file_with_toggling_fine_bits(self):
        # tests/cases/hold_fine_toggle.dat, written by its generator beside it
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(os.path.dirname(__file__), "cases", "hold_fine_toggle.dat")) as source:
                text = source.read()
            with open(os.path.join(folder, "hold.dat"), "w") as target:
                target.write(text)
            result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py"), "hold"],
                                    env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(figures["code"], "21")
        self.assertEqual(figures["code_changes"], "40")
        self.assertEqual(figures["regulating"], "0")

    def test_whole_code_of_a_frozen_run(self):
        figures = measure.hold_figures(measure.Run(synthetic(200, lambda k: 21, lambda t: 1.2, fine=lambda k: 5)))
        self.assertEqual((figures["code"], figures["whole_code"], figures["code_changes"]), (21, 2693, 0))

    def test_changes_before_the_window_do_not_count(self):
        waves = synthetic(200, lambda k: min(k, 150), lambda t: 1.2)
        figures = measure.hold_figures(measure.Run(waves))
        self.assertEqual(figures["code_changes"], 0)
        self.assertEqual(figures["code"], 150)

    def test_one_change_inside_the_window(self):
        waves = synthetic(200, lambda k: 40 if k < 180 else 41, lambda t: 1.2)
        self.assertEqual(measure.hold_figures(measure.Run(waves))["code_changes"], 1)

    def test_extremes_in_both_orders(self):
        def dip_then_peak(t):
            return 1.16 if abs(t - cycle_start(170)) < 1e-7 else 1.24 if abs(t - cycle_start(190)) < 1e-7 else 1.2

        def peak_then_dip(t):
            return 1.24 if abs(t - cycle_start(170)) < 1e-7 else 1.16 if abs(t - cycle_start(190)) < 1e-7 else 1.2

        for shape in (dip_then_peak, peak_then_dip):
            figures = measure.hold_figures(measure.Run(synthetic(200, lambda k: 9, shape)))
            self.assertAlmostEqual(figures["vout_min"], 1.16, delta=1e-6)
            self.assertAlmostEqual(figures["vout_max"], 1.24, delta=1e-6)
            self.assertAlmostEqual(figures["ripple_mv"], 80, delta=1e-3)

    def test_out_of_band_is_not_regulating(self):
        for level in (1.26, 1.14):
            figures = measure.hold_figures(measure.Run(synthetic(200, lambda k: 9, lambda t: level)))
            self.assertEqual(figures["regulating"], 0)

    def test_both_asserted_counts_falling_edges(self):
        waves = synthetic(200, lambda k: 5, lambda t: 1.2, above=lambda k: k in (10, 11, 12, 50), below=lambda k: k in (11, 12, 50, 60))
        self.assertEqual(measure.hold_figures(measure.Run(waves))["both_asserted"], 3)

    def test_resting_distance_to_the_nearer_threshold(self):
        # thresholds 1.170732 V and 1.230769 V
        for level, distance in ((1.2278, 2.969), (1.1737, 2.968), (1.2, 29.268), (1.235, -4.231)):
            figures = measure.hold_figures(measure.Run(synthetic(200, lambda k: 9, lambda t: level)))
            self.assertAlmostEqual(figures["rest_mv"], distance, delta=2e-3)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hold_figures(measure.Run(synthetic(150, lambda k: 5, lambda t: 1.2)))


class SupplyTest(unittest.TestCase):
    def test_window_is_the_last_40_of_60_cycles(self):
        # a change at cycle 15 is before the window, one at cycle 30 inside it
        for change, regulating in ((15, 1), (30, 0)):
            waves = synthetic(60, lambda k: 30 if k < change else 31, lambda t: 1.2)
            self.assertEqual(measure.supply_figures(measure.Run(waves))["regulating"], regulating)

    def test_out_of_band_is_not_regulating(self):
        for level in (1.26, 1.14):
            figures = measure.supply_figures(measure.Run(synthetic(60, lambda k: 30, lambda t: level)))
            self.assertEqual(figures["regulating"], 0)

    def test_both_asserted_after_the_window_opens(self):
        waves = synthetic(60, lambda k: 30, lambda t: 1.2, above=lambda k: k >= 40, below=lambda k: k >= 25)
        # cycles 40 to 59, because the run ends before the falling edge of cycle 60
        self.assertEqual(measure.supply_figures(measure.Run(waves))["both_asserted"], 20)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.supply_figures(measure.Run(synthetic(50, lambda k: 30, lambda t: 1.2)))


STEP = cycle_start(100) + 0.7e-6


class StepTest(unittest.TestCase):
    def step_load(self, moment):
        return 0.5e-3 + 0.1e-3 * min(max((moment - STEP) / 100e-9, 0), 1)

    def test_droop_and_recovery(self):
        step = cycle_start(100) + 0.7e-6

        def vout(t):
            fall = min(max((t - step) / 500e-9, 0), 1)
            rise = min(max((t - step - 500e-9) / 5e-6, 0), 1)
            return 1.2 - 0.12 * fall + 0.12 * rise

        codes = lambda k: 75 if k <= 100 else min(75 + (k - 100), 87)
        below = lambda k: 100 < k < 113
        figures = measure.step_figures(measure.Run(synthetic(200, codes, vout, below=below, load=self.step_load, step_at=STEP)))
        self.assertAlmostEqual(figures["droop_mv"], 120, delta=0.5)
        self.assertEqual(figures["recovery_cycles"], 13)

    def test_overshoot_is_negative_droop(self):
        step = cycle_start(100) + 0.7e-6
        vout = lambda t: 1.2 + 0.03 * min(max((t - step) / 500e-9, 0), 1)
        figures = measure.step_figures(measure.Run(synthetic(200, lambda k: 75, vout, load=self.step_load, step_at=STEP)))
        self.assertLess(figures["droop_mv"], 0)

    def test_never_settled_gives_the_run_length(self):
        codes = lambda k: 75 if k <= 100 else 75 + k % 2
        below = lambda k: k > 100 and k % 2 == 0
        figures = measure.step_figures(measure.Run(synthetic(200, codes, lambda t: 1.2, below=below, load=self.step_load, step_at=STEP)))
        self.assertEqual(figures["recovery_cycles"], 100)

    def test_early_end_once_settled(self):
        # frozen from cycle 104, and the deck stops 20 cycles later, short of its end
        codes = lambda k: 75 if k <= 100 else min(75 + (k - 100), 78)
        below = lambda k: 100 < k < 104
        waves = synthetic(124, codes, lambda t: 1.2, below=below, step_at=STEP, end_at=cycle_start(180) + 0.5e-6)
        self.assertEqual(measure.step_figures(measure.Run(waves))["recovery_cycles"], 4)

    def test_run_cut_short_before_settling_fails(self):
        # 19 frozen cycles at the end are one short of settled
        codes = lambda k: 75 if k <= 100 else min(75 + (k - 100), 78)
        below = lambda k: 100 < k < 104
        for end_at in (cycle_start(180) + 0.5e-6, None):
            waves = synthetic(123, codes, lambda t: 1.2, below=below, step_at=STEP, end_at=end_at)
            with self.assertRaises(measure.MeasureError):
                measure.step_figures(measure.Run(waves))
        waves = synthetic(123, codes, lambda t: 1.2, below=below, step_at=STEP)
        self.assertEqual(measure.step_figures(measure.Run(waves))["recovery_cycles"], 23)

    def test_end_time_that_is_not_constant_fails(self):
        codes = lambda k: 75 if k <= 100 else 75 + k % 2
        waves = synthetic(200, codes, lambda t: 1.2, below=lambda k: k > 100 and k % 2 == 0, step_at=STEP)
        waves["end_at"][0] -= 1e-6
        with self.assertRaises(measure.MeasureError):
            measure.step_figures(measure.Run(waves))

    def test_loop_not_frozen_before_the_step_fails(self):
        moving = (
            (lambda k: 75 + (k == 97), lambda t: 1.2, None),
            (lambda k: 75, lambda t: 1.2, lambda k: k == 99),
            (lambda k: 75, lambda t: 1.26 if cycle_start(98) < t < cycle_start(99) else 1.2, None),
        )
        for codes, vout, below in moving:
            with self.assertRaises(measure.MeasureError):
                measure.step_figures(measure.Run(synthetic(200, codes, vout, below=below, step_at=STEP)))
        # a code that moved before the first of the five checked edges
        figures = measure.step_figures(measure.Run(synthetic(200, lambda k: 75 + (k >= 95), lambda t: 1.2, step_at=STEP)))
        self.assertEqual(figures["recovery_cycles"], 1)

    def test_step_time_comes_from_the_deck_not_the_load(self):
        # VOUT starts near 0 V from the reset, where the clamped load draws
        # almost nothing until the loop has brought VOUT up, long before the
        # real step.
        def vout(t):
            return 0.05 if t < cycle_start(20) else 1.2 - (0.1 if STEP < t < STEP + 1e-6 else 0)

        def load(t):
            return 10e-6 if t < cycle_start(20) else self.step_load(t)

        codes = lambda k: 75 if k <= 100 else 76
        below = lambda k: k == 101
        figures = measure.step_figures(measure.Run(synthetic(200, codes, vout, below=below, load=load, step_at=STEP)))
        self.assertAlmostEqual(figures["droop_mv"], 100, delta=0.5)
        self.assertEqual(figures["recovery_cycles"], 2)

    def test_no_step_time_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_figures(measure.Run(synthetic(200, lambda k: 75, lambda t: 1.2)))

    def test_step_time_outside_the_run_fails(self):
        for moment in (RELEASE / 2, 1.0, None):
            waves = synthetic(200, lambda k: 75, lambda t: 1.2, step_at=moment if moment is not None else STEP)
            if moment is None:
                waves["step_at"][-1] += 1e-6
            with self.assertRaises(measure.MeasureError):
                measure.step_figures(measure.Run(waves))


class LoadChangeTest(unittest.TestCase):
    def load(self, start, end):
        step = cycle_start(60) + 0.7e-6
        return step, lambda t: start + (end - start) * min(max((t - step) / 100e-9, 0), 1)

    def test_release_overshoot_and_recovery(self):
        step, load = self.load(1e-3, 0.2e-3)

        def vout(t):
            rise = min(max((t - step) / 2e-6, 0), 1)
            fall = min(max((t - step - 2e-6) / 90e-6, 0), 1)
            return 1.2 + 0.55 * rise - 0.55 * fall

        codes = lambda k: 117 if k <= 60 else max(117 - (k - 60), 25)
        above = lambda k: 60 < k <= 152
        figures = measure.load_change_figures(measure.Run(synthetic(240, codes, vout, above=above, load=load, step_at=step)))
        self.assertAlmostEqual(figures["vout_max"], 1.75, delta=1e-6)
        self.assertAlmostEqual(figures["vout_min"], 1.2, delta=1e-6)
        self.assertEqual(figures["recovery_cycles"], 93)

    def test_wake_up_collapse(self):
        step, load = self.load(0.2e-3, 1e-3)
        vout = lambda t: 1.2 if t < step + 25e-9 else 0.4 if t < step + 50e-6 else 1.18
        codes = lambda k: 22 if k <= 60 else min(22 + (k - 60), 117)
        below = lambda k: 60 < k <= 155
        figures = measure.load_change_figures(measure.Run(synthetic(240, codes, vout, below=below, load=load, step_at=step)))
        self.assertAlmostEqual(figures["vout_min"], 0.4, delta=1e-6)
        # the highest VOUT from the step on is the level the step starts from
        self.assertAlmostEqual(figures["vout_max"], 1.2, delta=1e-6)
        self.assertEqual(figures["recovery_cycles"], 96)

    def test_bench_timing_settled_and_missed(self):
        # change 20 cycles after the release, hard end 80 cycles after the change
        step, load = cycle_start(20) + 0.7e-6, None
        end = cycle_start(100) + 0.5e-6
        vout = lambda t: 1.2 if t < step + 25e-9 or t > step + 30e-6 else 0.9
        codes = lambda k: 40 if k <= 20 else min(40 + 3 * (k - 20), 187)
        below = lambda k: 20 < k <= 69
        waves = synthetic(90, codes, vout, below=below, step_at=step, end_at=end)
        figures = measure.load_change_figures(measure.Run(waves))
        self.assertEqual(figures["recovery_cycles"], 50)
        self.assertAlmostEqual(figures["vout_min"], 0.9, delta=1e-6)
        # the same loop still stepping at the hard end reads as the whole 80 cycles
        below = lambda k: k > 20
        codes = lambda k: 40 if k <= 20 else 40 + (k - 20)
        waves = synthetic(100, codes, vout, below=below, step_at=step, end_at=end)
        self.assertEqual(measure.load_change_figures(measure.Run(waves))["recovery_cycles"], 80)
        # and stopped ten cycles short of the hard end it fails
        waves = synthetic(90, codes, vout, below=below, step_at=step, end_at=end)
        with self.assertRaises(measure.MeasureError):
            measure.load_change_figures(measure.Run(waves))

    def test_loop_not_frozen_before_the_change_fails(self):
        step, load = self.load(0.2e-3, 1e-3)
        codes = lambda k: 22 + (k % 2 if k <= 60 else 0)
        with self.assertRaises(measure.MeasureError):
            measure.load_change_figures(measure.Run(synthetic(240, codes, lambda t: 1.2, step_at=step)))


UP = cycle_start(50) + 0.2e-6
DOWN = cycle_start(130) + 0.2e-6


def ramp(moment, start, length):
    return min(max((moment - start) / length, 0), 1)


def supply(t):
    return 1.71 + 0.18 * ramp(t, UP, 1e-6) - 0.18 * ramp(t, DOWN, 1e-6)


def supply_codes(k):
    return 100 if k <= 50 else max(100 - (k - 50), 80) if k <= 130 else min(80 + (k - 130), 95)


def supply_vout(t):
    """1.22 V, up 180 mV with VIN and back to 1.23 V by cycle 68, then down 170 mV and back by cycle 144."""
    if t < DOWN:
        return 1.22 + 0.18 * ramp(t, UP, 1e-6) - 0.17 * ramp(t, UP + 1e-6, cycle_start(68) - UP - 1e-6)
    return 1.23 - 0.17 * ramp(t, DOWN, 1e-6) + 0.15 * ramp(t, DOWN + 1e-6, cycle_start(144) - DOWN - 1e-6)


def supply_run(vout=supply_vout, vin=supply, codes=supply_codes, marks=None, end_at=0):
    waves = synthetic(
        210,
        codes,
        vout,
        above=lambda k: 50 < k <= 70,
        below=lambda k: 130 < k <= 145,
        vin=vin,
        marks={"up_at": UP, "down_at": DOWN} if marks is None else marks,
        end_at=end_at,
    )
    return measure.supply_step_figures(measure.Run(waves))


class SupplyStepTest(unittest.TestCase):
    def test_excursions_and_cycles(self):
        figures = supply_run()
        self.assertAlmostEqual(figures["vin_low"], 1.71, delta=1e-6)
        self.assertAlmostEqual(figures["vin_high"], 1.89, delta=1e-6)
        self.assertAlmostEqual(figures["vin_max"], 1.89, delta=1e-6)
        self.assertEqual(figures["code_low"], 100)
        self.assertEqual(figures["code_high"], 80)
        self.assertAlmostEqual(figures["vout_peak"], 1.40, delta=1e-6)
        self.assertAlmostEqual(figures["vout_dip"], 1.06, delta=1e-6)
        self.assertAlmostEqual(figures["rise_mv"], 180, delta=0.01)
        self.assertAlmostEqual(figures["fall_mv"], 170, delta=0.01)
        self.assertEqual(figures["up_cycles"], 21)
        self.assertEqual(figures["down_cycles"], 16)

    def test_highest_peak_and_lowest_dip_in_both_orders(self):
        def spikes(first, second):
            def vout(t):
                if abs(t - cycle_start(90)) < 1e-7:
                    return first
                if abs(t - cycle_start(110)) < 1e-7:
                    return second
                if abs(t - cycle_start(170)) < 1e-7:
                    return first - 0.4
                if abs(t - cycle_start(190)) < 1e-7:
                    return second - 0.4
                return supply_vout(t)
            return vout

        for first, second in ((1.45, 1.5), (1.5, 1.45)):
            figures = supply_run(vout=spikes(first, second))
            self.assertAlmostEqual(figures["vout_peak"], 1.5, delta=1e-6)
            self.assertAlmostEqual(figures["vout_dip"], 1.05, delta=1e-6)
            self.assertAlmostEqual(figures["rise_mv"], 280, delta=0.01)
            self.assertAlmostEqual(figures["fall_mv"], 180, delta=0.01)

    def test_each_edge_keeps_its_own_extreme(self):
        # a dip before the down step and a peak after it belong to no edge's figure
        def vout(t):
            if abs(t - cycle_start(100)) < 1e-7:
                return 1.0
            if abs(t - cycle_start(180)) < 1e-7:
                return 1.45
            return supply_vout(t)

        figures = supply_run(vout=vout)
        self.assertAlmostEqual(figures["vout_peak"], 1.40, delta=1e-6)
        self.assertAlmostEqual(figures["vout_dip"], 1.06, delta=1e-6)

    def test_highest_vin_anywhere_in_the_run(self):
        for moment, peak in ((cycle_start(10), 2.01), (cycle_start(100), 2.19), (cycle_start(200), 2.01)):
            figures = supply_run(vin=lambda t: supply(t) + (0.3 if abs(t - moment) < 1e-7 else 0))
            self.assertAlmostEqual(figures["vin_max"], peak, delta=1e-6)

    def test_step_that_goes_down_first_fails(self):
        with self.assertRaises(measure.MeasureError):
            supply_run(vin=lambda t: 3.6 - supply(t))

    def test_no_step_or_no_return_fails(self):
        for vin in (lambda t: 1.71, lambda t: 1.71 + 0.18 * ramp(t, UP, 1e-6), lambda t: 1.71 - 0.18 * ramp(t, DOWN, 1e-6)):
            with self.assertRaises(measure.MeasureError):
                supply_run(vin=vin)

    def test_swapped_or_missing_edge_times_fail(self):
        for marks in ({"up_at": DOWN, "down_at": UP}, {"up_at": UP}, {"down_at": DOWN}, {"up_at": UP, "down_at": 1.0}):
            with self.assertRaises(measure.MeasureError):
                supply_run(marks=marks)

    def test_loop_moving_before_the_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            supply_run(codes=lambda k: supply_codes(k) + (k % 2 if k <= 50 else 0))

    def test_never_refrozen_gives_the_segment_length(self):
        figures = supply_run(codes=lambda k: supply_codes(k) if k <= 130 else 95 + k % 2)
        self.assertEqual(figures["up_cycles"], 21)
        self.assertEqual(figures["down_cycles"], 80)

    def test_run_cut_short_after_the_return_fails(self):
        end = cycle_start(250)
        with self.assertRaises(measure.MeasureError):
            supply_run(codes=lambda k: supply_codes(k) if k <= 130 else 95 + k % 2, end_at=end)
        # settled in 16 cycles, so a run that stopped early still reads
        self.assertEqual(supply_run(end_at=end)["down_cycles"], 16)

    def test_bench_timing(self):
        # up 20 cycles after the release, down 40 cycles later, early end once settled
        up, down = cycle_start(20) + 0.2e-6, cycle_start(60) + 0.2e-6

        def vin(t):
            return 1.71 + 0.18 * ramp(t, up, 1e-6) - 0.18 * ramp(t, down, 1e-6)

        def vout(t):
            return 1.225 + 0.18 * ramp(t, up, 1e-6) - 0.18 * ramp(t, down, 1e-6) - 0.18 * ramp(t, up + 1e-6, 7e-6) + 0.18 * ramp(t, down + 1e-6, 6e-6)

        def codes(k):
            return 104 - min(max(k - 20, 0), 8) + min(max(k - 60, 0), 7)

        waves = synthetic(88, codes, vout, above=lambda k: 20 < k <= 28, below=lambda k: 60 < k <= 67, vin=vin,
                          marks={"up_at": up, "down_at": down}, end_at=cycle_start(100) + 0.5e-6)
        figures = measure.supply_step_figures(measure.Run(waves))
        self.assertAlmostEqual(figures["vin_low"], 1.71, delta=1e-6)
        self.assertAlmostEqual(figures["vin_high"], 1.89, delta=1e-6)
        self.assertEqual((figures["code_low"], figures["code_high"]), (104, 96))
        self.assertEqual((figures["up_cycles"], figures["down_cycles"]), (9, 8))


class LightHoldTest(unittest.TestCase):
    def test_frozen_after_a_slow_approach(self):
        # FINE counts down by one a cycle until the falling edge of cycle 59,
        # which edge 60 reads, and the run ends 40 cycles after that, as the
        # deck's early end leaves it
        fine = lambda k: 100 - min(k, 59)
        waves = synthetic(100, lambda k: 0, lambda t: 1.2, fine=fine, above=lambda k: k < 59)
        figures = measure.light_hold_figures(measure.Run(waves))
        self.assertEqual((figures["regulating"], figures["code_changes"], figures["cycles"]), (1, 0, 100))
        self.assertEqual(figures["settle_cycles"], 60)
        self.assertEqual((figures["code"], figures["whole_code"]), (0, 41))

    def test_fine_bits_moving_in_the_last_40_cycles(self):
        for first, second in ((40, 41), (41, 40)):
            waves = synthetic(100, lambda k: 0, lambda t: 1.2, fine=lambda k: first if k % 2 else second)
            figures = measure.light_hold_figures(measure.Run(waves))
            self.assertEqual(figures["regulating"], 0)
            self.assertEqual(figures["code_changes"], 40)
            self.assertEqual(figures["whole_code"], 41)

    def test_short_or_unmarked_runs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.light_hold_figures(measure.Run(synthetic(30, lambda k: 0, lambda t: 1.2, end_at=200e-6)))
        with self.assertRaises(measure.MeasureError):
            measure.light_hold_figures(measure.Run(synthetic(100, lambda k: 0, lambda t: 1.2, end_at=None)))


class StartupTest(unittest.TestCase):
    def test_settle_and_peak(self):
        def vout(t):
            return min(1.0 + 0.01 * max(t - RELEASE, 0) / PERIOD, 1.21) + (0.05 if abs(t - cycle_start(40)) < 1e-7 else 0)

        codes = lambda k: 16 + min(k, 30)
        below = lambda k: k <= 30
        figures = measure.startup_figures(measure.Run(synthetic(300, codes, vout, below=below)))
        self.assertEqual(figures["settle_cycles"], 41)
        self.assertAlmostEqual(figures["vout_peak"], 1.26, delta=1e-6)

    def test_settles_when_the_code_freezes(self):
        vout = lambda t: min(1.0 + 0.01 * max(t - RELEASE, 0) / PERIOD, 1.21)
        figures = measure.startup_figures(measure.Run(synthetic(300, lambda k: 16 + min(k, 30), vout, below=lambda k: k <= 30)))
        self.assertEqual(figures["settle_cycles"], 31)
        self.assertAlmostEqual(figures["vout_peak"], 1.21, delta=1e-6)

    def test_overshoot_out_of_band_delays_settling(self):
        vout = lambda t: 1.3 if t < cycle_start(60) else 1.2
        figures = measure.startup_figures(measure.Run(synthetic(300, lambda k: 50, vout)))
        self.assertEqual(figures["settle_cycles"], 60)


class InputTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_garbled_files_fail(self):
        header = " ".join(measure.NEEDED)
        good = " ".join(["0"] * len(measure.NEEDED))
        for text in ("", "garbage\n1 2\n3 4\n", f"{header}\n{good}\n{good}\n1 2 3\n", f"{header}\n{good}\n{good}\n{good.replace('0', 'x', 1)}\n"):
            with self.assertRaises(measure.MeasureError):
                measure.read_waveforms(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waveforms("/nonexistent/hold.dat")

    def test_missing_column_fails(self):
        waves = synthetic(10, lambda k: 5, lambda t: 1.2)
        del waves["xldo.below"]
        with self.assertRaises(measure.MeasureError):
            measure.Run(waves)

    def test_vout_outside_the_rails_fails(self):
        for level in (-0.31, VDD + 0.31):
            waves = synthetic(200, lambda k: 5, lambda t: level if t < RELEASE else 1.2)
            with self.assertRaises(measure.MeasureError):
                measure.Run(waves)
        for level in (-0.29, VDD + 0.29):
            measure.Run(synthetic(200, lambda k: 5, lambda t: level if t < RELEASE else 1.2))

    def test_time_step_across_a_clock_edge_fails(self):
        # the samples within 100 ns of the rising edge of cycle 50 removed
        waves = synthetic(100, lambda k: 9, lambda t: 1.2)
        edge = cycle_start(50)
        kept = [index for index, moment in enumerate(waves["time"]) if not edge - 1e-7 < moment < edge + 1e-7]
        thinned = {name: [values[index] for index in kept] for name, values in waves.items()}
        with self.assertRaises(measure.MeasureError):
            measure.Run(thinned)
        measure.Run(waves)

    def test_no_release_fails(self):
        waves = synthetic(10, lambda k: 5, lambda t: 1.2)
        waves["rst_n"] = [0.0] * len(waves["time"])
        with self.assertRaises(measure.MeasureError):
            measure.Run(waves)

    def test_supply_step_file_without_its_return_time_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(os.rmdir, folder)
        path = os.path.join(folder, "supply_step.dat")
        self.addCleanup(os.unlink, path)
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
        for marks in ({"up_at": UP, "down_at": DOWN}, {"up_at": UP}):
            waves = synthetic(210, supply_codes, supply_vout, vin=supply, marks=marks)
            with open(path, "w") as file:
                file.write(" ".join(waves) + "\n")
                for row in zip(*waves.values()):
                    file.write(" ".join(f"{value:.7e}" for value in row) + "\n")
            done = subprocess.run([sys.executable, script, "supply_step"], env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True, text=True)
            if "down_at" in marks:
                self.assertEqual(done.returncode, 0, done.stderr)
                self.assertIn("up_cycles = 21", done.stdout)
            else:
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")
                self.assertIn("down_at", done.stderr)

    def test_command_exits_non_zero_without_data(self):
        folder = tempfile.mkdtemp()
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
        done = subprocess.run([sys.executable, script, "hold"], env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
