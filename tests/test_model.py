"""Known-answer tests of the behavioural model and its bench, model/."""

import json
import math
import os
import subprocess
import sys
import tempfile
import unittest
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


def ideal_unit(resistance=UNIT, vin=VIN):
    """A unit that is a plain resistor from VIN, with no leakage when off."""
    vout = np.linspace(0, vin, 361)
    return model.PassUnit(vout, (vin - vout) / resistance, np.zeros_like(vout))


def comparator(trip, sigma=1e-3, noise=0.2e-3, tap_tau=90e-9, preamp_tau=140e-9):
    return model.Comparator(trip, sigma, noise, tap_tau, preamp_tau)


def ideal_ldo(upper=model.THRESHOLD_UPPER, lower=model.THRESHOLD_LOWER, divider=NO_DIVIDER, **details):
    return model.Ldo(ideal_unit(), divider, VIN, comparator(upper, **details), comparator(lower, **details), CAPACITANCE)


class IdealArrayTest(unittest.TestCase):
    def test_step_of_an_ideal_resistive_array(self):
        # VOUT = VIN - I R / (N + 1): 0.5 mA through 88 kohm units puts code 72
        # at 1.19726 V and code 73 at 1.20541 V, so 72 is nearer 1.2 V
        ldo = ideal_ldo()
        self.assertEqual(ldo.operating_code(0.5e-3), 72)
        self.assertAlmostEqual(float(ldo.vout(72, 0.5e-3)), 1.8 - 44 / 73, delta=1e-9)
        self.assertAlmostEqual(ldo.step(0.5e-3) * 1e3, 8.14511, delta=1e-4)

    def test_bracketing_step(self):
        # codes 72 and 73 bracket 1.2 V at 0.5 mA; at 0.2 mA, 28 (1.1931 V) and 29 (1.2133 V)
        ldo = ideal_ldo()
        self.assertAlmostEqual(ldo.bracketing_step(0.5e-3) * 1e3, 8.14511, delta=1e-4)
        self.assertAlmostEqual(ldo.bracketing_step(0.2e-3) * 1e3, 17.6 / 29 * 1e3 - 17.6 / 30 * 1e3, delta=1e-4)

    def test_step_grows_as_the_load_falls(self):
        ldo = ideal_ldo()
        self.assertGreater(ldo.step(0.2e-3), 2 * ldo.step(1e-3))

    def test_divider_current_lowers_vout(self):
        # (N + 1) (VIN - V) / R = I + V / Rd, solved for V
        ldo = ideal_ldo(divider=800e3)
        conductance = 73 / UNIT
        expected = (conductance * VIN - 0.5e-3) / (conductance + 1 / 800e3)
        self.assertAlmostEqual(float(ldo.vout(72, 0.5e-3)), expected, delta=1e-9)

    def test_output_resistance_of_the_units_on(self):
        ldo = ideal_ldo()
        self.assertAlmostEqual(ldo.output_resistance(72, 0.5e-3), UNIT / 73, delta=0.01)

    def test_unit_with_leakage_when_off(self):
        vout = np.linspace(0, VIN, 361)
        unit = model.PassUnit(vout, (VIN - vout) / UNIT, np.full_like(vout, 1e-9))
        ldo = model.Ldo(unit, NO_DIVIDER, VIN, comparator(1.23), comparator(1.17))
        self.assertAlmostEqual(float(ldo.array_current(9, 1.2)), 10 * 0.6 / UNIT + 246e-9, delta=1e-15)


class DroopTest(unittest.TestCase):
    def test_droop_of_an_rc(self):
        # 0.1 mA into 1.38 kohm and 200 pF for 1 us: 138 mV (1 - exp(-1 / 0.276))
        self.assertAlmostEqual(model.rc_droop(0.1e-3, 1.38e3, 200e-12, 1e-6) * 1e3, 134.3158, delta=1e-3)

    def test_loop_integrates_the_rc_between_edges(self):
        # Trip points far outside the rails freeze the code at PRESET, so VOUT
        # after a sharp load step follows the RC of the units that are on.
        ldo = ideal_ldo(upper=10.0, lower=-10.0)
        scenario = model.Scenario(preset=72, load=0.5e-3, load_step=0.1e-3, step_time=20.0e-6, step_edge=1e-12, stop=25e-6)
        trace = model.run(ldo, scenario)
        self.assertTrue(np.all(trace.codes[2:] == 72))
        resistance = UNIT / 73
        before = VIN - 0.5e-3 * resistance
        for elapsed in (0.1e-6, 0.3e-6, 1e-6):
            expected = before - model.rc_droop(0.1e-3, resistance, CAPACITANCE, elapsed)
            measured = np.interp(scenario.step_time + elapsed, trace.time, trace.vout)
            self.assertAlmostEqual(measured, expected, delta=0.2e-3)

    def test_loop_droop_until_the_first_code_step(self):
        # With the step just after a rising edge, the next decision comes 1 us
        # later and the code moves half a cycle after that, so the droop is the
        # RC's at 1.5 us, less what the filtered decision loses.
        ldo = ideal_ldo(tap_tau=1e-12, preamp_tau=1e-12)
        scenario = model.Scenario(preset=72, load=0.5e-3, load_step=0.1e-3, step_time=20.0e-6 + 1e-12, step_edge=1e-12, stop=30e-6)
        trace = model.run(ldo, scenario)
        self.assertEqual(trace.codes[np.searchsorted(trace.edges, scenario.step_time)], 72)
        before = trace.average(scenario.step_time - 5e-6, scenario.step_time)
        droop = before - trace.vout[trace.time >= scenario.step_time].min()
        self.assertAlmostEqual(droop, model.rc_droop(0.1e-3, UNIT / 73, CAPACITANCE, 1.5e-6), delta=0.5e-3)


