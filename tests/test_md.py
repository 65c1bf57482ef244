import re
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from frast import FrastError, drivers, kit, netlist, ngspice, xschem
from frast.defuzz import md, sizing
from frast.defuzz.studies import CORNERS, at_corner, prepare

ROOT = Path(__file__).resolve().parents[1]

# Biases of the loop at tt, as cref gives them: follower currents, clamp and cascode gates.
IX_A = 30e-6
IY_A = 5e-6
IW_A = 10e-6
BIASES = ["idxn P 0 20u", "idxp VDD XF 2u", "idyn B 0 5u", "idyp VDD YF 2u", "idwn E 0 45u", "idwp VDD WF 2u",
          "vvcn VCN 0 2.46", "vvcpo VCPO 0 1.79", "vready READY 0 3.3", "vrun RUN 0 3.3"]
# Starting guesses of the loop's nets with ideal biases, where no stored state applies.
NODESET = (".nodeset v(NUM)=0.85 v(P)=0.6 v(XF)=1.6 v(Y)=1.45 v(B)=1.2 v(E)=0.6 v(DEN)=0.95 v(xdut.oc)=1.45 "
           "v(YF)=1.8 v(WF)=1.3")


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
        lines += [f"ix VDD NUM {IX_A:g}", f"iy VDD Y {IY_A:g}", f"iw VDD DEN {IW_A:g}",
                  "vout OUT 0 1.2", ".control", "op", "let iout = i(vout)", 'echo "iout = $&iout"',
                  ".endc", ".end", ""]
        with tempfile.TemporaryDirectory() as folder:
            figures = ngspice.run("\n".join(lines), folder, "law", expect=["iout"])
        # 1 % holds the kit's loop far tighter than a factor of 2 or a swap of Iy and Iw.
        self.assertAlmostEqual(figures["iout"] / expected, 1.0, delta=0.01)



class NumLagTest(unittest.TestCase):
    """The lag model of the NUM path against a simulated step: node B after a 1 % step of Ix, read as the
    Elmore delay (the area above the normalised step response), at a point of the h3 step."""

    def test_lag_model_against_a_step(self):
        sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")
        drive, loop = sizes["drivers"], sizes["hbt_loop"]
        ix, iw, iy, edge_ns = 30e-6, 10e-6, 5e-6, 10
        biases = [f"idxn P 0 {drive['dx_tail_current_ua']:g}u", f"idxp VDD XF {drive['dx_pmos_current_ua']:g}u",
                  f"idyn B 0 {drive['dy_nmos_current_ua']:g}u", f"idyp VDD YF {drive['dy_pmos_current_ua']:g}u",
                  f"idwn E 0 {drive['dw_tail_current_ua']:g}u", f"idwp VDD WF {drive['dw_pmos_current_ua']:g}u",
                  "vvcn VCN 0 2.46", "vvcpo VCPO 0 1.79", "vready READY 0 3.3", "vrun RUN 0 3.3"]
        lines = ["md: a 1 % step of Ix with ideal biases", ".option klu method=gear reltol=1e-6"]
        lines += kit.corner_lib_lines(process="tt", hbt="typ", res="typ", mismatch=False)
        lines += md.spice_subcircuit(sizes) + [NODESET, md.DUT, "vsupply VDD 0 3.3"] + biases
        lines += [f"ix VDD NUM pwl(0 {ix:g} {edge_ns}n {ix:g} {edge_ns + 1}n {ix * 1.01:g})",
                  f"iy VDD Y {iy:g}", f"iw VDD DEN {iw:g}", "vout OUT 0 1.2",
                  ".control", "tran 0.02n 400n 0 0.1n", "linearize v(B)",
                  f"let before = v(B)[{int(edge_ns / 0.02) - 1}]", "let after = v(B)[length(v(B)) - 1]",
                  f"let late = time gt {edge_ns + 0.5:g}n",
                  "let short = late * (1 - (v(B) - before) / (after - before))",
                  "let area = integ(short)", "let elmore = area[length(area) - 1]",
                  'echo "elmore_s = $&elmore"', ".endc", ".end", ""]
        with tempfile.TemporaryDirectory() as folder:
            figures = ngspice.run("\n".join(lines), folder, "lag", expect=["elmore_s"])
            curve, _ = sizing.hbt_curve(Path(folder) / "hbt")
            nmos = drivers.FollowerDevice("sg13_hv_nmos", drive["dx_nmos_width_um"], drive["dx_nmos_length_um"])
            working = drive["dx_tail_current_ua"] * 1e-6 - iy
            point = drivers.follower_points([nmos], [working], 0.6, 3.3, "tt", 27.0, Path(folder) / "dx")[0][0]
        counts = sizing.translinear.LoopCounts(loop["qx"], loop["qy"], loop["qw"], loop["qo"])
        qy = drivers.position(curve, loop["qy"], iy)
        node_a = drivers.NodeA(drive["collector_a_pf"] * 1e-12,
                               drivers.follower_gain(point.conductance_s, qy.transconductance_s))
        model = drivers.num_delay(curve, counts, ix, iy, drive["collector_y_pf"] * 1e-12, node_a)
        # Within a factor of 1.5 either way, so that a factor of 2 in the model fails.
        self.assertGreater(figures["elmore_s"], 0.0)
        ratio = max(model / figures["elmore_s"], figures["elmore_s"] / model)
        self.assertLess(ratio, 1.5,
                        f"model {model * 1e9:.2f} ns, step {figures['elmore_s'] * 1e9:.2f} ns")


