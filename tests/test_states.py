import re
import tempfile
import unittest
from pathlib import Path

from frast import FrastError, ngspice, states

CASES = Path(__file__).resolve().parent / "cases" / "states"
NETS = ["y", "xdut.bit0", "xdut.flat"]
CODES = [0, 1, 2, 3]
CONDITIONS = [states.Condition("tt", 3.3, 27.0), states.Condition("slow", 3.0, 27.0)]


def tables():
    complete = states.read_log((CASES / "complete.log").read_text(), NETS, CODES, "complete")
    shifted = {net: {code: value + 0.1 for code, value in values.items()} for net, values in complete.items()}
    return [complete, shifted]


def evaluate(text, vdd, temperature, code):
    """Each net's stored value as ngspice evaluates it, after the state selection of a bench that assumed
    the temperature of the stored conditions."""
    lines = ["stored values", f".param vdd={vdd:g}", f".temp {temperature:g}", f".param {states.CODE}={code}"]
    for line in text.splitlines():
        match = re.match(r"^\.nodeset v\((\S+)\)=(\{.*\})$", line)
        if match:
            lines.append(f".csparam value{NETS.index(match.group(1))}={match.group(2)}")
        else:
            lines.append(line)
    lines += states.include_lines("two")[1:]
    lines += ["vsupply VDD 0 {vdd}", "rload VDD 0 1k", ".control"] + states.select_lines()
    lines += ["op"] + [f'echo "net{index} = $&value{index}"' for index in range(len(NETS))] + [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        return ngspice.run("\n".join(lines) + "\n", folder, "stored")


class DigestTest(unittest.TestCase):

    def setUp(self):
        self.netlist = (CASES / "netlist.spice").read_text()

    def test_comment_leaves_the_digest(self):
        commented = self.netlist.replace("* a comment", "* another comment") + "* one more line\n"
        commented = commented.replace("b=0\n", "b=0 $ inline note\n")
        self.assertEqual(states.digest([commented]), states.digest([self.netlist]))

    def test_changed_device_changes_the_digest(self):
        changed = self.netlist.replace("l=2u", "l=3u")
        self.assertNotEqual(states.digest([changed]), states.digest([self.netlist]))

    def test_order_of_texts_counts(self):
        self.assertNotEqual(states.digest(["a", "b"]), states.digest(["b", "a"]))

    def test_stored_digest_is_read_back(self):
        text = states.text("two", "abc123", CONDITIONS, tables(), NETS)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "two.nodeset"
            self.assertIsNone(states.stored_digest(path))
            path.write_text(text)
            self.assertEqual(states.stored_digest(path), "abc123")


class PowerUpLogTest(unittest.TestCase):

    def test_complete_log(self):
        found = states.read_log((CASES / "complete.log").read_text(), NETS, CODES, "complete")
        self.assertEqual(found["xdut.bit0"], {0: 0.0, 1: 3.3, 2: 0.0, 3: 3.3})

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(FrastError, "garbled"):
            states.read_log((CASES / "garbled.log").read_text(), NETS, CODES, "garbled")

    def test_net_missing_at_one_code_fails(self):
        with self.assertRaisesRegex(FrastError, r"xdut.bit0 at code 3"):
            states.read_log((CASES / "missing_net.log").read_text(), NETS, CODES, "missing")

    def test_net_outside_the_group_fails(self):
        with self.assertRaisesRegex(FrastError, "xdut.other"):
            states.read_log((CASES / "unknown_net.log").read_text(), NETS, CODES, "unknown")

    def test_missing_condition_fails(self):
        with self.assertRaisesRegex(FrastError, "2 conditions but 1 power-ups"):
            states.text("two", "abc123", CONDITIONS, tables()[:1], NETS)


class ExpressionTest(unittest.TestCase):

    def test_flat_net_is_one_value(self):
        self.assertEqual(states.code_expression({0: 0.60001, 1: 0.60003}), "0.60002")

    def test_moving_net_is_a_table_on_the_code(self):
        self.assertEqual(states.code_expression({0: 1.2, 1: 1.25}), f"({states.CODE}==0 ? 1.2 : 1.25)")

    def test_ngspice_reads_the_value_of_its_condition_and_code(self):
        text = states.text("two", "abc123", CONDITIONS, tables(), NETS)
        for condition, vdd, code, expected in ((0, 3.3, 2, 1.3), (1, 3.0, 1, 1.35), (1, 3.0, 3, 1.45)):
            with self.subTest(vdd=vdd, code=code):
                figures = evaluate(text, vdd, 27, code)
                self.assertAlmostEqual(figures["net0"], expected, places=6)
                self.assertAlmostEqual(figures["net1"], tables()[condition]["xdut.bit0"][code], places=6)

    def test_run_at_another_temperature_reads_its_own_state(self):
        # The bench assumed 27 C, so a run at -40 C resets to the state stored for -40 C.
        cold = [CONDITIONS[0], states.Condition("cold", 3.3, -40.0)]
        text = states.text("two", "abc123", cold, tables(), NETS)
        for temperature, table in ((27, 0), (-40, 1)):
            with self.subTest(temperature=temperature):
                figures = evaluate(text, 3.3, temperature, 2)
                self.assertAlmostEqual(figures["net0"], tables()[table]["y"][2], places=6)

    def test_run_without_stored_state_stops(self):
        text = states.text("two", "abc123", CONDITIONS, tables(), NETS)
        for vdd, temperature in ((3.6, 27), (3.3, 125)):
            with self.subTest(vdd=vdd, temperature=temperature):
                self.assertEqual(evaluate(text, vdd, temperature, 0), {})


if __name__ == "__main__":
    unittest.main()
