"""Known-answer tests of the behavioural model and its bench, model/."""

import json
import math
import os
import subprocess
import sys
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import rules  # noqa: E402
import ldo_model as model  # noqa: E402
import scenarios  # noqa: E402

VIN = 1.8
UNIT = 88e3
CAPACITANCE = 200e-12
NO_DIVIDER = 1e15


FINE = 2 ** model.ARRAY_FINE_BITS
NEVER = (20.0, -20.0)


def ideal_unit(resistance=UNIT, vin=VIN):
    """A unit that is a plain resistor from VIN, with no leakage when off."""
    vout = np.linspace(0, vin, 361)
    return model.PassUnit(vout, (vin - vout) / resistance, np.zeros_like(vout))


def comparator(trip, sigma=1e-3, noise=0.2e-3, tap_tau=90e-9, preamp_tau=140e-9):
    return model.Comparator(trip, sigma, noise, tap_tau, preamp_tau)


def ideal_ldo(upper=model.THRESHOLD_UPPER, lower=model.THRESHOLD_LOWER, divider=NO_DIVIDER, outer=None, **details):
    """An LDO of ideal units and fine bits. The outer pair sits at the
    divider's outer taps unless outer gives its two trip points."""
    found = model.Ldo(ideal_unit(), divider, VIN, comparator(upper, **details), comparator(lower, **details), CAPACITANCE)
    if outer is not None:
        found = replace(found, outer_upper=comparator(outer[0], **details), outer_lower=comparator(outer[1], **details))
    return found


class IdealArrayTest(unittest.TestCase):
    def test_vout_of_an_ideal_resistive_array(self):
        # VOUT = VIN - I R 128 / K: 0.5 mA through 88 kohm units needs 73.33
        # units for 1.2 V, K = 9386.7, of which 9387 lies nearer (1.200021 V)
        ldo = ideal_ldo()
        self.assertEqual(ldo.operating_code(0.5e-3), 9387)
        self.assertAlmostEqual(float(ldo.vout(72 * FINE, 0.5e-3)), 1.8 - 44 / 72, delta=1e-9)
        self.assertAlmostEqual(float(ldo.vout(72 * FINE + 64, 0.5e-3)), 1.8 - 44 / 72.5, delta=1e-9)
        self.assertAlmostEqual(ldo.step(0.5e-3, 9386) * 1e6, 44 * FINE * (1 / 9386 - 1 / 9387) * 1e6, delta=1e-3)
        self.assertAlmostEqual(ldo.step(0.5e-3, 72 * FINE, FINE) * 1e3, (44 / 72 - 44 / 73) * 1e3, delta=1e-6)

    def test_fine_bits_and_coarse_units_add(self):
        # K = 5 x 128 + 85 turns on five units and fine bits 0, 2, 4 and 6
        ldo = ideal_ldo()
        self.assertAlmostEqual(float(ldo.array_current(5 * FINE + 85, 1.2)), (5 + 85 / 128) * 0.6 / UNIT, delta=1e-15)
        self.assertEqual(float(ldo.array_current(0, 1.2)), 0.0)

    def test_divider_current_lowers_vout(self):
        # G (VIN - V) = I + V / Rd, solved for V
        ldo = ideal_ldo(divider=800e3)
        conductance = 9387 / FINE / UNIT
        expected = (conductance * VIN - 0.5e-3) / (conductance + 1 / 800e3)
        self.assertAlmostEqual(float(ldo.vout(9387, 0.5e-3)), expected, delta=1e-9)

    def test_output_resistance_of_the_units_on(self):
        ldo = ideal_ldo()
        self.assertAlmostEqual(ldo.output_resistance(9387, 0.5e-3), UNIT * FINE / 9387, delta=0.01)

    def test_unit_with_leakage_when_off(self):
        # 247 units off and seven fine bits off, the ideal bits leaking their share
        vout = np.linspace(0, VIN, 361)
        unit = model.PassUnit(vout, (VIN - vout) / UNIT, np.full_like(vout, 1e-9))
        ldo = model.Ldo(unit, NO_DIVIDER, VIN, comparator(1.23), comparator(1.17))
        self.assertAlmostEqual(float(ldo.array_current(9 * FINE, 1.2)), 9 * 0.6 / UNIT + 247e-9 + 127 / 128 * 1e-9, delta=1e-15)

    def test_fine_tables_of_their_own(self):
        # bit 6 carrying 0.6 of a unit instead of 0.5 moves K = 64 to 0.6 units
        vout = np.linspace(0, VIN, 361)
        fine = [ideal_unit(UNIT * 2 ** (7 - bit)) for bit in range(7)]
        fine[6] = ideal_unit(UNIT / 0.6)
        ldo = model.Ldo(ideal_unit(), NO_DIVIDER, VIN, comparator(1.23), comparator(1.17), CAPACITANCE, fine=fine)
        self.assertAlmostEqual(float(ldo.array_current(64, 1.2)), 0.6 * 0.6 / UNIT, delta=1e-15)
        self.assertAlmostEqual(float(ldo.array_current(63, 1.2)), 63 / 128 * 0.6 / UNIT, delta=1e-15)
        with self.assertRaises(model.ModelError):
            model.Ldo(ideal_unit(), NO_DIVIDER, VIN, comparator(1.23), comparator(1.17), fine=fine[:6])
        # Across a coarse boundary K = 128 n - 1 to 128 n the array then gains
        # 1 - 0.6 - 63 / 128 units, a step down where a fine step is 1 / 128
        self.assertLess(ldo.boundary_step(0.5e-3), -10 * ldo.step(0.5e-3))
        self.assertAlmostEqual(ideal_ldo().boundary_step(0.5e-3), 0.0, delta=1e-7)

    def test_outer_pair_at_the_outer_taps(self):
        ldo = ideal_ldo(upper=1.2308, lower=1.1707)
        self.assertAlmostEqual(ldo.outer_upper.trip, 1.2308 * 39 / 37, delta=1e-12)
        self.assertAlmostEqual(ldo.outer_lower.trip, 1.1707 * 41 / 43, delta=1e-12)
        self.assertEqual(ldo.outer_upper.sigma, ldo.upper.sigma)


