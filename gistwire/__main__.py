import argparse
import sys
from pathlib import Path

from . import kits
from .build import build, netlist_for, rewrite
from .errors import GistwireError
from .report import write_report


def _parser():
    libraries = [kit.library for kit in kits.KITS.values()]
    corners = [corner.name for corner in kits.CORNERS if corner.built]
    parser = argparse.ArgumentParser(
        prog="python3 -m gistwire",
        description="Characterise sky130_fd_sc_hd and sky130_fd_sc_hdll cells in ngspice and write Liberty. "
                    "PDK_ROOT must point at the folder holding sky130A and sky130_fd_sc_hdll, and FLOW_HOME at "
                    "the OpenROAD flow scripts.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    lib = commands.add_parser(
        "lib", help="characterise every built cell and write lib/ and lib/sample/",
        description="Characterise the cells and write one Liberty file per library and corner, with the CI "
                    "sample beside it. A build of only some cells is written under BUILD/lib/partial/ and "
                    "never into --out or --sample-out.")
    sample = commands.add_parser(
        "sample", help="rebuild the CI sample into build/lib/sample/",
        description="Characterise the CI sample cells and write their Liberty, which signoff compares with "
                    "lib/sample/. A build of only some sample cells is written under BUILD/lib/partial/sample/.")
    netlist = commands.add_parser(
        "netlist", help="write the converted deck netlists into build/netlist/",
        description="Convert each kit's CDL into the SPICE netlist that the decks and signoff include, and "
                    "print its path. The hd kit's SPICE is used as it is.")
    rewriting = commands.add_parser(
        "rewrite", help="write the Liberty files of a folder again from its last build's results",
        description="Write the Liberty files of FOLDER again from the results that its last build saved under "
                    "BUILD/results/, without simulating. The planted writer faults use it.")
    rewriting.add_argument("--out", default="build/lib/sample", metavar="FOLDER",
                           help="folder whose Liberty files are written again; default build/lib/sample")
    rewriting.add_argument("--build", default="build", metavar="BUILD",
                           help="folder holding results/; default build")
    layer_rc = commands.add_parser(
        "layer-rc", help="draw, extract and fit the sky130 metal stack and write rc/sky130_nom.tcl",
        description="Draw wires on li1 and met1 to met5 and a via chain per layer pair with KLayout, extract "
                    "each with Magic, fit per-layer R and C, and check the fit on the unseen lengths 20, 100 "
                    "and 500 um. Both twins share this stack. The full set writes the set_layer_rc file and its "
                    "table into --out and the report; the CI sample writes under BUILD/layer_rc/ and compares "
                    "its per-um values with the committed table.")
    layer_rc.add_argument("--sample", action="store_true",
                          help="extract only the CI sample (minimum width and one via chain)")
    layer_rc.add_argument("--out", default=None, metavar="FOLDER",
                          help="folder for sky130_nom.tcl and sky130_nom.csv; default rc, or "
                               "BUILD/layer_rc/sample with --sample")
    layer_rc.add_argument("--committed", default="rc/sky130_nom.csv", metavar="FILE",
                          help="with --sample, the committed table that must agree with the sample; "
                               "default rc/sky130_nom.csv")
    layer_rc.add_argument("--report", default="reports/layer_rc.md", metavar="FILE",
                          help="report written by the full set; default reports/layer_rc.md")
    layer_rc.add_argument("--build", default="build", metavar="BUILD",
                          help="folder for run folders and the step record; default build")
    nets = commands.add_parser(
        "nets", help="synthesise, place and globally route the net-statistics designs and tabulate every net",
        description="Synthesise mac, uart_fifo and crc_alu at each size with Yosys and ABC against the kit "
                    "Liberty of each twin at tt_025C_1v80, place them and route them globally with OpenROAD, "
                    "write a whole SPEF with the pin-node capacitance restored, and read every net back "
                    "through OpenSTA into BUILD/nets/full/nets.csv and the report. With --sample only the "
                    "smallest size of each design runs, into BUILD/nets/sample/, and its blocks are compared "
                    "with the committed report. --check runs every block and compares them all.")
    nets_kind = nets.add_mutually_exclusive_group()
    nets_kind.add_argument("--sample", action="store_true",
                           help="only the smallest size of each design, compared with --committed")
    nets_kind.add_argument("--check", action="store_true",
                           help="every block into BUILD/nets/full/, compared with --committed instead of writing "
                                "the report (the wire-load fit and gate in make check need every block)")
    nets.add_argument("--report", default="reports/net_stats.md", metavar="FILE",
                      help="report written by the full set; default reports/net_stats.md")
    nets.add_argument("--committed", default="reports/net_stats.md", metavar="FILE",
                      help="with --sample or --check, the committed report whose block figures the run must "
                           "match; default reports/net_stats.md")
    nets.add_argument("--build", default="build", metavar="BUILD",
                      help="folder for kit copies and the run folders under nets/; default build")
    wire_load = commands.add_parser(
        "wire-load", help="fit wire-load groups to the net statistics, gate them and write the passing ones",
        description="Fit one wire_load group per area class of the training blocks in BUILD/nets/full/nets.csv, "
                    "write every fitted group into a candidate Liberty under BUILD/wire_load/candidates/, gate "
                    "the groups as written on the held-out blocks, and write the groups that pass, their "
                    "wire_load_selection and the defaults into the Liberty files of --out and --sample-out, "
                    "which a build of this BUILD folder must have written. With --sample the groups go into the "
                    "CI sample in BUILD/lib/sample/ and no report is written.")
    wire_load.add_argument("--sample", action="store_true",
                           help="write into the CI sample BUILD/lib/sample/ only, and no report")
    wire_load.add_argument("--out", default="lib", metavar="FOLDER",
                           help="folder of the full Liberty files; default lib")
    wire_load.add_argument("--sample-out", default="lib/sample", metavar="FOLDER",
                           help="folder of the committed sample Liberty files; default lib/sample")
    wire_load.add_argument("--report", default="reports/wire_load.md", metavar="FILE",
                           help="report written by a run of both twins without --sample; default reports/wire_load.md")
    wire_load.add_argument("--build", default="build", metavar="BUILD",
                           help="folder holding nets/full/, results/ and the step's wire_load/; default build")
    routed = commands.add_parser(
        "routed-nets", help="detail-route and extract one training and one held-out block per twin and compare "
                            "their nets with the global-route estimate and the wire loads",
        description="Detail-route the smallest uart_fifo (training) and crc_alu (held out) block of each twin "
                    "after the global route of the net statistics, extract them with Magic over the cells' own "
                    "layouts, and compare every net's wire capacitance with the whole SPEF of the global route "
                    "and with the wire-load group that the selector picks among BUILD/wire_load/candidates/. "
                    "Writes BUILD/routed/ and the report. The study sets no bound on the estimate or the wire loads and writes no model; it stops when a flat extraction disagrees with the hierarchical one by more than 1% at the median of a block.")
    routed.add_argument("--report", default="reports/routed_nets.md", metavar="FILE",
                        help="report written by a run of both twins; default reports/routed_nets.md")
    routed.add_argument("--build", default="build", metavar="BUILD",
                        help="folder holding nets/full/ and wire_load/candidates/, and the study's routed/; "
                             "default build")
    path_states = commands.add_parser(
        "path-states", help="write the side-state record of lib/ from the last full build",
        description="Write, per library, the side state behind every delay-table entry of the last full build "
                    "(BUILD/run/<corner>/<cell>/states.json) into a small committed record, which the path "
                    "replay reads where no full build has run.")
    path_states.add_argument("--out", default="lib/states", metavar="FOLDER",
                             help="folder for the records; default lib/states")
    path_states.add_argument("--build", default="build", metavar="BUILD",
                             help="folder whose run/ holds the states.json files; default build")
    path_check = commands.add_parser(
        "path-check", help="time whole paths of lib/ with OpenSTA and replay the worst in ngspice",
        description="Map pathcheck.v and the held-out crc_alu 16 with the written library alone, place, repair "
                    "with buf_8 and globally route them, and time them in OpenSTA with the whole SPEF and with "
                    "the selected wire-load group. The 5 worst setup paths of each block are replayed in ngspice "
                    "against the cells' transistor netlists and must agree within 10%. --lib-run adds crc_alu "
                    "64 and the kit-mapped crc_alu blocks of the net statistics, which carry no bound.")
    path_check.add_argument("--lib-run", action="store_true",
                            help="also replay crc_alu 64 and the kit-mapped blocks, as make lib does")
    path_check.add_argument("--report", default="reports/path_check.md", metavar="FILE",
                            help="report written by a --lib-run of both twins; default reports/path_check.md")
    path_check.add_argument("--build", default="build", metavar="BUILD",
                            help="folder holding netlist/, models/, wire_load/candidates/ and nets/full/, and the "
                                 "step's paths/; default build")
    report = commands.add_parser(
        "report", help="write reports/characterisation.md from the last full build",
        description="Write the characterisation report from the build record, the constraint lookup record "
                    "(BUILD/constraint_lookup.json, which make report writes) and signoff's reports. With "
                    "--profile, --tests and --run it ends with a CI time section: where one build's wall time "
                    "went, deck by deck, and the time of every ngspice test.")

    for command in (lib, sample, netlist, nets, wire_load, routed, path_states, path_check):
        command.add_argument(
            "--library", nargs="+", default=libraries, metavar="NAME",
            help="libraries, each as twin key (hd), library name (sky130_fd_sc_hd) or signoff kit name "
                 f"(sky130hd); default {' '.join(libraries)}")
    for command in (lib, sample):
        command.add_argument("--corner", nargs="+", default=corners, metavar="CORNER",
                             help=f"corners, each one of {', '.join(corner.name for corner in kits.CORNERS)}; "
                                  f"default {' '.join(corners)}")
    lib.add_argument("--cells", nargs="+", default=list(kits.BUILT_CELLS), metavar="CELL",
                     help=f"twin keys of the cells; default every built cell ({' '.join(kits.BUILT_CELLS)})")
    sample.add_argument("--cells", nargs="+", default=list(kits.SAMPLE_CELLS), metavar="CELL",
                        help=f"twin keys of sample cells; default {' '.join(kits.SAMPLE_CELLS)}")
    for command in (lib, sample):
        command.add_argument("--build", default="build", metavar="BUILD",
                             help="folder for run decks, converted netlists, the build record and partial "
                                  "libraries; default build")
    netlist.add_argument("--build", default="build", metavar="BUILD",
                         help="folder whose netlist/ receives the converted netlists; default build")
    lib.add_argument("--out", default="lib", metavar="FOLDER",
                     help="folder for the full Liberty files; default lib")
    lib.add_argument("--sample-out", default="lib/sample", metavar="FOLDER",
                     help="folder for the CI sample Liberty files; default lib/sample")
    sample.add_argument("--out", default="build/lib/sample", metavar="FOLDER",
                        help="folder for the sample Liberty files and their build record; default build/lib/sample")
    report.add_argument("--build", default="build", metavar="BUILD",
                        help="folder holding characterisation.json and signoff/; default build")
    report.add_argument("--out", default="reports/characterisation.md", metavar="FILE",
                        help="report to write; default reports/characterisation.md")
    report.add_argument("--profile", metavar="RECORD",
                        help="build record whose decks give the CI time section, for example "
                             "build/lib/sample/characterisation.json; needs --tests and --run")
    report.add_argument("--tests", metavar="XML",
                        help="pytest's JUnit XML of the ngspice tests, for example build/spice-tests.xml; "
                             "needs --profile and --run")
    report.add_argument("--run", metavar="TEXT",
                        help="one line naming the run that wrote RECORD and XML; needs --profile and --tests")
    return parser


