import tempfile
import unittest

from frast import FrastError, ngspice, settle

TAU_RISE_NS = 50
TAU_FALL_NS = 100
RISE_NS = 100
FALL_NS = 2100
STOP_NS = 4100

# A single pole reaches 1 % of its final value after ln(100) time constants.
LN_100 = 4.60517


def deck(lines):
    """A rise from 0 to 1 with one time constant and a fall from 2 to 1 with another, in one transient."""
    rise, fall = RISE_NS * 1e-9, FALL_NS * 1e-9
    wave = (f"(time < {rise}) ? 0 : ((time < {fall}) ? 1 - exp(-(time - {rise})/{TAU_RISE_NS}n)"
            f" : 1 + exp(-(time - {fall})/{TAU_FALL_NS}n))")
    return "\n".join(["settling of a known single pole", f"bwave wave 0 v = {wave}", "rload wave 0 1k",
                      ".control", f"tran 1n {STOP_NS}n", "linearize v(wave)"] + lines
                     + ['echo "rise = $&rise"', 'echo "fall = $&fall"', ".endc", ".end", ""])


class SettleTest(unittest.TestCase):

    def run_deck(self, text):
        with tempfile.TemporaryDirectory() as folder:
            return ngspice.run(text, folder, "settle", expect=["rise", "fall"])

    def test_single_pole_rising_and_falling(self):
        lines = settle.control_lines("v(wave)", RISE_NS * 1e-9, (FALL_NS - 1) * 1e-9, 0.01, "rise")
        lines += settle.control_lines("v(wave)", FALL_NS * 1e-9, (STOP_NS - 1) * 1e-9, 0.01, "fall")
        figures = self.run_deck(deck(lines))
        # The edges have different time constants, so a swapped edge or a factor of 2 fails.
        self.assertAlmostEqual(figures["rise"], LN_100 * TAU_RISE_NS, delta=2.0)
        self.assertAlmostEqual(figures["fall"], LN_100 * TAU_FALL_NS, delta=2.0)

    def test_a_wider_band_settles_sooner(self):
        lines = settle.control_lines("v(wave)", RISE_NS * 1e-9, (FALL_NS - 1) * 1e-9, 0.02, "rise")
        lines += settle.control_lines("v(wave)", FALL_NS * 1e-9, (STOP_NS - 1) * 1e-9, 0.02, "fall")
        figures = self.run_deck(deck(lines))
        self.assertAlmostEqual(figures["rise"], 3.91202 * TAU_RISE_NS, delta=2.0)
        self.assertAlmostEqual(figures["fall"], 3.91202 * TAU_FALL_NS, delta=2.0)

    def test_a_flat_window_settles_at_once(self):
        lines = settle.control_lines("v(wave)", 10e-9, 90e-9, 0.01, "rise")
        lines += settle.control_lines("v(wave)", 3000e-9, (STOP_NS - 1) * 1e-9, 0.01, "fall")
        figures = self.run_deck(deck(lines))
        self.assertEqual(figures["rise"], 0.0)
        self.assertEqual(figures["fall"], 0.0)

    def test_bad_arguments_fail(self):
        for arguments in (("v(x)", 1e-9, 2e-9, 0.01, "bad name"), ("v(x)", 2e-9, 1e-9, 0.01, "late"),
                          ("v(x)", -1e-9, 2e-9, 0.01, "early"), ("v(x)", 1e-9, 2e-9, 0.0, "narrow"),
                          ("v(x)", 1e-9, 2e-9, 1.0, "wide")):
            with self.subTest(arguments=arguments), self.assertRaises(FrastError):
                settle.control_lines(*arguments)

    def test_a_missing_signal_fails(self):
        lines = settle.control_lines("v(nowhere)", RISE_NS * 1e-9, (FALL_NS - 1) * 1e-9, 0.01, "rise")
        lines += settle.control_lines("v(wave)", FALL_NS * 1e-9, (STOP_NS - 1) * 1e-9, 0.01, "fall")
        with self.assertRaises(FrastError):
            self.run_deck(deck(lines))


if __name__ == "__main__":
    unittest.main()
