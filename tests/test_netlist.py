import unittest
from pathlib import Path

from frast import FrastError, netlist
from frast.defuzz import cref, md, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def mirror(change=None):
    text = (CASES / "netlist_mirror.spice").read_text()
    if change is not None:
        old, new = change
        if old not in text:
            raise AssertionError(f"the case has no '{old}'")
        text = text.replace(old, new)
    return netlist.read_circuit(text, "case")


class ComparisonTest(unittest.TestCase):

    def test_same_netlist_has_no_difference(self):
        self.assertEqual(netlist.differences(mirror(), mirror()), [])

    def test_renamed_instances_have_no_difference(self):
        renamed = mirror(("XM1 mid1", "XM_chain[1] mid1"))
        self.assertEqual(netlist.differences(mirror(), renamed), [])

    def test_renamed_inner_net_is_matched_by_its_connections(self):
        renamed = mirror(("mid2", "tail"))
        self.assertEqual(netlist.differences(mirror(), renamed), [])

    def test_device_order_does_not_matter(self):
        text = (CASES / "netlist_mirror.spice").read_text().splitlines()
        devices = [line for line in text if line.startswith("X")]
        others = [line for line in text if not line.startswith("X")]
        turned = "\n".join(others[:2] + devices[::-1] + others[2:])
        self.assertEqual(netlist.differences(mirror(), netlist.read_circuit(turned, "turned")), [])

    def test_swapped_pins_differ(self):
        swapped = mirror(("XM4 OUT VCP mid2", "XM4 mid2 VCP OUT"))
        self.assertNotEqual(netlist.differences(mirror(), swapped), [])
        self.assertNotEqual(netlist.differences(swapped, mirror()), [])

    def test_moved_connection_differs(self):
        moved = mirror(("XM5 OUT OUT VSS", "XM5 OUT IN VSS"))
        self.assertNotEqual(netlist.differences(mirror(), moved), [])

    def test_changed_size_differs(self):
        found = netlist.differences(mirror(), mirror(("w=1u l=2u", "w=1u l=2.5u")))
        self.assertTrue(any("sg13_hv_nmos" in line for line in found), found)

    def test_changed_count_differs_in_either_order(self):
        fewer = mirror(("XQ1 IN IN VSS VSS npn13G2 Nx=1\n", ""))
        self.assertNotEqual(netlist.differences(mirror(), fewer), [])
        self.assertNotEqual(netlist.differences(fewer, mirror()), [])

    def test_changed_ports_differ(self):
        found = netlist.differences(mirror(), mirror(("IN OUT VCP", "OUT IN VCP")))
        self.assertTrue(any("ports" in line for line in found), found)

    def test_renamed_named_net_differs(self):
        found = netlist.differences(mirror(), mirror(("XM5 OUT OUT VSS", "XM5 OUT OUT VDD")))
        self.assertNotEqual(found, [])


class ReadingTest(unittest.TestCase):

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaisesRegex(FrastError, "never closed"):
            mirror((".ends", ""))

    def test_no_subcircuit_fails(self):
        with self.assertRaisesRegex(FrastError, "outside a .subckt"):
            mirror((".subckt mirror VDD VSS IN OUT VCP", ""))

    def test_line_without_nets_fails(self):
        with self.assertRaisesRegex(FrastError, "no nets and model"):
            mirror(("XQ1 IN IN VSS VSS npn13G2 Nx=1", "XQ1 npn13G2 Nx=1"))

    def test_garbled_parameter_fails(self):
        with self.assertRaisesRegex(FrastError, "no parameter"):
            mirror(("Nx=1", "Nx=1 =2"))

    def test_parameter_among_the_nets_fails(self):
        with self.assertRaisesRegex(FrastError, "among its nets"):
            mirror(("Nx=1", "Nx= 1"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(FrastError, "no such netlist"):
            netlist.read_file(CASES / "no_such_netlist.spice")


class CellNetlistTest(unittest.TestCase):
    """The netlists of the vector schematics against the device lists, and the scalers' against their
    netlist before the vectors, as graphs with instance names aside. cref and md have changed circuits
    since then (QX regulated), so only their device lists stand for them."""

    def setUp(self):
        self.sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")

    def test_scalers_equal_their_netlist_before_the_vectors(self):
        found = netlist.differences(netlist.read_file(CASES / "scalers_labels_only.spice"),
                                    netlist.read_file(ROOT / "cells" / "scalers.spice"))
        self.assertEqual(found, [])

    def test_netlists_keep_the_order_of_the_device_lists(self):
        # Each mismatch draw of the kit's models goes to the next instance in the netlist, so the order
        # of the devices decides which device gets which draw.
        for cell, module in (("cref", cref), ("md", md)):
            with self.subTest(cell=cell):
                drawn = netlist.read_file(ROOT / "cells" / f"{cell}.spice")
                listed = netlist.read_circuit("\n".join(module.spice_subcircuit(self.sizes)), cell)
                self.assertEqual([(instance.name, instance.nets, instance.parameters) for instance in drawn.instances],
                                 [(instance.name, instance.nets, instance.parameters) for instance in listed.instances])


if __name__ == "__main__":
    unittest.main()