class DroopTest(unittest.TestCase):
    def test_droop_of_an_rc(self):
        # 0.1 mA into 1.38 kohm and 200 pF for 1 us: 138 mV (1 - exp(-1 / 0.276))
        self.assertAlmostEqual(model.rc_droop(0.1e-3, 1.38e3, 200e-12, 1e-6) * 1e3, 134.3158, delta=1e-3)

    def test_loop_integrates_the_rc_between_edges(self):
        # Trip points far outside the rails freeze the code at PRESET 72, 72.5
        # units, so VOUT after a sharp load step follows their RC.
        ldo = ideal_ldo(upper=10.0, lower=-10.0)
        scenario = model.Scenario(preset=72, load=0.5e-3, load_step=0.1e-3, step_time=20.0e-6, step_edge=1e-12, stop=25e-6)
        trace = model.run(ldo, scenario)
        self.assertTrue(np.all(trace.codes[2:] == 72 * FINE + 64))
        self.assertTrue(np.all(trace.coarse[2:] == 72))
        resistance = UNIT / 72.5
        before = VIN - 0.5e-3 * resistance
        for elapsed in (0.1e-6, 0.3e-6, 1e-6):
            expected = before - model.rc_droop(0.1e-3, resistance, CAPACITANCE, elapsed)
            measured = np.interp(scenario.step_time + elapsed, trace.time, trace.vout)
            self.assertAlmostEqual(measured, expected, delta=0.2e-3)


class LoopTimingTest(unittest.TestCase):
    def codes(self, preset, upper, lower, outer=NEVER, cycles=6, rule=model.FIRST_CUT):
        ldo = ideal_ldo(upper=upper, lower=lower, outer=outer)
        return model.run(ldo, model.Scenario(preset=preset, load=0.5e-3, stop=(cycles + 2.2) * 1e-6), rule)

    def test_preset_on_two_falling_edges_then_a_step_a_cycle(self):
        # Release at 2.2 us, rising edges at whole microseconds. PRESET 20 (K
        # 2624) loads at 2.5 and 3.5 us, and the decision of 4 us moves the
        # code at 4.5 us by 2624 >> 8 = 10. K over 2048 waits no cycle, so the
        # third equal decision steps by 2644 >> 4 = 165 and the next by 175.
        trace = self.codes(20, 10.0, 9.0)
        np.testing.assert_allclose(trace.edges, [3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6])
        self.assertEqual(trace.codes.tolist(), [2624, 2624, 2634, 2644, 2809, 2984])
        self.assertTrue(trace.below.all())

    def test_waits_after_steps_under_2048(self):
        # PRESET 5 is K 704, whose leading bit 512 gives a wait of
        # ceil(2000 / 512) - 1 = 3 cycles after each step of 704 >> 8 = 2
        trace = self.codes(5, 10.0, 9.0, cycles=12)
        self.assertEqual(trace.codes.tolist(), [704, 704, 706, 706, 706, 706, 708, 708, 708, 708, 752, 752])

    def test_below_the_outer_window_a_step_every_cycle(self):
        # K 704 steps by 704 >> 4 = 44 with no wait; from PRESET 40 (K 5184,
        # over 4096) by an eighth
        self.assertEqual(self.codes(5, 10.0, 9.0, outer=(20.0, 9.0)).codes.tolist(), [704, 704, 748, 794, 843, 895])
        self.assertEqual(self.codes(40, 10.0, 9.0, outer=(20.0, 9.0)).codes.tolist()[:4], [5184, 5184, 5832, 6561])

    def test_above_the_outer_window_steps_with_waits(self):
        # K 704 down by 44 to 660 (leading bit 512, three cycles' wait)
        self.assertEqual(self.codes(5, -9.0, -10.0, outer=(-9.0, -20.0), cycles=8).codes.tolist(),
                         [704, 704, 660, 660, 660, 660, 619, 619])

    def test_above_steps_down_and_below_steps_up(self):
        cases = ((-10.0, -11.0, -1), (11.0, 10.0, +1))
        for upper, lower, direction in cases:
            trace = self.codes(100, upper, lower, cycles=10)
            self.assertTrue(np.all(np.diff(trace.codes[1:]) * direction > 0))

    def test_code_saturates_at_both_ends(self):
        for preset, upper, lower, end in ((255, 11.0, 10.0, 32767), (0, -10.0, -11.0, 0), (250, 11.0, 10.0, 32767)):
            trace = self.codes(preset, upper, lower, cycles=60, rule=model.StepRule(waits="none", slow_shift=8))
            self.assertEqual(trace.codes[-1], end)
            self.assertTrue(np.all(np.diff(trace.codes) * (end - trace.codes[0]) >= 0))

    def test_edge_at_the_release_is_the_first_cycle(self):
        scenario = model.Scenario(preset=16, load=0.2e-3, release=30e-6, clock_start=25e-6, stop=33.2e-6)
        trace = model.run(ideal_ldo(), scenario)
        self.assertAlmostEqual(trace.edges[0], 30e-6, delta=1e-12)
        self.assertEqual(trace.codes[:3].tolist(), [0, 2112, 2112])

    def test_loop_holds_inside_the_window(self):
        trace = model.run(ideal_ldo(tap_tau=1e-12, preamp_tau=1e-12), model.Scenario(preset=60, load=0.5e-3, stop=60.2e-6))
        self.assertTrue(trace.frozen(len(trace.edges) - 20, len(trace.edges)))
        level = float(np.interp(trace.edges[-1], trace.time, trace.vout))
        self.assertTrue(model.THRESHOLD_LOWER < level < model.THRESHOLD_UPPER)


