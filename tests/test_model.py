import csv
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import records  # noqa: E402
from model import measure  # noqa: E402
from model.peg import Peg, Rectifier, fixed_level_power, tracked_rect  # noqa: E402
from model.teg import Circuit, Segment, Teg, Tracker, crossing_time, exponential_segment  # noqa: E402

VOC = 3.0
R = 20e3


def flat(start, end, level, closed=False):
    length = end - start
    return Segment(start, end, level, level, level * length, level * level * length, 0.0, closed, 1.2)


def ideal_circuit(**changes):
    values = dict(tap4_ratio=0.25, ratio=0.5, trim_step=0.0075, hold_gain=1.0, hold_shift=0.0,
                  gain_high=1.05, shift_high=0.0, gain_low=0.95, shift_low=0.0, offset_high=0.0, offset_low=0.0,
                  comparator_delay_high=0.0, comparator_delay_low=0.0, switch_delay_close=0.0,
                  switch_delay_open=0.0, ron=300.0, load_conductance=0.0, load_current=0.0,
                  droop_rate=0.0, comparator_noise=0.0, temperature=300.0)
    values.update(changes)
    return Circuit(**values)


class Relaxation(unittest.TestCase):
    def test_integrals_of_a_full_decay(self):
        v_end, integral_v, integral_v2 = exponential_segment(1.0, 0.0, 1.0, 50.0)
        self.assertAlmostEqual(v_end, 0.0, places=12)
        self.assertAlmostEqual(integral_v, 1.0, places=9)
        self.assertAlmostEqual(integral_v2, 0.5, places=9)

    def test_flat_segment(self):
        _, integral_v, integral_v2 = exponential_segment(2.0, 2.0, 1e-3, 3e-3)
        self.assertAlmostEqual(integral_v, 6e-3)
        self.assertAlmostEqual(integral_v2, 12e-3)

    def test_crossing_falling_and_rising(self):
        self.assertAlmostEqual(crossing_time(1.0, 0.0, 1.0, 0.5), math.log(2))
        self.assertAlmostEqual(crossing_time(0.0, 1.0, 2.0, 0.5), 2 * math.log(2))

    def test_no_crossing_beyond_the_final_value(self):
        self.assertIsNone(crossing_time(1.0, 0.6, 1.0, 0.5))
        self.assertIsNone(crossing_time(0.0, 0.4, 1.0, 0.5))


class Power(unittest.TestCase):
    def test_half_voc_is_the_maximum(self):
        segments = [flat(0, 1e-3, VOC / 2), flat(1e-3, 2e-3, VOC / 2)]
        self.assertAlmostEqual(measure.power_pct(segments, VOC, R, 0, 2e-3), 100.0)

    def test_three_quarters_voc(self):
        segments = [flat(0, 1e-3, 0.75 * VOC)]
        self.assertAlmostEqual(measure.power_pct(segments, VOC, R, 0, 1e-3), 75.0)

    def test_open_circuit_gives_nothing(self):
        self.assertAlmostEqual(measure.power_pct([flat(0, 1e-3, VOC)], VOC, R, 0, 1e-3), 0.0)

    def test_period_counts_the_open_interval(self):
        segments = [flat(0, 6.4e-3, VOC), flat(6.4e-3, 204.8e-3, VOC / 2)]
        self.assertAlmostEqual(measure.period_power_pct(segments, VOC, R, [0, 204.8e-3]), 100 * 1984 / 2048)

    def test_span_off_the_segment_edges_fails(self):
        with self.assertRaises(ValueError):
            measure.power_pct([flat(0, 1e-3, VOC / 2)], VOC, R, 0, 0.5e-3)

    def test_no_segments_fails(self):
        with self.assertRaises(ValueError):
            measure.power_pct([], VOC, R, 0, 1e-3)

    def test_one_interval_start_fails(self):
        with self.assertRaises(ValueError):
            measure.period_power_pct([flat(0, 1e-3, VOC / 2)], VOC, R, [0])


