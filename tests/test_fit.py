import math
import tempfile
import unittest
from pathlib import Path

import numpy

from frast import FrastError, cli, fit, matching
from tests.test_sizing import BOUND_Z, sigma_ratio_bounds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "design" / "matching.toml"

# The MOS hand law takes W and L as drawn, while the kit's PSP cards shorten the channel by 2 LAP
# (0.13 um for the nMOS, 0.07 um for the pMOS). The fitted MOS terms differ from the kit's numbers by more
# than their standard errors (the nMOS length term, fitted mostly at L = 1 um, by 22 %), so they get this
# fixed band, and the sample counts must resolve it.
MOS_BAND = (0.75, 1.33)

LIVE_SEED = 4242
LIVE_MOS_PAIRS = 300
LIVE_HBT_SAMPLES = 400
LIVE_RESISTOR_PAIRS = 300


def band(estimate):
    """Bounds on the fitted value over the hand value, four standard errors either side."""
    return 1 - BOUND_Z * estimate.relative_error, 1 + BOUND_Z * estimate.relative_error


def hand_beta_sigma(parameters, width_um, length_um):
    return math.sqrt(parameters.beta_um ** 2 / (width_um * length_um) + (parameters.width_um / width_um) ** 2
                     + (parameters.length_um / length_um) ** 2)


# COMMITTED TABLE AGAINST THE KIT

class CommittedTableTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.table = matching.read_table(TABLE)
        cls.runs = matching.read_runs(TABLE)

    def test_header(self):
        self.assertEqual(TABLE.read_text().splitlines()[0], matching.HEADER)

    def test_refit_of_the_runs_gives_the_table(self):
        for device, rows in self.runs["mos"].items():
            self.assertEqual(fit.mos_parameters(device, rows), self.table.mos[device])
        self.assertEqual(fit.hbt_mismatch(fit.HBT_DEVICE, self.runs["hbt"]), self.table.hbt)
        self.assertEqual(fit.resistor_mismatch(fit.RESISTOR_DEVICE, self.runs["resistor"]), self.table.resistor)

    def test_mos_against_the_kit(self):
        for device in matching.FITTED_MOS:
            kit = matching.kit_parameters(device)
            rows = self.runs["mos"][device]
            estimates = {"threshold_v_um": fit.threshold_fit(rows), **fit.beta_fit(rows)}
            for key, estimate in estimates.items():
                with self.subTest(device=device, key=key):
                    ratio = getattr(self.table.mos[device], key) / getattr(kit, key)
                    self.assertTrue(MOS_BAND[0] <= ratio <= MOS_BAND[1],
                                    f"{device} {key}: fitted over kit {ratio:.3f} outside {MOS_BAND}")
                    self.assertLess(BOUND_Z * estimate.relative_error, 1 - MOS_BAND[0])

    def test_hbt_against_the_kit(self):
        hbt = self.table.hbt
        low, high = band(fit.hbt_fit(self.runs["hbt"])["instance_sigma"])
        ratio = hbt.instance_sigma / matching.kit_hbt_sigma(hbt.device)
        self.assertTrue(low <= ratio <= high, f"instance sigma over the kit's qarea spread {ratio:.3f} "
                                              f"outside {low:.3f} to {high:.3f}")
        self.assertGreater(low, 0.75)
        self.assertLess(high, 1.33)

    def test_hbt_spread_falls_with_instances_only(self):
        hbt = self.table.hbt
        self.assertLessEqual(abs(hbt.nx_exponent), BOUND_Z * hbt.nx_exponent_error)
        self.assertLessEqual(abs(hbt.instances_exponent - 0.5), BOUND_Z * hbt.instances_exponent_error)

        # The errors must be small enough to tell an exponent of 0 from one of 0.5.
        self.assertLess(BOUND_Z * hbt.nx_exponent_error, 0.25)
        self.assertLess(BOUND_Z * hbt.instances_exponent_error, 0.25)

    def test_resistor_against_the_kit(self):
        kit = matching.kit_resistor(self.table.resistor.device)
        for key, estimate in fit.resistor_fit(self.runs["resistor"]).items():
            with self.subTest(key=key):
                low, high = band(estimate)
                ratio = getattr(self.table.resistor, key) / getattr(kit, key)
                self.assertTrue(low <= ratio <= high, f"rppd {key}: fitted over kit {ratio:.3f} "
                                                      f"outside {low:.3f} to {high:.3f}")
                self.assertGreater(low, 0.75)
                self.assertLess(high, 1.33)