class SettledTest(unittest.TestCase):
    @staticmethod
    def trace(codes, vout):
        edges = np.arange(1, len(codes) + 1) * 1e-6
        time = np.arange(0, len(codes) * 1e-6 + 1e-9, 0.1e-6)
        steps = np.diff(codes, append=codes[-1]) != 0
        return model.Trace(time, np.full_like(time, vout), edges, np.array(codes), steps, np.zeros(len(codes), bool))

    def test_first_frozen_cycle(self):
        trace = self.trace([10 + min(k, 9) for k in range(40)], 1.2)
        self.assertEqual(trace.settled_from(0), 10)

    def test_too_few_frozen_cycles_count_the_whole_run(self):
        trace = self.trace([10 + min(k, 25) for k in range(40)], 1.2)
        self.assertEqual(trace.settled_from(0), 40)

    def test_edge_a_rounding_error_past_the_end(self):
        trace = self.trace([10] * 40, 1.2)
        self.assertEqual(len(trace.between(trace.time[-1] - 1e-6, trace.time[-1] + 1e-18)), 11)
        with self.assertRaises(model.ModelError):
            trace.between(trace.time[-1] - 1e-6, trace.time[-1] + 1e-9)

    def test_vout_outside_the_band_is_not_settled(self):
        trace = self.trace([10] * 40, 1.26)
        self.assertEqual(trace.settled_from(0), 40)


class WorstPickTest(unittest.TestCase):
    def test_noise_is_the_larger_in_both_orders(self):
        for upper, lower in ((0.2e-3, 0.3e-3), (0.3e-3, 0.2e-3)):
            ldo = model.Ldo(ideal_unit(), NO_DIVIDER, VIN, comparator(1.23, noise=upper), comparator(1.17, noise=lower))
            self.assertEqual(ldo.noise, 0.3e-3)

    def test_rest_distance_to_the_nearer_trip_point(self):
        ldo = ideal_ldo(upper=1.23, lower=1.17)
        self.assertAlmostEqual(ldo.rest_distance(1.172), 2e-3, delta=1e-12)
        self.assertAlmostEqual(ldo.rest_distance(1.227), 3e-3, delta=1e-12)
        self.assertAlmostEqual(ldo.rest_distance(1.235), -5e-3, delta=1e-12)

    def test_hold_margin_takes_the_largest_step_in_any_order(self):
        # Window 60 mV less 3 x (1 + 2) mV of offsets less the largest small
        # step near the window. At 0.2 mA the codes from 20 mV under the lower
        # trip point (1.15 V) to the upper one run from K = 3466 to 3911, and
        # VOUT = VIN - 17.6 x 128 / K. The small step K >> 8 grows from 13 to
        # 14 at K = 3584, where it moves VOUT most, by 17.6 x 128 x 14 /
        # (3584 x 3598). At 1 mA the same holds at K = 17408, where the step
        # grows to 68, and that step is the largest of the three loads.
        ldo = model.Ldo(ideal_unit(), NO_DIVIDER, VIN, comparator(1.17 + 0.06, sigma=1e-3), comparator(1.17, sigma=2e-3))
        rule = model.FIRST_CUT
        self.assertAlmostEqual(ldo.hold_step(0.2e-3, rule), 17.6 * 128 * 14 / (3584 * 3598), delta=1e-9)
        step = 88 * 128 * 68 / (17408 * 17476)
        self.assertAlmostEqual(ldo.hold_step(1e-3, rule), step, delta=1e-9)
        expected = 0.06 - 9e-3 - step
        self.assertAlmostEqual(ldo.hold_margin([0.2e-3, 0.5e-3, 1e-3], rule), expected, delta=1e-9)
        self.assertAlmostEqual(ldo.hold_margin([1e-3, 0.5e-3, 0.2e-3], rule), expected, delta=1e-9)
        swapped = model.Ldo(ideal_unit(), NO_DIVIDER, VIN, comparator(1.23, sigma=2e-3), comparator(1.17, sigma=1e-3))
        self.assertAlmostEqual(swapped.hold_margin([1e-3, 0.2e-3], rule), expected, delta=1e-9)

    def test_nearest_code_from_either_side(self):
        below = bench.nearest_step({40: 1.180, 41: 1.1990, 42: 1.2150, 43: 1.228})
        self.assertEqual((below["code"], round(below["step"], 6)), (41, 0.016))
        above = bench.nearest_step({40: 1.180, 41: 1.1850, 42: 1.2010, 43: 1.228})
        self.assertEqual((above["code"], round(above["step"], 6)), (42, 0.027))

    def test_comparator_figures_pick_the_weaker_in_both_orders(self):
        strong = {"gain": 9.0, "preamp_pole": 1.3e6, "tap_delay": 90e-9, "preamp_delay": 130e-9}
        weak = {"gain": 7.0, "preamp_pole": 1.1e6, "tap_delay": 95e-9, "preamp_delay": 150e-9}
        for upper, lower in ((strong, weak), (weak, strong)):
            figures = bench.comparator_figures({"upper": upper, "lower": lower})
            self.assertEqual(figures["preamp_gain"], 7.0)
            self.assertAlmostEqual(figures["preamp_pole_ns"], 144.686, delta=1e-3)
            self.assertAlmostEqual(figures["input_delay_ns"], 245.0, delta=1e-9)

    def test_noise_step_probability(self):
        self.assertAlmostEqual(model.noise_step_probability(1e-3, 0.5e-3), 0.0227501, delta=1e-7)
        self.assertAlmostEqual(model.noise_step_probability(0.0, 0.5e-3), 0.5, delta=1e-12)
        self.assertLess(model.noise_step_probability(3e-3, 0.2e-3), 1e-40)


