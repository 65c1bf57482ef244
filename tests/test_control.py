import tempfile
import unittest

from frast import FrastError, control, ngspice

KEPT = (("level_high", "max", "v(a)"), ("level_low", "min", "v(a)"))


def kept_run(first, second):
    """Two DC sweeps of the source at a, from first and second (start, stop) pairs, with the kept figures."""
    lines = ["kept figures over two sweeps", "v1 a 0 0", "r1 a 0 1k", ".control"]
    lines += control.kept_start_lines(KEPT)
    for start, stop in (first, second):
        lines += [f"dc v1 {start} {stop} {0.5 if stop > start else -0.5}"] + control.kept_lines(KEPT)
    lines += control.kept_echo_lines(KEPT) + [".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        return ngspice.run("\n".join(lines), folder, "kept", expect=["level_high", "level_low"])


class KeptFigureTest(unittest.TestCase):

    def test_largest_and_least_in_both_orders(self):
        for first, second in (((0, 1), (3, 2)), ((3, 2), (0, 1))):
            with self.subTest(first=first):
                figures = kept_run(first, second)
                self.assertAlmostEqual(figures["level_high"], 3.0, places=6)
                self.assertAlmostEqual(figures["level_low"], 0.0, places=6)

    def test_name_both_max_and_min_fails(self):
        with self.assertRaisesRegex(FrastError, "both a max and a min"):
            control.kinds((("level", "max", "v(a)"), ("level", "min", "v(b)")))

    def test_unknown_kind_fails(self):
        with self.assertRaisesRegex(FrastError, "neither a max nor a min"):
            control.kinds((("level", "mean", "v(a)"),))


class OperatingPointMatchTest(unittest.TestCase):

    def test_difference_against_a_hand_calculation(self):
        # The operating point holds a at 1 V; the transient ends with a at 1.5 V. The divider puts b at
        # half of a, so the nets differ by 500 mV at most and the supply current by 50 %.
        lines = ["operating point against the end of a transient", "v1 a 0 dc 1 pwl(0 0 1u 1.5)",
                 "r1 a b 1k", "r2 b 0 1k", ".control", "op", "set op_plot = $curplot", "tran 10n 2u uic"]
        lines += control.op_match_lines(["a", "b"], (("supply_pct", "i(v1)"),))
        lines += [".endc", ".end", ""]
        with tempfile.TemporaryDirectory() as folder:
            figures = ngspice.run("\n".join(lines), folder, "match", expect=["supply_pct", "op_match_net_mv"])
        self.assertAlmostEqual(figures["op_match_net_mv"], 500.0, places=3)
        self.assertAlmostEqual(figures["supply_pct"], 50.0, places=3)

    def test_no_nets_fails(self):
        with self.assertRaisesRegex(FrastError, "at least one net"):
            control.op_match_lines([], (("supply_pct", "i(v1)"),))


if __name__ == "__main__":
    unittest.main()
