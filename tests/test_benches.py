import tempfile
import unittest
from pathlib import Path

from frast import FrastError, ngspice
from frast.defuzz import scalers, sizing

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "scalers_stub.spice"


def run_on_stub(deck, expect, num2=2.0, den4=1.0, den_offset=0.0, num_bump=0.0, den_bump=0.0, stub=STUB):
    text = deck.replace(".include ../cells/scalers.spice", f".include {stub}")
    parameters = (f".param num2={num2} den4={den4} den_offset={den_offset} "
                  f"num_bump={num_bump} den_bump={den_bump}\n")
    text = text.replace(f".include {stub}\n", f".include {stub}\n.param vdd=3.3\n" + parameters)
    with tempfile.TemporaryDirectory() as folder:
        return ngspice.run(text, folder, "bench", expect=expect)


class ScalerDcBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.deck = scalers.bench_dc(sizing.read_sizes(ROOT / "design" / "sizes.toml"))

    def test_worst_output_in_both_orders(self):
        figures = run_on_stub(self.deck, ["ratio_error_pct"], num2=2 * 1.006, den4=1.003)
        self.assertAlmostEqual(figures["ratio_error_pct"], 0.6, places=4)
        figures = run_on_stub(self.deck, ["ratio_error_pct"], num2=2 * 1.003, den4=1.006)
        self.assertAlmostEqual(figures["ratio_error_pct"], 0.6, places=4)

    def test_one_microamp_kept_apart(self):
        # 10 nA of offset is 1 % of 1 uA and 0.5 % of 2 uA, the lowest height of the row.
        figures = run_on_stub(self.deck, ["ratio_error_pct", "ratio_error_1ua_pct"], den_offset=10e-9)
        self.assertAlmostEqual(figures["ratio_error_pct"], 0.5, places=4)
        self.assertAlmostEqual(figures["ratio_error_1ua_pct"], 1.0, places=4)

    def test_missing_cell_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as empty:
            empty.write("* no cell here\n")
            empty.flush()
            with self.assertRaises(FrastError):
                run_on_stub(self.deck, ["ratio_error_pct"], stub=Path(empty.name))


class ScalerReleaseBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.deck = scalers.bench_release(sizing.read_sizes(ROOT / "design" / "sizes.toml"))

    def test_larger_surge_in_both_orders(self):
        # NUM settles at 75 uA and DEN at 25 uA with every height at 5 uA.
        figures = run_on_stub(self.deck, ["release_peak_ratio"], num_bump=0.3 * 75e-6, den_bump=0.2 * 25e-6)
        self.assertAlmostEqual(figures["release_peak_ratio"], 1.3, places=2)
        figures = run_on_stub(self.deck, ["release_peak_ratio"], num_bump=0.2 * 75e-6, den_bump=0.3 * 25e-6)
        self.assertAlmostEqual(figures["release_peak_ratio"], 1.3, places=2)

    def test_no_surge_reads_one(self):
        figures = run_on_stub(self.deck, ["release_peak_ratio"])
        self.assertAlmostEqual(figures["release_peak_ratio"], 1.0, places=3)


if __name__ == "__main__":
    unittest.main()