class SimulatorOutputTest(unittest.TestCase):
    def test_printed_values(self):
        values = bench.printed("x = 1\nupper_ratio = 4.875e-01\n", ["upper_ratio"])
        self.assertEqual(values, {"upper_ratio": 0.4875})

    def test_missing_twice_printed_or_not_finite_values_fail(self):
        for log in ("lower_ratio = 0.5\n", "upper_ratio = 0.48\nupper_ratio = 0.49\n", "upper_ratio = nan\n", "upper_ratio = 0.4.8\n"):
            with self.assertRaises(bench.BenchError, msg=log):
                bench.printed(log, ["upper_ratio"])

    def test_pause_after_gmin_stepping_is_no_failure(self):
        log = (CASES / "ngspice_paused_after_gmin_stepping.log").read_text()
        self.assertEqual(bench.failures(log), [])
        self.assertAlmostEqual(bench.printed(log, ["upper_trip"])["upper_trip"], 1.2367853776, delta=1e-10)

    def test_failed_analyses_are_found(self):
        for name in ("ngspice_timestep_too_small.log", "ngspice_iterations_at_operating_point.log"):
            self.assertTrue(bench.failures((CASES / name).read_text()), name)

    def test_pass_unit_table(self):
        table = bench.read_table(CASES / "pass_unit_tt.dat", 3)
        unit = model.PassUnit(table[:, 0], table[:, 1], table[:, 2])
        self.assertEqual(table.shape, (361, 3))
        self.assertAlmostEqual((1.8 - 1.2) / float(unit.on(1.2)) / 1e3, 89.26, delta=0.01)

    def test_garbled_truncated_or_missing_tables_fail(self):
        for name, columns in (("pass_unit_garbled.dat", 3), ("pass_unit_truncated.dat", 3), ("pass_unit_tt.dat", 5), ("absent.dat", 3)):
            with self.assertRaises(bench.BenchError, msg=name):
                bench.read_table(CASES / name, columns)

    def test_pass_unit_rejects_a_falling_vout_axis(self):
        table = bench.read_table(CASES / "pass_unit_tt.dat", 3)[::-1]
        with self.assertRaises(model.ModelError):
            model.PassUnit(table[:, 0], table[:, 1], table[:, 2])

    def test_mismatch_header(self):
        header = (CASES / "header_tt.spice").read_text()
        seeded = bench.mismatch_header(header, 4)
        self.assertIn(".param MC_MM_SWITCH=1\n", seeded)
        self.assertIn(".option seed=4 ", seeded)
        self.assertEqual(seeded.count("\n"), header.count("\n"))
        with self.assertRaises(bench.BenchError):
            bench.mismatch_header(header.replace("MC_MM_SWITCH", "MC_PR_OTHER"), 4)

    def test_group_delay_and_pole_of_one_time_constant(self):
        frequency = np.logspace(3, 10, 141)
        response = -8 / (1 + 2j * math.pi * frequency * 150e-9)
        self.assertAlmostEqual(bench.group_delay(frequency, response) * 1e9, 150.0, delta=0.1)
        self.assertAlmostEqual(1e9 / (2 * math.pi * bench.corner_pole(frequency, response)), 150.0, delta=1.0)


