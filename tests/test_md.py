import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from frast import FrastError, kit, ngspice, xschem
from frast.defuzz import md, sizing
from frast.defuzz.studies import CORNERS, at_corner, prepare
from tests.test_cref import devices_and_joins

ROOT = Path(__file__).resolve().parents[1]

# Biases of the loop at tt, as cref gives them: follower currents, clamp and cascode gates.
IX_A = 30e-6
IY_A = 5e-6
IW_A = 10e-6
BIASES = ["idyn B 0 5u", "idyp VDD YF 2u", "idwn E 0 45u", "idwp VDD WF 2u",
          "vvcn VCN 0 2.46", "vvcpo VCPO 0 1.79", "vready READY 0 3.3"]
# Starting guesses of the loop's nets with ideal biases, where no stored state applies.
NODESET = ".nodeset v(NUM)=0.6 v(Y)=1.45 v(B)=1.2 v(E)=0.6 v(DEN)=0.95 v(xdut.oc)=1.45 v(YF)=1.8 v(WF)=1.3"


class MdViewsTest(unittest.TestCase):

    def setUp(self):
        self.sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")

    def test_netlist_of_the_schematic_equals_the_device_list(self):
        drawn = devices_and_joins((ROOT / "cells" / "md.spice").read_text().splitlines())
        listed = devices_and_joins(md.spice_subcircuit(self.sizes))
        self.assertEqual(drawn[0], listed[0])
        self.assertEqual(drawn[1], listed[1])

    def test_schematic_has_no_overlap(self):
        self.assertEqual(xschem.overlaps(ROOT / "xschem" / "md.sch"), [])

    def test_every_position_is_its_count_of_separate_instances(self):
        loop = self.sizes["hbt_loop"]
        names = [device.name for group in md.groups(self.sizes) for device in group.devices]
        for position in ("qx", "qy", "qw", "qo"):
            with self.subTest(position=position):
                found = [name for name in names if name.startswith(position.upper()) and name[2:].isdigit()]
                self.assertEqual(len(found), loop[position])
        self.assertTrue(all(device.parameters.get("Nx") == loop["nx"] for group in md.groups(self.sizes)
                            for device in group.devices if device.model == "npn13G2"))

    def test_missing_md_table_fails(self):
        sizes = dict(self.sizes)
        del sizes["md"]
        with self.assertRaises(FrastError):
            md.groups(sizes)


class LoopLawTest(unittest.TestCase):

    def test_output_follows_the_loop_law_of_the_sized_areas(self):
        sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")
        loop = sizes["hbt_loop"]
        # Iout = Ix Iy / Iw * A_QW A_QO / (A_QX A_QY), every instance of the same area
        expected = IX_A * IY_A / IW_A * loop["qw"] * loop["qo"] / (loop["qx"] * loop["qy"])
        lines = ["md with ideal biases at one point", ".option klu"]
        lines += kit.corner_lib_lines(process="tt", hbt="typ", res="typ", mismatch=False)
        lines += md.spice_subcircuit(sizes) + [NODESET, md.DUT, "vsupply VDD 0 3.3"] + BIASES
        lines += [f"ix VDD NUM {IX_A:g}", f"iy VDD Y {IY_A:g}", f"ia NUM 0 {IY_A:g}", f"iw VDD DEN {IW_A:g}",
                  "vout OUT 0 1.2", ".control", "op", "let iout = i(vout)", 'echo "iout = $&iout"',
                  ".endc", ".end", ""]
        with tempfile.TemporaryDirectory() as folder:
            figures = ngspice.run("\n".join(lines), folder, "law", expect=["iout"])
        # 1 % holds the kit's loop far tighter than a factor of 2 or a swap of Iy and Iw.
        self.assertAlmostEqual(figures["iout"] / expected, 1.0, delta=0.01)



def node_a_deck(sizes, corner):
    """md_dc at a corner, with the emitter currents of QY saved and the net current into node A, less Ix,
    printed in % of Iy at the last point of the sweep at the chosen code. Device currents need the
    schematic's device names."""
    count = sizes["hbt_loop"]["qy"]
    emitters = [f"@q.xdut.xqy{index}.qnpn13g2[ie]" for index in range(1, count + 1)]
    text = at_corner(md.bench_dc(sizes), ("cref", "md"), corner)
    saves = [".save all"] + [".save " + " ".join(emitters[first:first + 8]) for first in range(0, count, 8)]
    text = text.replace("\n.control\n", "\n" + "\n".join(saves) + "\n.control\n", 1)
    fragment = ["let qy_emitters = " + " + ".join(emitters),
                "let last = length(i(va)) - 1",
                "let into_a = -qy_emitters[last] - i(va)[last]",
                "let node_a = 100 * abs(into_a) / i(vy)[last]",
                'echo "node_a_pct = $&node_a"']
    return text.replace("\n.endc\n", "\n" + "\n".join(fragment) + "\n.endc\n")


class NodeATest(unittest.TestCase):

    def test_net_current_into_node_a_after_calibration(self):
        sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")

        def run(corner):
            with tempfile.TemporaryDirectory() as folder:
                run_folder = prepare(Path(folder) / "work", ROOT / "cells", ("cref", "md"), ROOT / "design" / "states")
                return corner, ngspice.run(node_a_deck(sizes, corner), run_folder, "node_a",
                                           expect=["node_a_pct", "error_pct"])

        with ThreadPoolExecutor(len(CORNERS)) as pool:
            found = dict(pool.map(run, CORNERS))
        # First review, row 1: what reaches node A beyond Ix is QY's emitter current less the sink.
        for corner, figures in found.items():
            with self.subTest(corner=corner):
                self.assertLess(figures["node_a_pct"], 1.0)
                self.assertGreater(figures["node_a_pct"], 0.0)


if __name__ == "__main__":
    unittest.main()