def _layer_rc(arguments):
    from .layer_rc import run as layer_rc
    from .layer_rc.report import write_report as write_layer_rc_report

    if arguments.sample:
        out = Path(arguments.out or Path(arguments.build) / "layer_rc" / "sample")
        layer_rc.run(out, arguments.build, sample=True)
        stale = layer_rc.compare_committed(arguments.committed, out / "sky130_nom.csv")
        if stale:
            raise GistwireError(f"{arguments.committed} differs from the fresh sample by more than "
                                f"{layer_rc.STALE_LIMIT:.1%}; run make rc:\n  " + "\n  ".join(stale))
        print(f"layer-rc: {arguments.committed} agrees with the fresh sample within {layer_rc.STALE_LIMIT:.1%}")
    else:
        out = Path(arguments.out or "rc")
        fits, vias, record = layer_rc.run(out, arguments.build, sample=False)
        write_layer_rc_report(arguments.report, fits, vias, record, record["readback"])
        print(f"layer-rc: wrote {arguments.report}")


def _nets(arguments):
    from .nets import run as nets
    from .nets.report import compare_sample, write_report as write_nets_report

    rows, record = nets.run(arguments.library, arguments.build, sample=arguments.sample)
    if arguments.sample or arguments.check:
        stale = compare_sample(record, arguments.committed)
        if stale:
            raise GistwireError(f"the sample's blocks differ from {arguments.committed}; run make nets:\n  "
                                + "\n  ".join(stale))
        print(f"nets: the {'sample' if arguments.sample else 'run'}'s blocks agree with {arguments.committed}")
    elif {kits.find_kit(name).key for name in arguments.library} != set(kits.KITS):
        print(f"nets: {arguments.report} covers both twins, so a run of fewer does not write it")
    else:
        write_nets_report(arguments.report, rows, record)
        print(f"nets: wrote {arguments.report}")