class StepRuleTest(unittest.TestCase):
    DECISIONS = {"u": (False, True, False, False), "d": (True, False, False, False), "h": (False, False, False, False),
                 "b": (True, True, False, False), "U": (False, True, False, True), "D": (True, False, True, False),
                 "B": (True, True, True, True), "o": (False, True, True, True)}

    def steps(self, code, decisions, rule=model.FIRST_CUT, wait=0):
        """Code, run, wait and step after each of a list of decisions: u, d and
        h for up, down and hold, b for both inner comparators, U and D from
        outside the outer window, B for all four and o for both outer ones
        with the lower inner one."""
        state, found = model.State(code, wait=wait), []
        for decision in decisions:
            state = model.accumulate(state, *self.DECISIONS[decision], rule)
            found.append((state.code, state.run, state.wait, state.size))
        return found

    def test_third_equal_decision_steps_by_a_sixteenth(self):
        # 10000 + 39 + 39, then 10078 >> 4 = 629, with the run held at 3
        self.assertEqual(self.steps(10000, "uuuu"), [(10039, 1, 0, 39), (10078, 2, 0, 39), (10707, 3, 0, 629), (11376, 3, 0, 669)])
        self.assertEqual(self.steps(10000, "ddd"), [(9961, 1, 0, -39), (9923, 2, 0, -38), (9303, 3, 0, -620)])

    def test_hold_clears_the_run(self):
        self.assertEqual([found[:2] for found in self.steps(10000, "uuhu")], [(10039, 1), (10078, 2), (10078, 0), (10117, 1)])

    def test_both_asserted_holds(self):
        for both in "bB":
            self.assertEqual(self.steps(10000, "uu" + both)[-1], (10078, 0, 0, 0))

    def test_both_outer_asserted_leave_the_inner_decision(self):
        self.assertEqual(self.steps(10000, "uuo")[-1], (10707, 3, 0, 629))

    def test_reversal_steps_small(self):
        self.assertEqual(self.steps(10000, "uuud")[-1], (10707 - 41, 1, 0, -41))

    def test_outer_decision_clears_the_run(self):
        # two small steps, an outer one of 10078 >> 3 = 1259, and the next
        # decision between the windows is a first one again
        self.assertEqual(self.steps(10000, "uuUu"), [(10039, 1, 0, 39), (10078, 2, 0, 39), (11337, 0, 0, 1259), (11381, 1, 0, 44)])

    def test_outer_step_sizes(self):
        # an eighth from 4096 on, a sixteenth under it, at least one
        self.assertEqual(self.steps(4096, "U")[0][3], 512)
        self.assertEqual(self.steps(4095, "U")[0][3], 255)
        self.assertEqual(self.steps(10, "U")[0][3], 1)
        self.assertEqual(self.steps(4096, "D")[0][3], -512)

    def test_waits_after_inner_and_outer_down_steps_only(self):
        # 600 - 2 = 598 and 600 - 37 = 563 lie over 512: ceil(2000 / 512) - 1 = 3
        self.assertEqual(self.steps(600, "d")[0], (598, 1, 3, -2))
        self.assertEqual(self.steps(600, "D")[0], (563, 0, 3, -37))
        self.assertEqual(self.steps(600, "U")[0], (637, 0, 0, 37))

    def test_a_wait_ignores_all_but_a_far_below_decision(self):
        self.assertEqual(self.steps(600, "uDdhb", wait=5), [(600, 0, 4, 0), (600, 0, 3, 0), (600, 0, 2, 0), (600, 0, 1, 0), (600, 0, 0, 0)])
        self.assertEqual(self.steps(600, "U", wait=5), [(637, 0, 0, 37)])

    def test_wait_lengths(self):
        rule = model.FIRST_CUT
        for code, wait in ((0, 1999), (1, 1999), (2, 999), (3, 999), (100, 31), (127, 31), (128, 15), (1024, 1), (2047, 1), (2048, 0), (32767, 0)):
            self.assertEqual(rule.wait(code), wait, code)
        chosen = model.DEFAULT_RULE
        for code, wait in ((1, 999), (100, 15), (128, 7), (1023, 1), (1024, 0)):
            self.assertEqual(chosen.wait(code), wait, code)
        exact = model.StepRule(waits="exact", c0=2000)
        self.assertEqual([exact.wait(code) for code in (1, 100, 1000, 2000)], [1999, 19, 1, 0])
        self.assertEqual(model.StepRule(waits="none").wait(1), 0)

    def test_clipped_at_both_ends_and_never_wrapped(self):
        self.assertEqual(self.steps(32760, "uuu")[-1][0], 32767)
        self.assertEqual(self.steps(32767, "u")[-1], (32767, 1, 0, 0))
        self.assertEqual(self.steps(32700, "U")[-1][0], 32767)
        self.assertEqual(self.steps(1, "ddd"), [(0, 1, 1999, -1), (0, 1, 1998, 0), (0, 1, 1997, 0)])
        self.assertEqual(self.steps(3, "D")[-1], (2, 0, 999, -1))

    def test_chosen_rule_steps_by_a_64th_first(self):
        self.assertEqual(self.steps(10000, "uuu", model.DEFAULT_RULE), [(10156, 1, 0, 156), (10314, 2, 0, 158), (10958, 3, 0, 644)])

    def test_l1_case_counts_outer_decisions_into_the_run(self):
        counted = model.StepRule(slow_shift=8, c0=2000, outer_in_run=True, outer_fast_from=0)
        self.assertEqual([found[1] for found in self.steps(2112, "UUUu", counted)], [1, 2, 3, 3])
        self.assertEqual(self.steps(2112, "U", counted)[0][3], 264)

    def test_fewer_fine_bits_scale_the_wait_and_the_eighths(self):
        rule = model.StepRule(fine_bits=6, c0=2000)
        self.assertEqual(rule.top, 16383)
        self.assertEqual(rule.preset(16), 16 * 64 + 32)
        self.assertEqual(rule.wait(1024), 0)
        self.assertEqual(rule.outer_size(2048), 256)

    def test_rule_without_meaning_fails(self):
        for details in ({"fast_after": 0}, {"c0": 0}, {"waits": "sometimes"}, {"fine_bits": 8}):
            with self.assertRaises(model.ModelError, msg=details):
                model.StepRule(**details)