# LIVE RUN ON A SMALL COUNT

class LiveRunTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="frast_fit_")
        cls.root = Path(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def assert_within(self, measured, hand, draws, what):
        low, high = sigma_ratio_bounds(draws, BOUND_Z)
        ratio = measured / hand
        self.assertTrue(low <= ratio <= high, f"{what}: {measured:.4g} over {draws} draws (seed {LIVE_SEED}) "
                                              f"against {hand:.4g}, ratio {ratio:.3f} outside {low:.3f} to {high:.3f}")

    def test_mos_pairs(self):
        run = fit.MosRun("sg13_hv_pmos", 3.0, 3.0, LIVE_MOS_PAIRS, LIVE_SEED)
        row = run.execute(self.root / run.name)
        kit = matching.kit_parameters(run.device)
        self.assertAlmostEqual(row["gm_over_id_low"], fit.GM_OVER_ID_LOW_CURRENT, delta=3.0)
        self.assertAlmostEqual(row["gm_over_id_high"], fit.GM_OVER_ID_HIGH_CURRENT, delta=0.6)
        self.assert_within(row["threshold_sigma_v"], matching.threshold_sigma(kit, 3.0, 3.0), run.pairs, "sigma VT")
        self.assert_within(row["beta_sigma"], hand_beta_sigma(kit, 3.0, 3.0), run.pairs, "sigma beta")

    def test_hbt_instances(self):
        run = fit.HbtRun(fit.HBT_DEVICE, 1, 1, LIVE_HBT_SAMPLES, LIVE_SEED)
        row = run.execute(self.root / run.name)
        self.assert_within(row["sigma"], matching.kit_hbt_sigma(run.device), run.samples, "sigma of Ic")

    def test_resistor_pairs(self):
        run = fit.ResistorRun(fit.RESISTOR_DEVICE, 1.0, 1.0, LIVE_RESISTOR_PAIRS, LIVE_SEED)
        nominal = fit.ResistorNominalRun(fit.RESISTOR_DEVICE, ((1.0, 1.0),))
        row = run.execute(self.root / run.name)
        share = nominal.execute(self.root / nominal.name)[(1.0, 1.0)]
        hand = matching.kit_resistor(run.device).sigma(1.0, 1.0)
        self.assert_within(row["sigma"] / share, hand, run.pairs, "sigma of the rppd body")

    def test_unknown_device_fails(self):
        run = fit.MosRun("nokit_pmos", 3.0, 3.0, 2, LIVE_SEED)
        with self.assertRaises(FrastError):
            run.execute(self.root / run.name)

    def test_bounds_catch_a_factor_of_two(self):
        for draws in (LIVE_MOS_PAIRS, LIVE_HBT_SAMPLES, LIVE_RESISTOR_PAIRS):
            low, high = sigma_ratio_bounds(draws, BOUND_Z)
            self.assertGreater(low, 0.5)
            self.assertLess(high, 2.0)


# FIT ARITHMETIC ON SYNTHETIC DATA

MOS_LAW = {"threshold": 0.005, "beta": 0.004, "width": 0.003, "length": 0.002}
RESISTOR_LAW = {"sheet": 0.015, "width": 0.01, "length": 0.008}
HBT_LAW = {"spread": 0.1, "nx": 0.3, "instances": 0.5}


def mos_rows(sizes, pairs=1000, law=MOS_LAW):
    rows = []
    for width, length in sizes:
        beta = math.sqrt(law["beta"] ** 2 / (width * length) + (law["width"] / width) ** 2
                         + (law["length"] / length) ** 2)
        rows.append({"width_um": width, "length_um": length, "pairs": pairs, "seed": 1,
                     "threshold_sigma_v": law["threshold"] / math.sqrt(width * length), "beta_sigma": beta})
    return rows


def resistor_rows(sizes, share=0.8):
    rows = []
    for width, length in sizes:
        body = math.sqrt(RESISTOR_LAW["sheet"] ** 2 / (width * length)
                         + RESISTOR_LAW["width"] ** 2 / (width ** 2 * length)
                         + RESISTOR_LAW["length"] ** 2 / (length ** 2 * width))
        rows.append({"width_um": width, "length_um": length, "pairs": 1000, "seed": 1, "body_share": share,
                     "sigma": body * share})
    return rows


def hbt_rows(points, samples=1000):
    return [{"nx": nx, "instances": instances, "samples": samples, "seed": 1,
             "sigma": HBT_LAW["spread"] * nx ** -HBT_LAW["nx"] * instances ** -HBT_LAW["instances"]}
            for nx, instances in points]


class FitArithmeticTest(unittest.TestCase):

    def test_mos_law_recovered_in_both_orders(self):
        for sizes in (fit.MOS_SIZES_UM, fit.MOS_SIZES_UM[::-1]):
            rows = mos_rows(sizes)
            self.assertAlmostEqual(fit.threshold_fit(rows).value, MOS_LAW["threshold"], places=9)
            found = fit.beta_fit(rows)
            for key, name in (("beta_um", "beta"), ("width_um", "width"), ("length_um", "length")):
                self.assertAlmostEqual(found[key].value, MOS_LAW[name], places=9)

    def test_unequal_counts_weigh_in_both_orders(self):
        rows = mos_rows(fit.MOS_SIZES_UM)
        rows[0] = dict(rows[0], pairs=100, beta_sigma=rows[0]["beta_sigma"] * 1.2)
        forward = fit.beta_fit(rows)
        backward = fit.beta_fit(rows[::-1])
        for key in forward:
            self.assertAlmostEqual(forward[key].value, backward[key].value, places=12)
            self.assertAlmostEqual(forward[key].error, backward[key].error, places=12)

    def test_no_negative_coefficient(self):
        # A long-channel point below the law without a length term asks for a negative dL^2.
        law = dict(MOS_LAW, length=0.0)
        rows = mos_rows(fit.MOS_SIZES_UM, law=law)
        for row in rows:
            if row["length_um"] <= 1.0:
                row["beta_sigma"] *= 0.9
        found = fit.beta_fit(rows)
        self.assertEqual(found["length_um"].value, 0.0)
        self.assertGreater(found["beta_um"].value, 0.0)
        self.assertGreater(found["width_um"].value, 0.0)

    def test_square_sizes_cannot_tell_width_from_length(self):
        with self.assertRaisesRegex(FrastError, "cannot tell"):
            fit.beta_fit(mos_rows([(1.0, 1.0), (3.0, 3.0), (10.0, 10.0)]))

    def test_resistor_law_recovered_in_both_orders(self):
        for sizes in (fit.RESISTOR_SIZES_UM, fit.RESISTOR_SIZES_UM[::-1]):
            found = fit.resistor_fit(resistor_rows(sizes))
            for key, name in (("sheet_um", "sheet"), ("width_um15", "width"), ("length_um15", "length")):
                self.assertAlmostEqual(found[key].value, RESISTOR_LAW[name], places=9)

    def test_hbt_law_recovered_in_both_orders(self):
        for points in (fit.HBT_POINTS, fit.HBT_POINTS[::-1]):
            found = fit.hbt_fit(hbt_rows(points))
            self.assertAlmostEqual(found["instance_sigma"].value, HBT_LAW["spread"], places=9)
            self.assertAlmostEqual(found["nx_exponent"].value, HBT_LAW["nx"], places=9)
            self.assertAlmostEqual(found["instances_exponent"].value, HBT_LAW["instances"], places=9)

    def test_hbt_exponent_error_from_the_sample_errors(self):
        # Two points one decade apart: the slope's error is sqrt(2) sample errors over ln 10.
        rows = hbt_rows([(1, 1), (10, 1), (1, 10)], samples=501)
        expected = math.sqrt(2) / math.sqrt(2 * 500) / math.log(10)
        self.assertAlmostEqual(fit.hbt_fit(rows)["nx_exponent"].error, expected, places=9)

    def test_hbt_needs_two_instance_counts(self):
        with self.assertRaisesRegex(FrastError, "two instance counts"):
            fit.hbt_fit(hbt_rows([(1, 1), (2, 1), (4, 1), (10, 1)]))

    def test_nearest_level_in_both_orders(self):
        values = [20.0, 16.0, 13.0, 3.5, 2.8]
        self.assertEqual(fit.nearest_level(values, 15.0), 1)
        self.assertEqual(fit.nearest_level(values[::-1], 15.0), 3)
        self.assertEqual(fit.nearest_level(values, 3.0), 4)
        self.assertEqual(fit.nearest_level(values[::-1], 3.0), 0)

    def test_nearest_level_too_far(self):
        with self.assertRaisesRegex(FrastError, "gm/ID = 15"):
            fit.nearest_level([30.0, 12.4, 3.0], 15.0)


# READING A RUN

def diode_vgs(current_a, squares, threshold_v, beta):
    """Gate-source voltage of a diode with the interpolation law I = 2 n beta UT^2 [ln(1 + e^x)]^2."""
    slope = 1.3 * 0.02585
    specific = 2 * slope * 0.02585 * 200e-6 * squares * (1 + beta)
    return threshold_v + 2 * slope * math.log(math.expm1(math.sqrt(current_a / specific)))


def synthetic_columns(run, pairs):
    """The vectors a MosRun would write, for devices that follow diode_vgs with the given (dVT, dbeta/beta)."""
    squares = run.width_um / run.length_um
    currents = []
    for density in fit.density_levels():
        currents += [density * squares, density * squares * (1 + fit.CURRENT_STEP)]
    sign = -1.0 if fit.is_pmos(run.device) else 1.0
    offset = fit.SUPPLY_V if fit.is_pmos(run.device) else 0.0

    def vector(threshold, beta):
        return [offset + sign * diode_vgs(current, squares, 0.7 + threshold, beta) for current in currents]

    columns = {"v(nominal)": vector(0.0, 0.0)}
    for index, ((first_vt, first_beta), (second_vt, second_beta)) in enumerate(pairs):
        columns[f"v(a{index})"] = vector(first_vt, first_beta)
        columns[f"v(b{index})"] = vector(second_vt, second_beta)
    return columns


class RunReadingTest(unittest.TestCase):

    def setUp(self):
        draws = numpy.random.default_rng(7).normal(size=(40, 2, 2))
        self.pairs = [((first[0] * 0.002, first[1] * 0.01), (second[0] * 0.002, second[1] * 0.01))
                      for first, second in draws]
        self.threshold = numpy.std([first[0] - second[0] for first, second in self.pairs], ddof=1) / math.sqrt(2)
        self.beta = numpy.std([first[1] - second[1] for first, second in self.pairs], ddof=1) / math.sqrt(2)

    def test_pairs_solved_for_threshold_and_current_factor(self):
        for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
            run = fit.MosRun(device, 2.0, 5.0, len(self.pairs), 1)
            row = fit.mos_row(run, synthetic_columns(run, self.pairs))
            with self.subTest(device=device):
                self.assertAlmostEqual(row["gm_over_id_low"], 15.0, delta=1.5)
                self.assertAlmostEqual(row["gm_over_id_high"], 3.0, delta=0.3)
                self.assertAlmostEqual(row["threshold_sigma_v"] / self.threshold, 1.0, delta=0.02)
                self.assertAlmostEqual(row["beta_sigma"] / self.beta, 1.0, delta=0.02)

    def test_missing_vector_fails(self):
        run = fit.MosRun("sg13_hv_nmos", 2.0, 5.0, len(self.pairs), 1)
        columns = synthetic_columns(run, self.pairs)
        del columns["v(b7)"]
        with self.assertRaisesRegex(FrastError, r"wrote no v\(b7\)"):
            fit.mos_row(run, columns)

    def test_short_vector_fails(self):
        run = fit.MosRun("sg13_hv_nmos", 2.0, 5.0, len(self.pairs), 1)
        columns = synthetic_columns(run, self.pairs)
        columns["v(a3)"] = columns["v(a3)"][:-1]
        with self.assertRaisesRegex(FrastError, r"points of v\(a3\)"):
            fit.mos_row(run, columns)

    def test_value_that_is_not_a_number_fails(self):
        run = fit.HbtRun(fit.HBT_DEVICE, 1, 1, 3, 1)
        columns = {"i(vc0)": [1e-6], "i(vc1)": [float("nan")], "i(vc2)": [1.1e-6]}
        with self.assertRaisesRegex(FrastError, "not a number"):
            fit.hbt_row(run, columns)

    def test_typical_device_that_does_not_rise_fails(self):
        run = fit.MosRun("sg13_hv_nmos", 2.0, 5.0, len(self.pairs), 1)
        columns = synthetic_columns(run, self.pairs)
        columns["v(nominal)"] = [0.8] * len(columns["v(nominal)"])
        with self.assertRaisesRegex(FrastError, "does not rise"):
            fit.mos_row(run, columns)


# TABLE FILE

class TableFileTest(unittest.TestCase):

    def test_round_trip(self):
        table = matching.read_table(TABLE)
        runs = matching.read_runs(TABLE)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "matching.toml"
            matching.write_table(table, runs, path)
            self.assertEqual(matching.read_table(path), table)
            self.assertEqual(matching.read_runs(path), runs)
            self.assertEqual(path.read_text(), TABLE.read_text())

    def test_negative_exponent_reads(self):
        self.assertEqual(matching.read_table(CASES / "matching_negative_exponent.toml").hbt.nx_exponent, -0.02)

    def test_garbled_tables_fail(self):
        cases = {
            "matching_no_such_table.toml": "is missing",
            "matching_not_toml.toml": "is not valid TOML",
            "matching_no_hbt.toml": r"the section \[hbt\] is missing",
            "matching_missing_key.toml": "mos.sg13_hv_nmos.beta_um is missing",
            "matching_negative_threshold.toml": "mos.sg13_hv_pmos.threshold_v_um = -0.0045 is not a finite positive",
            "matching_zero_error.toml": "hbt.nx_exponent_error = 0.0 is not a finite positive",
            "matching_unknown_key.toml": "unknown key resistor.sheet",
            "matching_nan_sigma.toml": r"hbt.runs\[1\].sigma = nan is not a finite positive",
        }
        for name, message in cases.items():
            with self.subTest(case=name):
                with self.assertRaisesRegex(FrastError, message) as caught:
                    matching.read_table(CASES / name)
                self.assertIn(name, str(caught.exception))
                self.assertIn("`frast fit` (make fit)", str(caught.exception))

    def test_kit_readers(self):
        self.assertGreater(matching.kit_hbt_sigma(), 0)
        self.assertGreater(matching.kit_resistor().sheet_um, 0)
        with self.assertRaisesRegex(FrastError, "is missing"):
            matching.kit_hbt_sigma(model=CASES / "no_such_hbt_mismatch.lib")
        with self.assertRaisesRegex(FrastError, "is missing"):
            matching.kit_resistor(model=CASES / "no_such_resistor_mismatch.lib")

    def test_no_workers_fails(self):
        self.assertEqual(cli.main(["fit", "--jobs", "0", "--out", str(CASES / "no_such_output.toml")]), 2)
        self.assertFalse((CASES / "no_such_output.toml").exists())


if __name__ == "__main__":
    unittest.main()
