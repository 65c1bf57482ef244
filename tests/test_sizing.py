import dataclasses
import math
import statistics
import tempfile
import unittest
from pathlib import Path

from frast import FrastError, matching, sizing
from frast.defuzz import sizing as defuzz_sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
MATCHING = ROOT / "design" / "matching.toml"

PAIRS = 200
SEED = 1

# Four standard deviations of the sample sigma either side, so a sound model fails about once in 16,000 seeds.
BOUND_Z = 4.0


def sigma_ratio_bounds(draws, z):
    """Bounds on sample sigma over true sigma for draws normal values (Wilson and Hilferty's chi-square)."""
    freedom = draws - 1
    spread = math.sqrt(2.0 / (9.0 * freedom))
    centre = 1.0 - 2.0 / (9.0 * freedom)
    return (centre - z * spread) ** 1.5, (centre + z * spread) ** 1.5


class SizingTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="frast_sizing_")
        cls.sizes = defuzz_sizing.read_sizes(SIZES)
        cls.parameters = matching.read_table(MATCHING).mos_parameters(defuzz_sizing.RULES.device)
        cls.unit = defuzz_sizing.scaler_unit(cls.sizes)
        lengths = defuzz_sizing.GRID.segment_lengths_um
        widths = defuzz_sizing.GRID.chain_widths_um
        cls.shorter = dataclasses.replace(cls.unit, segment_length_um=cls.unit.segment_length_um
                                          - (lengths[1] - lengths[0]))
        cls.narrower = dataclasses.replace(cls.unit, chain_width_um=cls.unit.chain_width_um - (widths[1] - widths[0]))
        cls.chosen, cls.shorter_found, cls.narrower_found = sizing.assess(
            [cls.unit, cls.shorter, cls.narrower], defuzz_sizing.RULES, Path(cls.folder.name) / "assess",
            cls.parameters)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    # SIZING EQUATION AGAINST MONTE CARLO

    def test_sigma_against_monte_carlo(self):
        errors = sizing.monte_carlo_pairs(self.unit, self.sizes["scalers"]["vcp_below_vdd_v"], defuzz_sizing.RULES,
                                          PAIRS, SEED, Path(self.folder.name) / "pairs")

        # A pair's error is the difference of two independent units.
        measured = statistics.stdev(errors) / math.sqrt(2.0)
        low, high = sigma_ratio_bounds(PAIRS, BOUND_Z)
        ratio = measured / self.chosen.sigma
        self.assertTrue(low <= ratio <= high,
                        f"Monte Carlo sigma {measured:.4%} over {PAIRS} pairs (seed {SEED}) against the predicted "
                        f"{self.chosen.sigma:.4%}: ratio {ratio:.3f} outside {low:.3f} to {high:.3f}")

    def test_gm_over_id_against_the_operating_point_sweep(self):
        # The stepped sweep of gm_over_id_points and the sweep of assess give gm/ID of the same diode.
        rules = defuzz_sizing.RULES
        found = sizing.gm_over_id_points(self.unit, self.sizes["scalers"]["vcp_below_vdd_v"], [rules.sigma_current_a],
                                         rules.typical_process, rules.typical_vdd_v, rules.temperature_c,
                                         Path(self.folder.name) / "gm_over_id")
        self.assertAlmostEqual(found[0] / self.chosen.gm_over_id, 1.0, delta=0.01)

    def test_bounds_catch_a_factor_of_two(self):
        low, high = sigma_ratio_bounds(PAIRS, BOUND_Z)
        self.assertGreater(low, 0.5)
        self.assertLess(high, 2.0)

    # SIZING LIMIT

    def test_committed_unit_meets_the_rules(self):
        self.assertEqual(self.chosen.failures, [])
        self.assertAlmostEqual(self.chosen.sigma * 100, self.sizes["scaler_prediction"]["sigma_pct"], places=3)
        self.assertEqual(self.chosen.vcp_below_vdd_v, self.sizes["scalers"]["vcp_below_vdd_v"])

    def test_one_length_step_shorter_misses_the_sigma_target(self):
        self.assertFalse(self.shorter_found.meets)
        self.assertGreater(self.shorter_found.sigma, defuzz_sizing.RULES.sigma_limit)
        self.assertTrue(any(failure.startswith("sigma") for failure in self.shorter_found.failures))

    def test_one_width_step_narrower_misses_the_input_vsg_bound(self):
        self.assertFalse(self.narrower_found.meets)
        self.assertTrue(any(failure.startswith("Vsg") for failure in self.narrower_found.failures))

    # SIZING TABLE

    def test_round_trip(self):
        path = Path(self.folder.name) / "sizes.toml"
        defuzz_sizing.write_sizes(self.sizes, path)
        self.assertEqual(defuzz_sizing.read_sizes(path), self.sizes)
        self.assertTrue(path.read_text().startswith(defuzz_sizing.HEADER))

    def test_missing_file(self):
        with self.assertRaisesRegex(FrastError, "is missing"):
            defuzz_sizing.read_sizes(CASES / "no_such_sizes.toml")

    def test_file_that_is_not_toml(self):
        with self.assertRaisesRegex(FrastError, "is not valid TOML"):
            defuzz_sizing.read_sizes(CASES / "sizing_not_toml.toml")

    def test_wrong_key(self):
        with self.assertRaisesRegex(FrastError, "unknown key 'chain_width'"):
            defuzz_sizing.read_sizes(CASES / "sizing_wrong_key.toml")

    def test_segment_outside_the_model(self):
        with self.assertRaisesRegex(FrastError, "outside the kit's model range"):
            defuzz_sizing.read_sizes(CASES / "sizing_long_segment.toml")

    def test_missing_table(self):
        with self.assertRaisesRegex(FrastError, r"the table \[hbt_loop\] is missing"):
            defuzz_sizing.read_sizes(CASES / "sizing_no_loop.toml")

    # MISMATCH LIBRARY

    def test_kit_parameters(self):
        parameters = matching.kit_parameters("sg13_hv_pmos")
        self.assertGreater(parameters.threshold_v_um, 0)
        self.assertGreater(parameters.beta_um, 0)

    def test_missing_library(self):
        with self.assertRaisesRegex(FrastError, "is missing"):
            matching.kit_parameters("sg13_hv_pmos", library=CASES / "no_such_mismatch.lib")

    def test_garbled_library(self):
        with self.assertRaisesRegex(FrastError, "is not a number"):
            matching.kit_parameters("sg13_hv_pmos", library=CASES / "mismatch_garbled.lib")

    def test_library_without_beta_term(self):
        with self.assertRaisesRegex(FrastError, "sg13g2_hv_pmos_factuo_mm"):
            matching.kit_parameters("sg13_hv_pmos", library=CASES / "mismatch_no_beta.lib")


if __name__ == "__main__":
    unittest.main()