def ideal_supply(resistance=UNIT):
    vout = np.linspace(0, 1.89, 379)
    units = [model.PassUnit(vout, (vin - vout) / resistance, np.zeros_like(vout)) for vin in (1.71, 1.89)]
    return model.SupplyUnits([1.71, 1.89], units)


def supplied_ldo(vin=1.8, upper=model.THRESHOLD_UPPER, lower=model.THRESHOLD_LOWER, **details):
    supply = ideal_supply()
    return model.Ldo(supply.at(vin), NO_DIVIDER, vin, comparator(upper, **details), comparator(lower, **details), CAPACITANCE, supply)


class SupplyTest(unittest.TestCase):
    def test_unit_current_linear_in_vin(self):
        supply = ideal_supply()
        for vin in (1.71, 1.75, 1.8, 1.89):
            self.assertAlmostEqual(float(supply.at(vin).on(1.2)), (vin - 1.2) / UNIT, delta=1e-12)

    def test_outside_the_tables_or_on_other_grids_fails(self):
        with self.assertRaises(model.ModelError):
            ideal_supply().at(1.95)
        vout = np.linspace(0, 1.89, 379)
        units = [model.PassUnit(vout, (1.71 - vout) / UNIT, np.zeros_like(vout)),
                 model.PassUnit(vout[:-1], (1.89 - vout[:-1]) / UNIT, np.zeros(378))]
        with self.assertRaises(model.ModelError):
            model.SupplyUnits([1.71, 1.89], units)
        with self.assertRaises(model.ModelError):
            model.SupplyUnits([1.89, 1.71], ideal_supply().units)

    def test_vin_of_a_supply_step(self):
        scenario = model.Scenario(preset=100, load=0.5e-3, stop=50e-6, vin=1.71, supply_step=0.18, supply_up=10e-6, supply_down=30e-6)
        for time, vin in ((9e-6, 1.71), (10.5e-6, 1.80), (20e-6, 1.89), (30.25e-6, 1.845), (40e-6, 1.71)):
            self.assertAlmostEqual(scenario.vin_at(time, 1.8), vin, delta=1e-12)
        self.assertEqual(model.Scenario(preset=1, load=0.5e-3, stop=1e-6).vin_at(5e-6, 1.8), 1.8)

    def test_load_ramp(self):
        scenario = model.Scenario(preset=1, load=0.2e-3, load_step=0.8e-3, step_time=10e-6, step_edge=40e-6, stop=1e-3)
        for time, load in ((5e-6, 0.2e-3), (20e-6, 0.4e-3), (50e-6, 1e-3), (90e-6, 1e-3)):
            self.assertAlmostEqual(scenario.load_at(time), load, delta=1e-12)

    def test_supply_step_raises_vout_of_a_frozen_code(self):
        # With the trip points outside the rails the code stays at PRESET, and
        # VOUT follows VIN through the 72.5 units that are on, less the load.
        ldo = supplied_ldo(upper=10.0, lower=-10.0)
        scenario = model.Scenario(preset=72, load=0.5e-3, stop=40e-6, vin=1.71, supply_step=0.18, supply_up=10e-6, supply_down=25e-6)
        trace = model.run(ldo, scenario)
        drop = 0.5e-3 * UNIT / 72.5
        for moment, vin in ((9.9e-6, 1.71), (24.9e-6, 1.89), (39.9e-6, 1.71)):
            self.assertAlmostEqual(float(np.interp(moment, trace.time, trace.vout)), vin - drop, delta=0.2e-3)

    def test_resting_code_max(self):
        # 1 mA through 88 kohm units at 1.71 V rests under 1.230769 V up to
        # 183.627 units, K = 23504 (1.230767 V)
        ldo = supplied_ldo(vin=1.71)
        self.assertEqual(scenarios.resting_code_max(ldo, 1e-3), 23504)

    def test_parameters_round_trip_and_garbled_ones_fail(self):
        ldo = supplied_ldo()
        again = model.from_parameters(json.loads(json.dumps(model.parameters(ldo))))
        self.assertEqual(again.upper, ldo.upper)
        self.assertAlmostEqual(float(again.unit.on(1.2)), float(ldo.unit.on(1.2)), delta=1e-15)
        for spoil in ("capacitance", "upper", "unit_on"):
            found = model.parameters(ldo)
            del found[spoil]
            with self.assertRaises(model.ModelError, msg=spoil):
                model.from_parameters(found)
        found = model.parameters(ldo)
        found["upper"]["trip"] = "1.23"
        with self.assertRaises(model.ModelError):
            model.from_parameters(found)


