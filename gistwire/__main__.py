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
    report = commands.add_parser(
        "report", help="write reports/characterisation.md from the last full build",
        description="Write the characterisation report from the build record and signoff's reports.")

    for command in (lib, sample, netlist):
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
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        if arguments.command == "report":
            build_dir = Path(arguments.build)
            write_report(build_dir / "characterisation.json", build_dir / "signoff", arguments.out)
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
