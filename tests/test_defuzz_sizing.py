import math
import os
import subprocess
import sys
import tempfile
import unittest
from dataclasses import dataclass
from pathlib import Path

from frast import drivers, translinear
from frast.defuzz import budget
from frast.defuzz import sizing as defuzz_sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Permittivity of silicon dioxide in F/m.
OXIDE_F_M = 3.9 * 8.8541878128e-12


@dataclass(frozen=True)
class Mismatch:
    threshold: float


@dataclass(frozen=True)
class Output:
    mismatch: Mismatch


class OutputMirrorErrorTest(unittest.TestCase):

    def test_flat_gm_over_id_is_a_gain(self):
        points = budget.md_dc_points()
        output = Output(Mismatch(0.002))
        flat = {current: 8.0 for current in defuzz_sizing.OUTPUT_CURRENTS_A}
        outputs = defuzz_sizing.mirror_outputs(points, output, flat)
        found = translinear.calibrated_error_pct(points.points, outputs, points.calibration)
        self.assertAlmostEqual(found.error_pct, 0.0, places=9)

    def test_hand_calculation_at_fifteen_microamps(self):
        # gm/ID 20 % higher at 15 uA than at the calibration points of 5 and 25 uA.
        points = budget.md_dc_points()
        threshold = 0.002
        output = Output(Mismatch(threshold))
        values = {current: 12.0 if math.isclose(current, 15e-6) else 10.0 for current in defuzz_sizing.OUTPUT_CURRENTS_A}
        outputs = defuzz_sizing.mirror_outputs(points, output, values)
        offset = 3.5 * math.sqrt(2) * threshold / 10.0
        hand = 15e-6 * ((1 + 12.0 * offset) / (1 + 10.0 * offset) - 1) / 25e-6 * 100
        found = translinear.calibrated_error_pct(points.points, outputs, points.calibration)
        self.assertAlmostEqual(found.error_pct, hand, places=9)
        self.assertEqual(found.point, (30e-6, 10e-6))


class FloorplanTest(unittest.TestCase):

    def test_tie_strips_just_past_the_latch_up_distance(self):
        self.assertEqual(defuzz_sizing.tie_strips(40.0), 2)
        self.assertEqual(defuzz_sizing.tie_strips(40.01), 3)
        self.assertEqual(defuzz_sizing.tie_strips(156.2), 5)


class CapacitorTest(unittest.TestCase):

    def test_density_against_the_oxide(self):
        # In inversion the gate capacitance approaches the oxide's, eps_ox / tox, with tox the
        # kit's lp_tox of sg13_hv_pmos.
        with tempfile.TemporaryDirectory() as folder:
            density = drivers.capacitance_density(defuzz_sizing.CAPACITOR_DEVICE, defuzz_sizing.CAPACITOR_GATE_V,
                                                  "ss", 3.0, 27.0, folder)
        oxide = OXIDE_F_M / 7.4256e-9 * 1e-12
        self.assertTrue(0.8 < density / oxide <= 1.0, f"{density * 1e15:.3f} fF/um2 against {oxide * 1e15:.3f}")


class CommandTest(unittest.TestCase):

    def test_missing_matching_table_writes_nothing(self):
        with tempfile.TemporaryDirectory() as out:
            result = subprocess.run(
                [sys.executable, "-m", "frast", "size", "--matching", str(CASES / "no_such_matching.toml"),
                 "--out", str(Path(out) / "sizes.toml"), "--report", str(Path(out) / "sizing.md")],
                cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)
            self.assertEqual(result.returncode, 2)
            self.assertIn("no_such_matching.toml", result.stderr)
            self.assertIn("frast fit", result.stderr)
            self.assertEqual(list(Path(out).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
