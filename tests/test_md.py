import re
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from frast import FrastError, kit, netlist, ngspice, xschem
from frast.defuzz import md, sizing
from frast.defuzz.studies import CORNERS, at_corner, prepare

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
        drawn = netlist.read_file(ROOT / "cells" / "md.spice")
        listed = netlist.read_circuit("\n".join(md.spice_subcircuit(self.sizes)), "md device list")
        self.assertEqual(netlist.differences(listed, drawn), [])

    def test_schematic_has_no_overlap(self):
        self.assertEqual(xschem.overlaps(ROOT / "xschem" / "md.sch"), [])

    def test_schematic_fits_its_page(self):
        extent = xschem.drawing_extent(xschem.read_schematic(ROOT / "xschem" / "md.sch"))
        self.assertLessEqual(extent.x2 - extent.x1 + 2 * xschem.SVG_MARGIN, 3000)
        self.assertLessEqual(extent.y2 - extent.y1 + 2 * xschem.SVG_MARGIN, 2000)

    def test_every_position_is_one_vector_of_its_count(self):
        loop = self.sizes["hbt_loop"]
        placements = xschem.read_schematic(ROOT / "xschem" / "md.sch").instances
        names = [placement.attributes.get("name", "") for placement in placements]
        lines = [line.split()[0] for line in (ROOT / "cells" / "md.spice").read_text().splitlines()]
        for position in ("qx", "qy", "qw", "qo"):
            with self.subTest(position=position):
                stem = position.upper()
                self.assertIn(f"{stem}[1:{loop[position]}]", names)
                found = [word for word in lines if word.startswith(f"X{stem}[")]
                self.assertEqual(found, [f"X{stem}[{index}]" for index in range(1, loop[position] + 1)])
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
    schematic's device names, and ngspice reads no device vector whose name holds brackets, so the test's
    copy of the netlist names QY's instances XQY_1 and so on."""
    count = sizes["hbt_loop"]["qy"]
    emitters = [f"@q.xdut.xqy_{index}.qnpn13g2[ie]" for index in range(1, count + 1)]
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
                cell = run_folder.parent / "cells" / "md.spice"
                cell.write_text(re.sub(r"^XQY\[(\d+)\]", r"XQY_\1", cell.read_text(), flags=re.MULTILINE))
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
