import argparse
import sys
from pathlib import Path

from frast import FrastError, kit, matching, spec, xschem


def command_size(arguments):
    from frast.defuzz import report, sizing
    table = matching.read_table(arguments.matching)
    found = sizing.size_defuzzifier(table, spec.read_limits(arguments.limits))
    text = report.text(found)
    path = Path(arguments.out)
    sizing.write_sizes(found.sizes, path)
    report.write(text, arguments.report)
    print(f"frast: wrote {path} and {arguments.report}")


def command_schematic(arguments):
    from frast.defuzz import cref, md, scalers, sizing
    sizes = sizing.read_sizes(arguments.sizes)
    out = Path(arguments.out)
    for name, writer in (("scalers", scalers.write_views), ("cref", cref.write_views), ("md", md.write_views)):
        drawn = out / "xschem" / f"{name}.sch"
        writer(sizes, drawn, out / "xschem" / f"{name}.sym", out / "cells" / f"{name}.spice")
        xschem.render_svg(drawn, out / "svg" / f"{name}.svg")
    print(f"frast: wrote the schematics, symbols, netlists and SVG drawings of scalers, cref and md under {out}")


def command_bench(arguments):
    from frast.defuzz import cref, groups, md, scalers, sizing
    sizes = sizing.read_sizes(arguments.sizes)
    cref_nets = groups.group_nets(cref.STATES, arguments.cells)
    startup_nets = groups.group_nets(md.STARTUP_STATES, arguments.cells)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "scaler_dc.sp").write_text(scalers.bench_dc(sizes))
    (out / "scaler_release.sp").write_text(scalers.bench_release(sizes))
    (out / "cref_dc.sp").write_text(cref.bench_dc(sizes))
    (out / "cref_startup.sp").write_text(cref.bench_startup(sizes, cref_nets))
    (out / "md_dc.sp").write_text(md.bench_dc(sizes))
    (out / "md_step.sp").write_text(md.bench_step(sizes))
    (out / "md_ratio_step.sp").write_text(md.bench_ratio_step(sizes))
    (out / "md_startup.sp").write_text(md.bench_startup(sizes, startup_nets))
    print(f"frast: wrote the scaler, cref and md benches under {out}")


def command_states(arguments):
    from frast.defuzz import groups, sizing
    sizes = sizing.read_sizes(arguments.sizes)
    if arguments.jobs is not None and arguments.jobs < 1:
        raise FrastError(f"--jobs {arguments.jobs}: at least one worker is needed")
    powered = groups.write_states(sizes, spec.read_limits(arguments.limits), arguments.cells, arguments.committed,
                                  arguments.out, arguments.work, arguments.jobs)
    kept = [group.name for group in groups.groups() if group.name not in powered]
    print(f"frast: wrote the stored states under {arguments.out}; powered up: {', '.join(powered) or 'none'}; "
          f"unchanged: {', '.join(kept) or 'none'}")