class LoopTimingTest(unittest.TestCase):
    def test_preset_on_two_falling_edges_then_one_step_a_cycle(self):
        # Release at 2.2 us, rising edges at whole microseconds. PRESET loads at
        # 2.5 and 3.5 us, and the decision of 4 us moves the code at 4.5 us.
        ldo = ideal_ldo(upper=10.0, lower=9.0)
        trace = model.run(ldo, model.Scenario(preset=20, load=0.5e-3, stop=8.2e-6), model.ONE_UNIT)
        np.testing.assert_allclose(trace.edges, [3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6])
        self.assertEqual(trace.codes.tolist(), [20, 20, 21, 22, 23, 24])
        self.assertTrue(trace.below.all())

    def test_run_is_zero_while_preset_loads(self):
        # The decisions of 3 and 4 us meet the two PRESET loads and start no
        # run, so the third equal decision is that of 6 us, whose fast step of
        # 103 // 16 = 6 shows at 7 us.
        ldo = ideal_ldo(upper=10.0, lower=9.0)
        trace = model.run(ldo, model.Scenario(preset=100, load=0.5e-3, stop=8.2e-6))
        self.assertEqual(trace.codes.tolist(), [100, 100, 101, 102, 108, 114])

    def test_above_steps_down_and_below_steps_up(self):
        cases = ((-10.0, -11.0, -1), (11.0, 10.0, +1))
        for upper, lower, direction in cases:
            trace = model.run(ideal_ldo(upper=upper, lower=lower), model.Scenario(preset=100, load=0.5e-3, stop=12.2e-6), model.ONE_UNIT)
            self.assertEqual(trace.codes[-1] - trace.codes[1], direction * (len(trace.codes) - 2))

    def test_code_saturates_at_both_ends(self):
        for preset, upper, lower, end in ((255, 11.0, 10.0, 255), (0, -10.0, -11.0, 0), (250, 11.0, 10.0, 255)):
            trace = model.run(ideal_ldo(upper=upper, lower=lower), model.Scenario(preset=preset, load=0.5e-3, stop=10.2e-6))
            self.assertEqual(trace.codes[-1], end)
            self.assertTrue(np.all(np.diff(trace.codes) * (end - preset) >= 0))

    def test_edge_at_the_release_is_the_first_cycle(self):
        scenario = model.Scenario(preset=16, load=0.2e-3, release=30e-6, clock_start=25e-6, stop=33.2e-6)
        trace = model.run(ideal_ldo(), scenario)
        self.assertAlmostEqual(trace.edges[0], 30e-6, delta=1e-12)
        self.assertEqual(trace.codes[:3].tolist(), [0, 16, 16])

    def test_loop_holds_inside_the_window(self):
        # Code 69 (1.1714 V) is inside the window, but half a cycle after it
        # is applied VOUT is still 0.5 mV under the lower threshold, with a
        # time constant of 0.25 us. The loop goes on to 70 (1.1803 V), which
        # is the code at the edge of 14 us, cycle 12.
        trace = model.run(ideal_ldo(tap_tau=1e-12, preamp_tau=1e-12), model.Scenario(preset=60, load=0.5e-3, stop=60.2e-6), model.ONE_UNIT)
        self.assertEqual(trace.codes[-1], 70)
        self.assertEqual(trace.settled_from(0), 12)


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
        # window 60 mV less 3 x (1 + 2) mV of offsets less the step at 0.2 mA
        ldo = model.Ldo(ideal_unit(), NO_DIVIDER, VIN, comparator(1.23, sigma=1e-3), comparator(1.17, sigma=2e-3))
        expected = 0.06 - 9e-3 - 17.6 / 29 + 17.6 / 30
        self.assertAlmostEqual(ldo.hold_margin([0.2e-3, 0.5e-3, 1e-3]), expected, delta=1e-12)
        self.assertAlmostEqual(ldo.hold_margin([1e-3, 0.5e-3, 0.2e-3]), expected, delta=1e-12)
        swapped = model.Ldo(ideal_unit(), NO_DIVIDER, VIN, comparator(1.23, sigma=2e-3), comparator(1.17, sigma=1e-3))
        self.assertAlmostEqual(swapped.hold_margin([1e-3, 0.2e-3]), expected, delta=1e-12)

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
    def steps(self, code, decisions, rule=model.FIRST_CUT):
        """Codes, runs and step sizes after each of a list of decisions ('u', 'd', 'h', 'b' for both)."""
        run, last, found = 0, 0, []
        for decision in decisions:
            above, below = {"u": (False, True), "d": (True, False), "h": (False, False), "b": (True, True)}[decision]
            step = model.step_rule(code, run, last, above, below, rule)
            code, run, last = step.code, step.run, step.decision
            found.append((code, run, step.size))
        return found

    def test_third_equal_decision_steps_fast(self):
        # 102 + 103 // 16 = 108, then 108 + 109 // 16 = 114, with the run held at 3
        self.assertEqual(self.steps(100, "uuuu"), [(101, 1, 1), (102, 2, 1), (108, 3, 6), (114, 3, 6)])
        self.assertEqual(self.steps(114, "ddd"), [(113, 1, 1), (112, 2, 1), (105, 3, 7)])

    def test_hold_clears_the_run_and_the_same_decision_steps_by_one(self):
        self.assertEqual(self.steps(100, "uuhu"), [(101, 1, 1), (102, 2, 1), (102, 0, 0), (103, 1, 1)])
        self.assertEqual(self.steps(100, "uuuhu"), [(101, 1, 1), (102, 2, 1), (108, 3, 6), (108, 0, 0), (109, 1, 1)])

    def test_both_asserted_holds(self):
        self.assertEqual(self.steps(100, "uuub"), [(101, 1, 1), (102, 2, 1), (108, 3, 6), (108, 0, 0)])

    def test_reversal_in_a_fast_run_steps_by_one(self):
        # 202 + 203 // 16 = 214, 214 + 215 // 16 = 227; 198 - 199 // 16 = 186, 186 - 187 // 16 = 175
        self.assertEqual(self.steps(200, "uuuud")[-2:], [(227, 3, 13), (226, 1, 1)])
        self.assertEqual(self.steps(200, "ddddu")[-2:], [(175, 3, 11), (176, 1, 1)])

    def test_clipped_at_both_ends_and_never_wrapped(self):
        self.assertEqual(self.steps(250, "uuu"), [(251, 1, 1), (252, 2, 1), (255, 3, 15)])
        self.assertEqual(self.steps(255, "u"), [(255, 1, 1)])
        self.assertEqual(self.steps(1, "ddd"), [(0, 1, 1), (0, 2, 1), (0, 3, 1)])

    def test_step_at_a_few_codes(self):
        rule = model.FIRST_CUT
        for code, size in ((0, 1), (14, 1), (15, 1), (30, 1), (31, 2), (47, 3), (127, 8), (254, 15), (255, 16)):
            self.assertEqual(rule.size(code, 3, 1), size, code)
            self.assertEqual(rule.size(code, 2, 1), 1, code)

    def test_other_rules(self):
        grows = model.StepRule(fast_after=3, divisor=16, grow_after=5, grow_divisor=8)
        self.assertEqual([size for _, _, size in self.steps(100, "uuuuuu", grows)], [1, 1, 6, 6, 14, 16])
        doubling = model.StepRule(fast_after=2, divisor=16, doubling=True)
        self.assertEqual([size for _, _, size in self.steps(100, "uuuuu", doubling)], [1, 2, 4, 6, 7])
        asymmetric = model.StepRule(divisor=16, down_divisor=8)
        self.assertEqual(asymmetric.size(127, 3, 1), 8)
        self.assertEqual(asymmetric.size(127, 3, -1), 16)
        self.assertEqual([size for _, _, size in self.steps(100, "uuuu", model.ONE_UNIT)], [1, 1, 1, 1])
        floor = model.StepRule(least=2)
        self.assertEqual([size for _, _, size in self.steps(10, "uuuu", floor)], [1, 1, 2, 2])

    def test_rule_without_meaning_fails(self):
        for details in ({"divisor": 0}, {"fast_after": 0}, {"grow_after": 2, "grow_divisor": 8}, {"least": 0}):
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
        # VOUT follows VIN through the units that are on, less the load.
        ldo = supplied_ldo(upper=10.0, lower=-10.0)
        scenario = model.Scenario(preset=72, load=0.5e-3, stop=40e-6, vin=1.71, supply_step=0.18, supply_up=10e-6, supply_down=25e-6)
        trace = model.run(ldo, scenario)
        drop = 0.5e-3 * UNIT / 73
        for moment, vin in ((9.9e-6, 1.71), (24.9e-6, 1.89), (39.9e-6, 1.71)):
            self.assertAlmostEqual(float(np.interp(moment, trace.time, trace.vout)), vin - drop, delta=0.2e-3)

    def test_resting_code_max(self):
        # 1 mA through 88 kohm units at 1.71 V rests under 1.2308 V up to code
        # 182 (1.22913 V); code 183 gives 1.23174 V
        ldo = supplied_ldo(vin=1.71)
        self.assertEqual(scenarios.resting_code_max(ldo, 1e-3), 182)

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
    GROUPS = ("load_step", "startup", "load_changes", "supply_step", "hold", "low_supply_code")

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
            return scenarios.figures(None, None, ramp=False, failures=failures)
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
