import math
import statistics
import tempfile
import unittest
from pathlib import Path

from frast import FrastError, matching, ngspice, translinear
from frast.defuzz import sizing as defuzz_sizing
from tests.test_sizing import BOUND_Z, sigma_ratio_bounds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SIZES = ROOT / "design" / "sizes.toml"
MATCHING = ROOT / "design" / "matching.toml"

# The kit's own 10 % an instance, for the arithmetic of the count choice.
HBT = matching.HbtMismatch("npn13G2", instance_sigma=0.1, nx_exponent=0.0, nx_exponent_error=0.01,
                           instances_exponent=0.5, instances_exponent_error=0.01)

CAPACITY = 240
MULTIPLE = 4
MAXIMUM_CURRENTS_A = {"qx": 150e-6, "qy": 5.5e-6, "qw": 50e-6, "qo": 25e-6}
CURRENT_ERROR = 0.002

DRAWS = 40
SEED = 1

MD_DC = translinear.PointSet("md_dc", tuple((ix * 1e-6, 10e-6) for ix in (10, 20, 30, 40, 50)),
                             ((10e-6, 10e-6), (50e-6, 10e-6)))


def floors():
    re_ohm = translinear.emitter_resistance_ohm()
    drop = translinear.drop_for_current_error(CURRENT_ERROR)
    return {position: translinear.count_floor(re_ohm, current, drop, MULTIPLE)
            for position, current in MAXIMUM_CURRENTS_A.items()}


class TranslinearTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="frast_translinear_")
        cls.floors = floors()
        cls.counts = translinear.choose_counts(HBT, CAPACITY, cls.floors, MULTIPLE, MAXIMUM_CURRENTS_A)
        loop = defuzz_sizing.read_sizes(SIZES)["hbt_loop"]
        cls.sized = translinear.LoopCounts(loop["qx"], loop["qy"], loop["qw"], loop["qo"])
        cls.fitted = matching.read_table(MATCHING).hbt

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_folder(self, name):
        return Path(self.folder.name) / name

    # GAIN SIGMA AGAINST MONTE CARLO

    def test_gain_sigma_against_monte_carlo(self):
        gains = translinear.loop_gain_draws(self.sized, DRAWS, SEED, self.run_folder("draws"))
        measured = statistics.stdev(gains) / statistics.mean(gains)
        predicted = translinear.gain_sigma(self.sized, self.fitted)
        low, high = sigma_ratio_bounds(DRAWS, BOUND_Z)
        ratio = measured / predicted
        self.assertTrue(low <= ratio <= high,
                        f"Monte Carlo gain sigma {measured:.3%} over {DRAWS} loops (seed {SEED}) against the "
                        f"predicted {predicted:.3%}: ratio {ratio:.3f} outside {low:.3f} to {high:.3f}")

    def test_bounds_catch_a_factor_of_two(self):
        low, high = sigma_ratio_bounds(DRAWS, BOUND_Z)
        self.assertGreater(low, 0.5)
        self.assertLess(high, 2.0)

    # COUNT CHOICE

    def test_floors(self):
        self.assertEqual(self.floors, {"qx": 84, "qy": 4, "qw": 28, "qo": 16})

    def test_chosen_counts(self):
        self.assertEqual((self.counts.qx, self.counts.qy), (84, 40))
        self.assertEqual({self.counts.qw, self.counts.qo}, {56, 60})
        self.assertEqual(self.counts.gain_ratio, 1.0)
        self.assertAlmostEqual(translinear.gain_sigma(self.counts, HBT) * 100, 2.673, places=3)

    def test_capacity_one_short_of_the_smallest_total(self):
        smallest = translinear.unity_gain_counts(144, self.floors, MULTIPLE)
        self.assertEqual([counts.total for counts in smallest], [144])
        with self.assertRaisesRegex(FrastError, "within 143 instances"):
            translinear.unity_gain_counts(143, self.floors, MULTIPLE)

    def test_floors_over_the_capacity(self):
        with self.assertRaisesRegex(FrastError, "capacity of 120 instances"):
            translinear.choose_counts(HBT, 120, self.floors, MULTIPLE, MAXIMUM_CURRENTS_A)

    def test_qx_floor_one_step_higher(self):
        raised = dict(self.floors, qx=self.floors["qx"] + MULTIPLE)
        counts = translinear.choose_counts(HBT, CAPACITY, raised, MULTIPLE, MAXIMUM_CURRENTS_A)
        self.assertEqual(counts, translinear.LoopCounts(88, 36, 44, 72))

    def test_tie_goes_to_the_smaller_largest_drop(self):
        larger_drop = translinear.LoopCounts(84, 40, 56, 60)
        smaller_drop = translinear.LoopCounts(96, 32, 64, 48)
        for candidates in ([larger_drop, smaller_drop], [smaller_drop, larger_drop]):
            self.assertEqual(translinear.break_tie(candidates, MAXIMUM_CURRENTS_A), smaller_drop)

    def test_equal_drops_go_to_the_fixed_order(self):
        first = translinear.LoopCounts(84, 40, 56, 60)
        second = translinear.LoopCounts(84, 40, 60, 56)
        for candidates in ([first, second], [second, first]):
            self.assertEqual(translinear.break_tie(candidates, MAXIMUM_CURRENTS_A), first)

    def test_count_floor_just_past_the_limit(self):
        re_ohm = translinear.emitter_resistance_ohm()
        current = MAXIMUM_CURRENTS_A["qx"]
        drop = re_ohm * current / 84
        self.assertEqual(translinear.count_floor(re_ohm, current, drop, MULTIPLE), 84)
        self.assertEqual(translinear.count_floor(re_ohm, current, drop - 1e-6, MULTIPLE), 88)

    def test_count_below_one(self):
        with self.assertRaisesRegex(FrastError, "count of QY"):
            translinear.LoopCounts(84, 0, 56, 60)

    # CALIBRATED ERROR

    def test_calibrated_error_picks_the_worst_point(self):
        points = MD_DC
        ideal = [ix * translinear.IY_A / iw for ix, iw in points.points]
        gain = 1.02
        for errors, worst in (({1: 0.05e-6, 3: -0.08e-6}, 3), ({1: -0.08e-6, 3: 0.05e-6}, 1)):
            outputs = [gain * (value + errors.get(index, 0.0)) for index, value in enumerate(ideal)]
            found = translinear.calibrated_error_pct(points.points, outputs, points.calibration)
            self.assertAlmostEqual(found.gain, gain, places=12)
            self.assertAlmostEqual(found.error_pct, 0.32, places=9)
            self.assertEqual(found.point, points.points[worst])

    def test_calibration_point_missing(self):
        points = MD_DC
        outputs = [ix * translinear.IY_A / iw for ix, iw in points.points]
        with self.assertRaisesRegex(FrastError, "Ix = 60 uA, Iw = 10 uA is not among"):
            translinear.calibrated_error_pct(points.points, outputs, (points.points[0], (60e-6, 10e-6)))

    # KIT READERS

    def test_model_range(self):
        stated = translinear.model_vbe_range()
        self.assertEqual(stated.vbe_v, (0.65, 0.96))
        self.assertEqual(stated.vce_v, (0.4, 2.0))

    def test_garbled_model_range(self):
        with self.assertRaisesRegex(FrastError, r"hbt_model_garbled_range.lib:34: cannot read the model range"):
            translinear.model_vbe_range(CASES / "hbt_model_garbled_range.lib")

    def test_garbled_emitter_resistance(self):
        with self.assertRaisesRegex(FrastError, r"hbt_model_garbled_re.lib:98: cannot read the emitter resistance"):
            translinear.emitter_resistance_ohm(model=CASES / "hbt_model_garbled_re.lib")

    def test_missing_model(self):
        with self.assertRaisesRegex(FrastError, "is missing"):
            translinear.model_vbe_range(CASES / "hbt_no_such_model.lib")

    def test_emitter_resistance_against_the_loaded_model(self):
        corner = translinear.LoopCorner("slow", "ss", "wcs", 27.0)
        lines = translinear.bench_head("re of npn13G2", corner)
        lines += ["X1 c b 0 0 npn13G2 Nx=2", "V1 b 0 0.7", "V2 c 0 0.7",
                  ".control", "op", "let loaded = @x1:npn13g2_nx_vbic[re]", "echo re = $&loaded", ".endc",
                  ".end", ""]
        figures = ngspice.run("\n".join(lines), self.run_folder("re"), "re", expect=["re"])
        expected = translinear.emitter_resistance_ohm(2, corner.hbt)
        self.assertTrue(math.isclose(figures["re"], expected, rel_tol=1e-5), f"{figures['re']} against {expected}")

    # SINGLE INSTANCE

    def test_gm_follows_the_collector_current(self):
        currents = [0.1e-6, 1e-6, 10e-6]
        points = translinear.hbt_points(currents, folder=self.run_folder("points"))
        for point in points:
            ratio = point.gm_s * translinear.thermal_voltage() / point.current_a
            self.assertTrue(0.95 < ratio < 1.0, f"gm * VT / Ic = {ratio:.4f} at {point.current_a:g} A")
        self.assertEqual(sorted(point.vbe_v for point in points), [point.vbe_v for point in points])

    def test_vbe_flag_at_the_model_limit(self):
        ranges = {"qx": (5e-6, 150e-6), "qy": (4.5e-6, 5.5e-6), "qw": (5e-6, 50e-6), "qo": (5e-6, 25e-6)}
        found = translinear.instance_currents(self.counts, ranges, folder=self.run_folder("instances"))
        self.assertEqual(found["qx"].below_model, (True, False))
        vbe = found["qx"].vbe_v[1]
        for offset, flagged in ((1e-6, True), (-1e-6, False)):
            moved = translinear.instance_currents(self.counts, ranges, folder=self.run_folder("instances"),
                                                  model_low_v=vbe + offset)
            self.assertEqual(moved["qx"].vbe_v[1], vbe)
            self.assertEqual(moved["qx"].below_model[1], flagged)


if __name__ == "__main__":
    unittest.main()
