import argparse
import sys
from pathlib import Path

from . import kits
from .build import build, netlist_for
from .report import write_report
from .cells import FunctionError
from .liberty.header import HeaderError
from .spice.netlist import NetlistError
from .spice.runner import SimulationError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gistwire")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise and write lib/ and lib/sample/")
    sample = commands.add_parser("sample", help="rebuild the CI sample into build/lib/sample/")
    netlist = commands.add_parser("netlist", help="write the converted deck netlists into build/")
    for command in (lib, sample, netlist):
        command.add_argument("--library", nargs="+", default=[kit.library for kit in kits.KITS.values()])
        command.add_argument("--build", default="build")
    for command in (lib, sample):
        command.add_argument("--corner", nargs="+", default=[c.name for c in kits.CORNERS if c.built])
    lib.add_argument("--cells", nargs="+", default=list(kits.BUILT_CELLS))
    lib.add_argument("--out", default="lib")
    lib.add_argument("--sample-out", default="lib/sample")
    sample.add_argument("--out", default="build/lib/sample")
    report = commands.add_parser("report", help="write reports/characterisation.md from the last build")
    report.add_argument("--build", default="build")
    report.add_argument("--out", default="reports/characterisation.md")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "report":
            build_dir = Path(arguments.build)
            write_report(build_dir / "characterisation.json", build_dir / "signoff", arguments.out)
        elif arguments.command == "netlist":
            for library in arguments.library:
                print(netlist_for(kits.find_kit(library), Path(arguments.build)))
        elif arguments.command == "lib":
            build(arguments.library, arguments.corner, arguments.cells, arguments.out,
                  arguments.sample_out, arguments.build)
        else:
            build(arguments.library, arguments.corner, list(kits.SAMPLE_CELLS), None,
                  arguments.out, arguments.build, Path(arguments.out) / "characterisation.json")
    except (kits.KitError, HeaderError, NetlistError, SimulationError, FunctionError, OSError, ValueError,
            KeyError) as error:
        print(f"gistwire: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
