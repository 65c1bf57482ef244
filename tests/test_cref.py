import re
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from frast import FrastError, netlist, ngspice, runlog, xschem
from frast.defuzz import cref, sizing
from frast.defuzz.studies import CORNERS, at_corner, prepare

ROOT = Path(__file__).resolve().parents[1]
CODE_LINE = re.compile(r"^code (\d+) Iy (\S+) A$")


def run_bench(deck, corner, folder):
    """The figures and the log of a cref bench at one of the three corners."""
    text = at_corner(deck, ("cref",), corner)
    run_folder = prepare(Path(folder) / corner, ROOT / "cells", ("cref",), ROOT / "design" / "states")
    figures = ngspice.run(text, run_folder, "cref_dc", expect=["step_error_steps", "correction_pct"])
    return figures, (run_folder / "cref_dc.log").read_text()


class CrefViewsTest(unittest.TestCase):

    def setUp(self):
        self.sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")

    def test_netlist_of_the_schematic_equals_the_device_list(self):
        drawn = netlist.read_file(ROOT / "cells" / "cref.spice")
        listed = netlist.read_circuit("\n".join(cref.spice_subcircuit(self.sizes)), "cref device list")
        self.assertEqual(netlist.differences(listed, drawn), [])

    def test_schematic_has_no_overlap(self):
        self.assertEqual(xschem.overlaps(ROOT / "xschem" / "cref.sch"), [])

    def test_reference_holds_base_and_centre_cells(self):
        trim = self.sizes["trim"]
        names = [device.name for group in cref.groups(self.sizes) for device in group.devices]
        whole = [name for name in names if re.fullmatch(r"MDR_unit\[\d+\]", name)]
        half = [name for name in names if re.fullmatch(r"MDH_unit\[\d+\]", name)]
        self.assertEqual(len(whole) + 0.5 * len(half), trim["base_units"] + (2 ** trim["bits"] - 1) / 2)

    def test_sizing_table_without_cref_fails(self):
        sizes = dict(self.sizes)
        del sizes["cref"]
        with self.assertRaisesRegex(FrastError, r"no \[cref\] table"):
            cref.groups(sizes)


class CrefBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")
        cls.folder = tempfile.TemporaryDirectory()
        deck = (ROOT / "benches" / "cref_dc.sp").read_text()
        with ThreadPoolExecutor(max_workers=3) as pool:
            runs = {corner: pool.submit(run_bench, deck, corner, cls.folder.name) for corner in CORNERS}
            cls.runs = {corner: run.result() for corner, run in runs.items()}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_corner_shift_against_the_sizing(self):
        # The bench prints the correction back to 5 uA; the sizing predicts c1's shift from tt.
        typical = 1 / (1 + self.runs["tt"][0]["correction_pct"] / 100)
        prediction = self.sizes["defuzz_prediction"]
        for corner, predicted in (("slow", prediction["c1_shift_slow_pct"]), ("fast", prediction["c1_shift_fast_pct"])):
            centre = 1 / (1 + self.runs[corner][0]["correction_pct"] / 100)
            shift = 100 * (centre / typical - 1)
            with self.subTest(corner=corner):
                self.assertLess(abs(shift - predicted), 0.25 * abs(predicted))

    def test_step_error_against_a_hand_calculation(self):
        figures, log = self.runs["tt"]
        currents = {}
        for line in log.splitlines():
            match = CODE_LINE.match(line.strip())
            if match:
                currents[int(match.group(1))] = float(match.group(2))
        codes = 2 ** self.sizes["trim"]["bits"]
        self.assertEqual(sorted(currents), list(range(codes)))
        mean = (currents[codes - 1] - currents[0]) / (codes - 1)
        worst = max(abs(currents[code + 1] - currents[code] - mean) for code in range(codes - 1)) / mean
        self.assertAlmostEqual(figures["step_error_steps"], worst, delta=1e-3)
        self.assertAlmostEqual(figures["step_pct"], 100 * mean / ((currents[7] + currents[8]) / 2), delta=1e-3)


class StoredStateNamesTest(unittest.TestCase):

    def test_wrong_net_name_in_the_states_fails_the_run(self):
        deck = at_corner((ROOT / "benches" / "cref_dc.sp").read_text(), ("cref",), "tt")

        def run(wrong):
            with tempfile.TemporaryDirectory() as folder:
                run_folder = prepare(Path(folder) / "work", ROOT / "cells", ("cref",), ROOT / "design" / "states")
                if wrong:
                    stored = run_folder.parent / "design" / "states" / "cref.nodeset"
                    text = stored.read_text()
                    self.assertEqual(text.count(".nodeset v(xdut.su)="), 1)
                    stored.write_text(text.replace(".nodeset v(xdut.su)=", ".nodeset v(xdut.sux)="))
                try:
                    ngspice.run(deck, run_folder, "cref_dc", expect=["step_error_steps"])
                    failed = False
                except FrastError:
                    failed = True
                return failed, (run_folder / "cref_dc.log").read_text()

        with ThreadPoolExecutor(max_workers=2) as pool:
            (clean_failed, clean_log), (wrong_failed, wrong_log) = pool.map(run, (False, True))
        self.assertFalse(clean_failed)
        self.assertEqual(runlog.counts(clean_log)["log_nodeset_warnings"], 0)
        # ngspice warns at the first reading and stops with a syntax error once reset reads the line again,
        # so the run gives no figure and its log lacks the end mark that the post script asks for.
        self.assertTrue(wrong_failed)
        self.assertIn("Nodeset on non-existent node - xdut.sux", wrong_log)
        with self.assertRaises(runlog.LogError):
            runlog.counts(wrong_log)

if __name__ == "__main__":
    unittest.main()