class SettledStretchTest(unittest.TestCase):
    def test_settled_before_a_later_event(self):
        # frozen from edge 3 to 30, then moving again from edge 30 on
        codes = [10, 11, 12] + [13] * 28 + [14 + k for k in range(10)]
        trace = SettledTest.trace(codes, 1.2)
        self.assertEqual(trace.settled_from(0, 30), 4)
        self.assertEqual(trace.settled_from(0), len(codes))
        self.assertTrue(trace.frozen(5, 30))
        self.assertFalse(trace.frozen(25, 35))


class LoopFiguresTest(unittest.TestCase):
    GROUPS = ("margins", "load_step", "startup", "load_changes", "light_changes", "supply_step", "hold", "light_hold", "low_supply_code")

    def figures(self, failing, failures):
        originals = {name: getattr(scenarios, name) for name in self.GROUPS}

        def group(name):
            def run(ldo, rule):
                if name == failing:
                    raise model.ModelError(f"the loop is not frozen before the {name}")
                return {f"{name}_figure": 1}
            return run

        for name in self.GROUPS:
            setattr(scenarios, name, group(name))
        try:
            return scenarios.figures(None, None, ramp=False, failures=failures,
                                     groups=[getattr(scenarios, name) for name in self.GROUPS])
        finally:
            for name, function in originals.items():
                setattr(scenarios, name, function)

    def test_group_that_cannot_be_judged_is_left_out(self):
        failures = []
        found = self.figures("supply_step", failures)
        self.assertNotIn("supply_step_figure", found)
        self.assertEqual(len(found), len(self.GROUPS) - 1)
        self.assertEqual(failures, ["the loop is not frozen before the supply_step"])

    def test_without_a_list_the_first_failure_raises(self):
        with self.assertRaises(model.ModelError):
            self.figures("hold", None)


class RampSearchTest(unittest.TestCase):
    def search(self, leaves):
        original = scenarios.leaves_band
        scenarios.leaves_band = lambda ldo, rule, ramp: leaves(ramp)
        try:
            return scenarios.slowest_ramp(None, None)
        finally:
            scenarios.leaves_band = original

    def test_threshold_found_within_the_bisection(self):
        self.assertAlmostEqual(self.search(lambda ramp: ramp < 37e-6) / 37e-6, 1, delta=0.003)

    def test_slowest_of_two_leaving_stretches(self):
        found = self.search(lambda ramp: ramp < 10e-6 or 90e-6 <= ramp < 150e-6)
        self.assertAlmostEqual(found / 150e-6, 1, delta=0.003)

    def test_no_or_every_ramp_leaving_fails(self):
        for leaves in (lambda ramp: False, lambda ramp: True):
            with self.assertRaises(model.ModelError):
                self.search(leaves)


class TripStatisticsTest(unittest.TestCase):
    def test_sigma_of_balance_and_latch(self):
        # balances: 30 points with a sigma of 3 mV about 1.232 V; trips: the
        # first eight plus 0.5 mV and a spread of sigma 1 mV, whose 90 % upper
        # bound is 1 mV sqrt(7 / 2.833107)
        balances = 1.232 + np.tile([-1.5, -0.5, 0.5, 1.5, 0.0, 0.0], 5)
        balances = 1.232 + (balances - 1.232) * 3e-3 / np.std(balances, ddof=1)
        spread = np.array([1, -1, 1, -1, 1, -1, 0, 0]) * math.sqrt(7 / 6) * 1e-3
        trips = balances[:8] + 0.5e-3 + spread
        found = bench.trip_statistics(balances, trips)
        self.assertAlmostEqual(found["balance_sigma"], 3e-3, delta=1e-12)
        self.assertAlmostEqual(found["latch_sigma"], 1e-3, delta=1e-12)
        self.assertAlmostEqual(found["latch_bound"], 1.571877e-3, delta=1e-8)
        self.assertAlmostEqual(found["sigma"], math.hypot(3e-3, 1.571877e-3), delta=1e-8)
        self.assertAlmostEqual(found["mean"], 1.232 + 0.5e-3, delta=1e-12)

    def test_trip_points_that_ignore_the_balance_fail(self):
        balances = 1.232 + 1e-3 * np.tile([-1.5, -0.5, 0.5, 1.5, 0.0, 0.0], 5)
        trips = 1.232 + 3e-3 * np.array([1.5, -1.5, 1.0, -1.0, -0.5, 0.5, 0.0, 0.3])
        with self.assertRaises(bench.BenchError):
            bench.trip_statistics(balances, trips)
        bench.trip_statistics(balances, balances[:8] + 0.2e-3 * np.array([1, -1, 1, -1, 1, -1, 0, 0]))

    def test_chi_square_quantiles(self):
        for probability, freedom, value in ((0.1, 4, 1.063623), (0.1, 7, 2.833107), (0.1, 29, 19.767744), (0.9, 7, 12.017037)):
            self.assertAlmostEqual(bench.chi_square_quantile(probability, freedom), value, delta=1e-5)

    def test_missing_or_not_finite_samples_fail(self):
        balances = np.linspace(1.228, 1.236, 30)
        for spoiled in ((balances[:29], balances[:8]), (balances, balances[:7]), (balances, np.append(balances[:7], np.nan))):
            with self.assertRaises(bench.BenchError):
                bench.trip_statistics(*spoiled)

    def test_pass_unit_tables_of_three_supplies(self):
        vout = np.linspace(0, 1.89, 379)
        table = np.vstack([np.column_stack([vout, (vin - vout) / UNIT, np.full_like(vout, 1e-10), np.full_like(vout, vin)])
                           for vin in (1.71, 1.80, 1.89)])
        supply = bench.supply_units(table)
        self.assertAlmostEqual(float(supply.at(1.8).on(1.2)), 0.6 / UNIT, delta=1e-15)
        swapped = table.copy()
        swapped[:379, 3] = 1.89
        for spoiled in (swapped, table[:-1], np.vstack([table[379:], table[:379]])):
            with self.assertRaises(bench.BenchError):
                bench.supply_units(spoiled)