def _wire_load(arguments):
    twins = [kits.find_kit(name) for name in arguments.library]

    from .liberty.writer import library_name
    from .nets.designs import CORNER
    from .wire_load import run as wire_load
    from .wire_load.report import save_histograms, text_histogram, write_report as write_wire_load_report

    corner = kits.find_corner(CORNER)
    build_dir = Path(arguments.build)
    folders = [build_dir / "lib" / "sample"] if arguments.sample else [Path(arguments.out), Path(arguments.sample_out)]
    targets = {kit.key: [folder / f"{library_name(kit, corner)}.lib" for folder in folders] for kit in twins}
    record = wire_load.run([kit.key for kit in twins], build_dir, targets)
    for twin, part in record["twins"].items():
        for score in part["cross_validation"]:
            error = score["median_absolute_error"]
            print(f"wire-load {twin} cross-validation ({score['form']}) {part['forms'][score['form']]}: "
                  f"{score['passed']} of {score['scored']} classes pass, median absolute error "
                  f"{'none' if error is None else f'{error:.1%}'}" + (", chosen" if score["form"] == part["form"] else ""))
    print(text_histogram(record))
    for twin, part in record["twins"].items():
        for result in part["gates"]:
            classes = ", ".join(f"{fanout_class['fanouts']} {fanout_class['median']:+.1%}"
                                + (" (under 10 nets without ports)" if fanout_class["signal_median"] is None
                                   else f" ({fanout_class['signal_median']:+.1%} without ports)")
                                + ("" if fanout_class["passed"] else " miss")
                                for fanout_class in result["classes"])
            print(f"wire-load gate {result['block']} {result['group']}: {classes}")
    for path in save_histograms(record, build_dir / "wire_load"):
        print(f"wire-load: wrote {path}")
    for twin, part in record["twins"].items():
        left_out = [name for name in [group["name"] for group in part["groups"]] if name not in part["written"]["groups"]]
        print(f"wire-load {twin}: written {', '.join(part['written']['groups']) or 'no group'}; "
              f"left out {', '.join(left_out) or 'none'}")
    for folder in folders:
        print(f"wire-load: wrote the groups into {folder}")
    if arguments.sample:
        return
    if {kit.key for kit in twins} != set(kits.KITS):
        print(f"wire-load: {arguments.report} covers both twins, so a run of fewer does not write it")
        return
    write_wire_load_report(arguments.report, record, wire_load.run_line(record))
    print(f"wire-load: wrote {arguments.report}")