def command_study(arguments):
    from concurrent.futures import ThreadPoolExecutor

    from frast.defuzz import sizing, studies
    sizes = sizing.read_sizes(arguments.sizes)
    jobs = [(name, corner) for name in studies.STUDIES for corner in studies.CORNERS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        found = list(pool.map(lambda job: (job, studies.run(job[0], sizes, arguments.cells, arguments.states,
                                                            arguments.out, job[1])),
                              jobs))
    for (name, corner), (figure, log) in found:
        print(f"== {name} at {corner}: {studies.STUDIES[name][2]} = {figure:.4g}")
        print("\n".join(line for line in log.splitlines() if line[:1].isdigit() or line.startswith("Index")))

    runs = [(units, bench, corner) for units in studies.CAPACITOR_A_UNITS for bench in studies.COMPENSATION_BENCHES
            for corner in studies.CORNERS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        found = list(pool.map(lambda run: (run, studies.compensation(sizes, *run[:2], arguments.cells, arguments.states,
                                                                      arguments.out, run[2])[0]), runs))
    print("== settling with other capacitor units at node A, ns (md_step: its three steps; md_ratio_step: worse edge)")
    for (units, bench, corner), figures in found:
        print(f"{units:3d} units  {bench:14s} {corner:5s} {studies.step_text(figures)}")

    corners = studies.CORNERS + studies.CROSSINGS
    with ThreadPoolExecutor(arguments.jobs) as pool:
        found = list(pool.map(lambda corner: (corner, studies.startup_ramp(sizes, arguments.cells, arguments.states,
                                                                            arguments.out, corner)[0]), corners))
    print("== md_startup's ramp: the largest Vce of any HBT, V")
    for corner, figure in found:
        print(f"{corner:18s} vce_max_v = {figure:.4g}")

    limits = spec.read_limits(arguments.limits)
    folders = {crossing: studies.crossing_states(sizes, limits, arguments.cells, arguments.out, crossing, arguments.jobs)
               for crossing in studies.CROSSINGS}
    runs = [(bench, crossing) for crossing in studies.CROSSINGS for bench in studies.CROSSING_BENCHES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        found = list(pool.map(lambda run: (run, studies.crossing_step(sizes, run[0], arguments.cells,
                                                                       folders[run[1]], arguments.out, run[1])[0]),
                              runs))
    print("== the step benches at the crossings, ns (md_step: its three steps; md_ratio_step: worse edge)")
    for (bench, crossing), figures in found:
        print(f"{bench:14s} {crossing:18s} {studies.step_text(figures)}")


def command_layout(arguments):
    from frast.defuzz import scalers_layout, sizing
    sizes = sizing.read_sizes(arguments.sizes)
    path = Path(arguments.out) / "scalers.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    scalers_layout.draw(sizes, path)
    print(f"frast: wrote {path}")


def command_fit(arguments):
    from frast import fit
    if arguments.jobs is not None and arguments.jobs < 1:
        raise FrastError(f"--jobs {arguments.jobs}: at least one worker is needed")
    path = Path(arguments.out)
    fit.fit_matching(path, arguments.jobs)
    print(f"frast: wrote {path}")


def command_rules(arguments):
    from frast import rules
    unread, failed = False, False
    for path in arguments.layouts:
        try:
            cell, margins = rules.measure(path)
        except FrastError as error:
            print(f"frast: error: {error}", file=sys.stderr)
            unread = True
            continue
        print(rules.table(path, cell, margins))
        failed = failed or any(margin.failed for margin in margins)
    if unread:
        return 2
    return 1 if failed else 0


def parser():
    top = argparse.ArgumentParser(prog="frast", description="Sizing and views of current-mode analog cells")
    top.add_argument("--kit", help="process kit (default: the kit that the specification names)")
    top.add_argument("--limits", default=str(spec.LIMITS), help="the locked specification")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the cells and write the sizing table")
    size.add_argument("--out", default="build/design/sizes.toml")
    size.add_argument("--report", default="build/doc/sizing.md")
    size.add_argument("--matching", default=str(matching.DEFAULT), help="the fitted matching table")
    size.set_defaults(run=command_size)

    fit = commands.add_parser("fit", help="fit the local matching to Monte Carlo runs of the kit's mismatch models")
    fit.add_argument("--out", default=str(matching.DEFAULT))
    fit.add_argument("--jobs", type=int, default=None, help="runs at a time (default: the number of cores)")
    fit.set_defaults(run=command_fit)

    stored = commands.add_parser("states", help="power up each group of cells and store its operating points")
    stored.add_argument("--sizes", default="build/design/sizes.toml")
    stored.add_argument("--cells", default="build/cells", help="the folder of the cell netlists")
    stored.add_argument("--committed", default="design/states", help="the committed states, kept where unchanged")
    stored.add_argument("--out", default="build/design/states")
    stored.add_argument("--work", default="build/states", help="the run folders of the power-ups")
    stored.add_argument("--jobs", type=int, default=None, help="runs at a time (default: the number of cores)")
    stored.set_defaults(run=command_states)

    study = commands.add_parser("study", help="run the studies outside signoff at the corners and crossings")
    study.add_argument("--sizes", default="build/design/sizes.toml")
    study.add_argument("--cells", default="build/cells", help="the folder of the cell netlists")
    study.add_argument("--states", default="build/design/states", help="the folder of the stored states")
    study.add_argument("--out", default="build/studies")
    study.add_argument("--jobs", type=int, default=6, help="runs at a time")
    study.set_defaults(run=command_study)

    rules = commands.add_parser("rules", help="measure the margins of LU.b and the wide-line spacing rules")
    rules.add_argument("layouts", nargs="+", metavar="LAYOUT.gds")
    rules.set_defaults(run=command_rules)

    for name, run, default, words in (
            ("schematic", command_schematic, "build", "write xschem schematics, symbols and netlists"),
            ("bench", command_bench, "build/benches", "write the ngspice benches"),
            ("layout", command_layout, "build/gds", "draw the layouts")):
        sub = commands.add_parser(name, help=words)
        sub.add_argument("--sizes", default="build/design/sizes.toml")
        sub.add_argument("--out", default=default)
        if name == "bench":
            sub.add_argument("--cells", default="build/cells", help="the folder of the cell netlists")
        sub.set_defaults(run=run)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.kit is not None:
            kit.check_kit_name(arguments.kit)
        else:
            spec.read_limits(arguments.limits)
        kit.pdk_root()
        status = arguments.run(arguments)
    except FrastError as error:
        print(f"frast: error: {error}", file=sys.stderr)
        return 2
    return status or 0