class RulesTest(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for results in ({"tt": {"x": 1.0}, "ss_hot": {"x": 2.0}}, {"ss_hot": {"x": 2.0}, "tt": {"x": 1.0}}):
            self.assertEqual(rules.worst(results, "x", True), (2.0, "ss_hot"))
            self.assertEqual(rules.worst(results, "x", False), (1.0, "tt"))

    def test_worst_over_the_corners_that_give_it(self):
        results = {"tt": {"x": 1.0, "y": 5.0}, "tt narrow": {"x": 3.0}}
        self.assertEqual(rules.worst(results, "y", True), (5.0, "tt"))
        self.assertEqual(rules.worst(results, "x", True), (3.0, "tt narrow"))
        with self.assertRaises(rules.RulesError):
            rules.worst(results, "z", True)

    def test_narrowed_window(self):
        ldo = rules.narrowed(ideal_ldo(upper=1.23, lower=1.17, sigma=2e-3))
        self.assertAlmostEqual(ldo.upper.trip, 1.224, delta=1e-12)
        self.assertAlmostEqual(ldo.lower.trip, 1.176, delta=1e-12)

    def test_sampled_trip_points(self):
        models = {"tt": ideal_ldo(upper=1.23, lower=1.17, sigma=2e-3)}
        found = rules.sampled(models, 200)
        self.assertEqual(len(found), 200)
        uppers = np.array([ldo.upper.trip for ldo in found.values()])
        lowers = np.array([ldo.lower.trip for ldo in found.values()])
        self.assertAlmostEqual(uppers.mean(), 1.23, delta=0.5e-3)
        self.assertAlmostEqual(uppers.std(), 2e-3, delta=0.3e-3)
        self.assertAlmostEqual(lowers.std(), 2e-3, delta=0.3e-3)
        self.assertLess(abs(np.corrcoef(uppers, lowers)[0, 1]), 0.2)
        self.assertEqual(list(rules.sampled(models, 2)), ["tt sample 1", "tt sample 2"])
        again = rules.sampled(models, 2)
        self.assertEqual(again["tt sample 1"].upper, rules.sampled(models, 2)["tt sample 1"].upper)

    def test_limits(self):
        self.assertTrue(rules.meets(40, 40, True))
        self.assertFalse(rules.meets(41, 40, True))
        self.assertFalse(rules.meets(0, 1, False))
        self.assertTrue(rules.meets(1e9, None, True))

    def write_model(self, folder, corner, spoil=None):
        found = {"corner": corner, "model": model.parameters(supplied_ldo())}
        if spoil:
            spoil(found)
        path = Path(folder) / corner / "model.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(found))

    def test_models_by_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_model(folder, "tt")
            self.write_model(folder, "ss_hot")
            self.assertEqual(sorted(rules.load_models([folder])), ["ss_hot", "tt"])

    def test_missing_garbled_or_repeated_models_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(rules.RulesError):
                rules.load_models([folder])
            self.write_model(folder, "tt", lambda found: found["model"].pop("supplies"))
            with self.assertRaises(rules.RulesError):
                rules.load_models([folder])
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "tt").mkdir()
            (Path(folder) / "tt" / "model.json").write_text('{"corner": "tt", "model": ')
            with self.assertRaises(rules.RulesError):
                rules.load_models([folder])
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            self.write_model(first, "tt")
            self.write_model(second, "tt")
            with self.assertRaises(rules.RulesError):
                rules.load_models([first, second])


class BenchRunTest(unittest.TestCase):
    """The whole bench with a stand-in simulator that leaves no or garbled data."""

    def run_bench(self, table=None):
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as tables:
            if table:
                path = Path(tables) / "pass_unit.dat"
                path.write_text(table)
            environment = dict(os.environ)
            environment.update({
                "PATH": f"{CASES / 'fake_ngspice'}{os.pathsep}{os.environ['PATH']}",
                "SIGNOFF_DIR": folder,
                "SIGNOFF_HEADER": str(CASES / "header_tt.spice"),
                "SIGNOFF_NETLIST": str(CASES / "header_tt.spice"),
                "SIGNOFF_VDD": "1.8",
                "SIGNOFF_CORNER": "tt",
            })
            environment.pop("FAKE_TABLE", None)
            if table:
                environment["FAKE_TABLE"] = str(path)
            return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment, capture_output=True, text=True)

    def test_missing_output_fails(self):
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("pass_unit.dat", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_garbled_output_fails(self):
        result = self.run_bench(" v-sweep on_current off_current v(vin)\n0 2e-05 4e-10 1.71\n5e-03 2.0e-05 4e-10 1.7.1\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_outside_signoff_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


if __name__ == "__main__":
    unittest.main()