def _routed_nets(arguments):
    twins = [kits.find_kit(name).key for name in arguments.library]

    from .routed import run as routed
    from .routed.report import write_report as write_routed_report

    _, record = routed.run(twins, arguments.build)
    for twin, part in record["twins"].items():
        fit = part["fit"]
        print(f"routed {twin}: Magic = {fit['a']:.4f} x estimate + {fit['b_fF']:.4f} fF x pins on {fit['nets']} "
              f"training nets")
    if set(twins) != set(kits.KITS):
        print(f"routed: {arguments.report} covers both twins, so a run of fewer does not write it")
        return
    write_routed_report(arguments.report, record)
    print(f"routed: wrote {arguments.report}")


def _path_states(arguments):
    from .paths.run import CORNER, write_states

    for kit in [kits.find_kit(name) for name in arguments.library]:
        print(f"path-states: wrote {write_states(kit, CORNER, arguments.build, arguments.out)}")


def _path_check(arguments):
    twins = [kits.find_kit(name).key for name in arguments.library]

    from .paths import run as paths
    from .paths.report import write_report as write_path_report

    record = paths.run(twins, arguments.build, lib_run=arguments.lib_run)
    if not arguments.lib_run or set(twins) != set(kits.KITS):
        print(f"paths: {arguments.report} is written by a --lib-run of both twins only")
        return
    write_path_report(arguments.report, record)
    print(f"paths: wrote {arguments.report}")


def main(argv=None):
    parser = _parser()
    arguments = parser.parse_args(argv)
    if arguments.command == "report":
        profile = [arguments.profile, arguments.tests, arguments.run]
        if any(value is not None for value in profile) and None in profile:
            parser.error("report: --profile, --tests and --run go together")
    try:
        if arguments.command == "report":
            build_dir = Path(arguments.build)
            write_report(build_dir / "characterisation.json", build_dir / "signoff", arguments.out,
                         arguments.profile, arguments.tests, arguments.run, build_dir / "constraint_lookup.json")
        elif arguments.command == "layer-rc":
            _layer_rc(arguments)
        elif arguments.command == "nets":
            _nets(arguments)
        elif arguments.command == "wire-load":
            _wire_load(arguments)
        elif arguments.command == "routed-nets":
            _routed_nets(arguments)
        elif arguments.command == "path-states":
            _path_states(arguments)
        elif arguments.command == "path-check":
            _path_check(arguments)
        elif arguments.command == "rewrite":
            rewrite(arguments.out, arguments.build)
        elif arguments.command == "netlist":
            for library in arguments.library:
                print(netlist_for(kits.find_kit(library), Path(arguments.build)))
        elif arguments.command == "lib":
            build(arguments.library, arguments.corner, arguments.cells, arguments.out,
                  arguments.sample_out, arguments.build)
        else:
            build(arguments.library, arguments.corner, arguments.cells, None,
                  arguments.out, arguments.build, Path(arguments.out) / "characterisation.json")
    except (GistwireError, OSError) as error:
        print(f"gistwire: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