class Midpoint(unittest.TestCase):
    def cycles(self, low, high):
        segments = [flat(0, 1e-5, high)]
        time = 1e-5
        for _ in range(3):
            segments += [flat(time, time + 2e-5, low, closed=True), flat(time + 2e-5, time + 1e-4, high)]
            time += 1e-4
        segments.append(flat(time, time + 1e-5, low, closed=True))
        return segments

    def test_known_mean(self):
        # a fifth of each cycle at 1.4 V, the rest at 1.6 V, mean 1.56 V
        error = measure.midpoint_error_pct(self.cycles(1.4, 1.6), VOC, 0, 1.0)
        self.assertAlmostEqual(error, 100 * (1.56 / 1.5 - 1))

    def test_sign_follows_the_levels(self):
        error = measure.midpoint_error_pct(self.cycles(1.3, 1.45), VOC, 0, 1.0)
        self.assertLess(error, 0)

    def test_one_closure_fails(self):
        segments = [flat(0, 1e-5, 1.6), flat(1e-5, 2e-5, 1.4, closed=True)]
        with self.assertRaises(ValueError):
            measure.midpoint_error_pct(segments, VOC, 0, 1.0)


class Agreement(unittest.TestCase):
    def test_known_values_both_orders(self):
        self.assertAlmostEqual(measure.agreement_pct(99.0, 100.0), 1.0)
        self.assertAlmostEqual(measure.agreement_pct(100.0, 99.0), 100 / 99)

    def test_missing_transistor_figure_fails(self):
        with self.assertRaises(ValueError):
            measure.agreement_pct(99.0, float("nan"))
        with self.assertRaises(ValueError):
            measure.agreement_pct(99.0, 0.0)

    def test_worst_either_order(self):
        self.assertEqual(measure.worst_magnitude([0.4, -1.2]), -1.2)
        self.assertEqual(measure.worst_magnitude([-1.2, 0.4]), -1.2)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(ValueError):
            measure.worst_magnitude([])


class Tracking(unittest.TestCase):
    def test_switch_edges_sit_on_the_thresholds(self):
        tracker = Tracker(Teg(VOC), ideal_circuit(), store=1.2, noise=False)
        segments = tracker.run(3e-3, VOC, first_interval=-6.0e-3)
        edges = [(before.closed, after.v_start) for before, after in zip(segments, segments[1:])
                 if before.closed != after.closed and after.start > 1e-3]
        self.assertGreater(len(edges), 10)
        for was_closed, level in edges:
            self.assertAlmostEqual(level, 0.95 * VOC / 2 if was_closed else 1.05 * VOC / 2, places=9)

    def test_tracked_power_and_midpoint(self):
        segments, starts, window_from = model_bench.steady_run(ideal_circuit(), 1.2, VOC)
        window_to = window_from + 2e-3
        self.assertGreater(measure.power_pct(segments, VOC, R, window_from, window_to), 99.7)
        self.assertLess(abs(measure.midpoint_error_pct(segments, VOC, window_from, window_to)), 0.5)
        # the TEG still delivers into its own capacitance early in the open interval
        period = measure.period_power_pct(segments, VOC, R, starts)
        self.assertTrue(96.0 < period < 99.0, period)

    def test_crossed_taps_never_close(self):
        segments, starts, _ = model_bench.steady_run(ideal_circuit(tap4_ratio=0.125, ratio=2.0), 1.2, VOC)
        self.assertFalse(any(segment.closed for segment in segments))
        self.assertLess(measure.period_power_pct(segments, VOC, R, starts), 1.0)

    def test_ratio_error_moves_the_midpoint(self):
        segments, _, window_from = model_bench.steady_run(ideal_circuit(ratio=0.51), 1.2, VOC)
        error = measure.midpoint_error_pct(segments, VOC, window_from, window_from + 2e-3)
        self.assertAlmostEqual(error, 2.0, delta=0.4)

    def test_hold_noise_of_two_picofarads(self):
        expected = math.sqrt(1.380649e-23 * 300.0 / 2e-12)
        self.assertAlmostEqual(ideal_circuit().sample_noise(), expected, places=9)


