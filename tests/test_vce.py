import re
import unittest
from pathlib import Path

from frast import FrastError, netlist
from frast.defuzz import cref, devices, md, sizing

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("md_dc", "md_step", "md_ratio_step", "md_startup", "cref_startup")
TERM = re.compile(r"vecmax\(v\(([^()]+)\)(?: - v\(([^()]+)\))?\)")


def read_pairs(deck):
    """(collector, emitter) of every Vce term that a deck folds into its largest Vce; None is VSS."""
    pairs = set()
    for line in deck.splitlines():
        if "vce_max" not in line or not line.startswith("let "):
            continue
        for collector, emitter in TERM.findall(line):
            pairs.add((collector, emitter or None))
    return pairs


def netlist_pairs(deck, cells):
    """(collector, emitter) bench nets of every npn13G2 of the deck's instances, read from the cells'
    netlists."""
    pairs = set()
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] not in cells:
            continue
        circuit = cells[words[-1]]
        outer = dict(zip(circuit.ports, words[1:-1]))
        for instance in circuit.instances:
            if instance.model != "npn13G2":
                continue
            collector, _, emitter = (outer.get(net, f"{words[0]}.{net}") for net in instance.nets[:3])
            pairs.add((collector, None if emitter == "0" else emitter))
    return pairs


class VceTermsTest(unittest.TestCase):

    def setUp(self):
        self.cells = {name: netlist.read_file(ROOT / "cells" / f"{name}.spice") for name in ("scalers", "cref", "md")}

    def test_every_bench_reads_each_hbt_between_its_own_nets(self):
        for bench in BENCHES:
            with self.subTest(bench=bench):
                deck = (ROOT / "benches" / f"{bench}.sp").read_text()
                expected = netlist_pairs(deck, self.cells)
                self.assertTrue(expected)
                self.assertEqual(read_pairs(deck), expected)

    def test_qy_is_read_from_y_to_p(self):
        deck = (ROOT / "benches" / "md_dc.sp").read_text()
        self.assertIn(("Y", "P"), read_pairs(deck))
        self.assertNotIn(("Y", "NUM"), read_pairs(deck))

    def test_swapped_pair_fails(self):
        deck = (ROOT / "benches" / "md_dc.sp").read_text()
        self.assertIn("vecmax(v(Y) - v(P))", deck)
        swapped = deck.replace("vecmax(v(Y) - v(P))", "vecmax(v(P) - v(Y))")
        self.assertNotEqual(read_pairs(swapped), netlist_pairs(swapped, self.cells))

    def test_emitter_read_as_the_old_node_a_fails(self):
        deck = (ROOT / "benches" / "md_dc.sp").read_text()
        old = deck.replace("vecmax(v(Y) - v(P))", "vecmax(v(Y) - v(NUM))")
        self.assertNotEqual(read_pairs(old), netlist_pairs(old, self.cells))


class HbtTerminalsTest(unittest.TestCase):

    def setUp(self):
        self.sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")

    def test_terminals_follow_the_instance_line(self):
        pairs = devices.hbt_terminals(md.DUT, md.PORTS, md.groups(self.sizes))
        self.assertEqual(pairs, [("NUM", None), ("Y", "P"), ("DEN", None), ("xdut.oc", "E")])

    def test_inner_nets_are_read_through_the_instance(self):
        pairs = devices.hbt_terminals(cref.INSTANCE, cref.PORTS, cref.groups(self.sizes))
        self.assertIn(("xdut.vcn_q", "xdut.vcn_r"), pairs)

    def test_instance_line_of_the_wrong_length_fails(self):
        with self.assertRaisesRegex(FrastError, "nets for"):
            devices.hbt_terminals("xdut VDD 0 NUM md", md.PORTS, md.groups(self.sizes))

    def test_cell_without_hbt_fails(self):
        with self.assertRaisesRegex(FrastError, "no npn13G2"):
            devices.hbt_terminals(md.DUT, md.PORTS, [])


if __name__ == "__main__":
    unittest.main()