def node_a_deck(sizes, corner):
    """md_dc at a corner, with the collector currents of QX saved and the net current into node A other
    than Ix printed in % of Iy at the first point of the sweep at the chosen code, Ix = 50 uA with OUT at
    1.2 V. Device currents need the
    schematic's device names, and ngspice reads no device vector whose name holds brackets, so the test's
    copy of the netlist names QX's instances XQX_1 and so on."""
    count = sizes["hbt_loop"]["qx"]
    collectors = [f"@q.xdut.xqx_{index}.qnpn13g2[ic]" for index in range(1, count + 1)]
    text = at_corner(md.bench_dc(sizes), ("cref", "md"), corner)
    saves = [".save all"] + [".save " + " ".join(collectors[first:first + 8]) for first in range(0, count, 8)]
    text = text.replace("\n.control\n", "\n" + "\n".join(saves) + "\n.control\n", 1)
    fragment = ["let qx_collectors = " + " + ".join(collectors),
                f"let into_a = qx_collectors[0] - {md.STATE_IX_A!r}",
                "let node_a = 100 * abs(into_a) / i(vy)[0]",
                "let qx_share = qx_collectors[0] / " + repr(md.STATE_IX_A),
                'echo "node_a_pct = $&node_a"',
                'echo "qx_share = $&qx_share"']
    return text.replace("\n.endc\n", "\n" + "\n".join(fragment) + "\n.endc\n")


class NodeATest(unittest.TestCase):

    def test_net_current_into_node_a_after_calibration(self):
        sizes = sizing.read_sizes(ROOT / "design" / "sizes.toml")

        def run(corner):
            with tempfile.TemporaryDirectory() as folder:
                run_folder = prepare(Path(folder) / "work", ROOT / "cells", ("cref", "md"), ROOT / "design" / "states")
                cell = run_folder.parent / "cells" / "md.spice"
                cell.write_text(re.sub(r"^XQX\[(\d+)\]", r"XQX_\1", cell.read_text(), flags=re.MULTILINE))
                return corner, ngspice.run(node_a_deck(sizes, corner), run_folder, "node_a",
                                           expect=["node_a_pct", "qx_share", "error_pct"])

        with ThreadPoolExecutor(len(CORNERS)) as pool:
            found = dict(pool.map(run, CORNERS))
        # First review, row 1: with QX regulated, QX's collector carries Ix and node A takes nothing else.
        for corner, figures in found.items():
            with self.subTest(corner=corner):
                self.assertLess(figures["node_a_pct"], 1.0)
                self.assertAlmostEqual(figures["qx_share"], 1.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()
