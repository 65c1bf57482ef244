import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from frast import FrastError, kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def frast(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "frast", *arguments], cwd=ROOT,
                          env=environment or dict(os.environ), capture_output=True, text=True)


class KitTest(unittest.TestCase):

    def test_wrong_kit_name(self):
        result = frast("--kit", "nokit", "size", "--out", "/nonexistent/sizes.toml")
        self.assertEqual(result.returncode, 2)
        self.assertIn("kit 'nokit' is not supported", result.stderr)

    def test_wrong_kit_in_specification(self):
        result = frast("--limits", str(CASES / "limits_nokit.toml"), "size", "--out", "/nonexistent/sizes.toml")
        self.assertEqual(result.returncode, 2)
        self.assertIn("kit 'nokit' is not supported", result.stderr)

    def test_missing_pdk_root(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        result = frast("size", "--out", "/nonexistent/sizes.toml", environment=environment)
        self.assertEqual(result.returncode, 2)
        self.assertIn("PDK_ROOT is not set", result.stderr)

    def test_pdk_root_without_kit(self):
        with tempfile.TemporaryDirectory() as empty:
            environment = dict(os.environ, PDK_ROOT=empty)
            result = frast("size", "--out", "/nonexistent/sizes.toml", environment=environment)
        self.assertEqual(result.returncode, 2)
        self.assertIn("holds no ihp-sg13g2", result.stderr)

    def test_garbled_sizes_write_nothing(self):
        with tempfile.TemporaryDirectory() as out:
            result = frast("schematic", "--sizes", str(CASES / "sizes_garbled.toml"), "--out", out)
            self.assertEqual(result.returncode, 2)
            self.assertIn("sizes_garbled.toml", result.stderr)
            self.assertEqual(list(Path(out).iterdir()), [])

    def test_layer_table_agrees_with_stream_map(self):
        mapping = {}
        for line in kit.tech_path("klayout", "tech", "sg13g2.map").read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[1].startswith("NET"):
                mapping[words[0]] = (int(words[2]), int(words[3]))
        self.assertGreaterEqual(len(mapping), 7)
        for name, pair in mapping.items():
            self.assertEqual(kit.layer(f"{name}.drawing"), pair, name)

    def test_unknown_layer_and_rule(self):
        with self.assertRaises(FrastError):
            kit.layer("Metal9.drawing")
        with self.assertRaises(FrastError):
            kit.rule("No_such_rule")
        with self.assertRaisesRegex(FrastError, "DRC deck's rule table has no rule 'No_such_rule'"):
            kit.drc_rule("No_such_rule")

    def test_corner_lines_by_name_without_capacitors(self):
        lines = kit.corner_lib_lines(process="ss", hbt="wcs", res="bcs", cap=None, full_path=False)
        self.assertEqual(lines, [".lib cornerMOShv.lib mos_ss", ".lib cornerHBT.lib hbt_wcs", ".lib cornerRES.lib res_bcs"])
        with self.assertRaisesRegex(FrastError, "hbt corner 'slow'"):
            kit.corner_lib_lines(hbt="slow", cap=None, full_path=False)

    def test_deck_rules_agree_with_the_rules_of_the_pcells(self):
        for name in ("LU_b", "M1_e", "M1_e_w", "Mn_e", "Mn_f_cr"):
            self.assertEqual(kit.drc_rule(name), float(kit.rules()[name]), name)


if __name__ == "__main__":
    unittest.main()
