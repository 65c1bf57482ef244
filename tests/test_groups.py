import tempfile
import unittest
from pathlib import Path

from frast import FrastError, spec
from frast.defuzz import groups, md, sizing, studies

ROOT = Path(__file__).resolve().parents[1]


class ConditionsTest(unittest.TestCase):

    def setUp(self):
        self.limits = spec.read_limits(ROOT / "signoff" / "defuzz.limits.toml")

    def test_binding_corners_by_default(self):
        found = groups.conditions(self.limits)
        self.assertEqual([(item.name, item.vdd, item.temp) for item in found],
                         [("tt", 3.3, 27.0), ("slow", 3.0, 27.0), ("fast", 3.6, 27.0)])

    def test_crossing_by_name(self):
        found = groups.conditions(self.limits, ("slow_cold",))
        self.assertEqual([(item.name, item.vdd, item.temp) for item in found], [("slow_cold", 3.0, -40.0)])

    def test_unknown_condition_fails(self):
        with self.assertRaisesRegex(FrastError, "no corner nocorner"):
            groups.conditions(self.limits, ("nocorner",))

    def test_study_conditions_follow_the_specification(self):
        # The study's own table must name the sections, supply and temperature of the limits.
        for name, (process, hbt, res, vdd, temperature) in studies.CONDITIONS.items():
            with self.subTest(condition=name):
                corner = spec.corner(self.limits, name)
                self.assertEqual((process, hbt, res, vdd, float(temperature)),
                                 (f"mos_{corner['process']}", f"hbt_{corner['hbt']}", f"res_{corner['res']}",
                                  float(corner["vdd"]), float(corner["temp"])))


class SelectedGroupsTest(unittest.TestCase):

    def setUp(self):
        self.sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")
        self.limits = spec.read_limits(ROOT / "signoff" / "defuzz.limits.toml")

    def write(self, folder, only):
        out = Path(folder) / "states"
        powered = groups.write_states(self.sizes, self.limits, ROOT / "cells", ROOT / "design" / "states", out,
                                      Path(folder) / "work", 1, only=only)
        return powered, sorted(path.name for path in out.iterdir())

    def test_no_group_selected_powers_nothing_up(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.write(folder, set()), ([], []))

    def test_selected_group_with_its_committed_digest_is_copied(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.write(folder, {md.STATES}), ([], [f"{md.STATES}.nodeset"]))


if __name__ == "__main__":
    unittest.main()