class PegPath(unittest.TestCase):
    def test_half_voc_harvest(self):
        peg = Peg(VOC)
        self.assertAlmostEqual(fixed_level_power(peg, VOC / 2), peg.ideal_power())
        self.assertAlmostEqual(peg.ideal_power(), 144e-6)

    def test_tracked_rect_follows_the_fixed_level(self):
        peg = Peg(VOC)
        for drop in (0.0, 0.3):
            power, _ = tracked_rect(peg, Rectifier(drop), 300.0, (1.01 * 1.5, 0.99 * 1.5), 1.2,
                                    cycles=2, settle_cycles=2, steps_per_cycle=4000)
            self.assertAlmostEqual(power / fixed_level_power(peg, 1.5, drop), 1.0, delta=0.03)

    def test_equivalent_drop_known_answer(self):
        power = fixed_level_power(Peg(3.0), 1.5, 0.04)
        self.assertAlmostEqual(records.equivalent_drop(power), 0.04, places=9)

    def test_no_power_fails(self):
        with self.assertRaises(ValueError):
            records.equivalent_drop(0.0)


class Figures(unittest.TestCase):
    def test_known_values(self):
        log = "Circuit: x\nratio = 0.4999\ntrim_step = 8.6e-3\n"
        self.assertEqual(model_bench.read_figures(log, ("ratio", "trim_step")), {"ratio": 0.4999, "trim_step": 8.6e-3})

    def test_missing_fails(self):
        with self.assertRaises(ValueError):
            model_bench.read_figures("ratio = 0.5\n", ("ratio", "trim_step"))

    def test_empty_or_garbled_fails(self):
        for log in ("ratio = \n", "ratio = 0.5x\n", "ratio = nan\n"):
            with self.assertRaises(ValueError):
                model_bench.read_figures(log, ("ratio",))

    def test_twice_fails(self):
        with self.assertRaises(ValueError):
            model_bench.read_figures("ratio = 0.5\nratio = 0.6\n", ("ratio",))

    def test_two_equal_levels_give_no_slope(self):
        gain, shift = model_bench.affine((0.3, 0.4), (0.315, 0.41))
        self.assertAlmostEqual(gain, 0.95)
        self.assertAlmostEqual(shift, 0.03)
        with self.assertRaises(ValueError):
            model_bench.affine((0.3, 0.3), (0.315, 0.42))


class Collect(unittest.TestCase):
    def write(self, folder, corner, name, rows, columns=None):
        path = Path(folder) / "spec" / "model" / corner
        path.mkdir(parents=True, exist_ok=True)
        with open(path / f"{name}.csv", "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(columns or records.COLUMNS[name])
            writer.writerows(rows)

    def fill(self, folder, skip=None):
        for corner in records.CORNERS:
            if (corner, "store_charging") != skip:
                self.write(folder, corner, "store_charging", [[corner, "0.00", "1.1"]])
            self.write(folder, corner, "voc_sweep", [[corner, "3.00", "0.1", "99.8", "96.5", "0"]])
            self.write(folder, corner, "peg_amplitude", [[corner, "3.00", "140", "97"]])

    def test_joined_in_corner_order(self):
        with tempfile.TemporaryDirectory() as out, tempfile.TemporaryDirectory() as target:
            self.fill(out)
            records.collect(Path(out), Path(target))
            with open(Path(target) / "voc_sweep.csv") as joined:
                corners = [row["corner"] for row in csv.DictReader(joined)]
            self.assertEqual(corners, ["tt", "slow", "fast"])

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as out, tempfile.TemporaryDirectory() as target:
            self.fill(out, skip=("slow", "store_charging"))
            with self.assertRaises(FileNotFoundError):
                records.collect(Path(out), Path(target))

    def test_wrong_columns_fail(self):
        with tempfile.TemporaryDirectory() as out, tempfile.TemporaryDirectory() as target:
            self.fill(out)
            self.write(out, "fast", "store_charging", [["fast", "0.00", "1.1"]], columns=("corner", "t", "v"))
            with self.assertRaises(ValueError):
                records.collect(Path(out), Path(target))


if __name__ == "__main__":
    unittest.main()
