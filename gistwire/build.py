import json
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import kits, lef
from .characterise.combinational import Conditions, characterise_cell
from .liberty.header import read_header
from .liberty.writer import library_name, write_liberty
from .spice.netlist import deck_netlist
from .spice.runner import worker_count

GENERATOR = "gistwire.build (python3 -m gistwire)"


def _parallel(function, items):
    """Run function on every item in its own thread; the first exception is raised."""
    results, errors = {}, []

    def work(item):
        try:
            results[item] = function(item)
        except BaseException as error:   # re-raised below in the caller's thread
            errors.append(error)

    threads = [threading.Thread(target=work, args=(item,)) for item in items]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return [results[item] for item in items]


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _source_commit():
    completed = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                               cwd=Path(__file__).parent)
    return completed.stdout.strip() if completed.returncode == 0 else "outside git"


def netlist_for(kit, build_dir):
    return deck_netlist(kit, [kit.cell_name(twin) for twin in kits.BUILT_CELLS], Path(build_dir))


def characterise(kit, corner, twins, build_dir, netlist, failed):
    header = read_header(kit.liberty_path(corner.name))
    conditions = Conditions(kit, corner, header, netlist.resolve(), Path(build_dir).resolve() / "run",
                            failed=failed)
    results = _parallel(lambda twin: characterise_cell(conditions, twin), list(twins))
    return header, results


def write(kit, corner, header, results, path):
    """Write the cells whose centres all pass; return the names left out with their errors."""
    kept = [result for result in results if not result.missed]
    areas = lef.cell_areas(kit.cell_lef_path, [result.name for result in kept])
    write_liberty(path, header, library_name(kit, corner), corner.name, kept, areas, GENERATOR)
    return [result for result in results if result.missed]


def summary(kit, corner, results):
    return [{
        "library": kit.library,
        "corner": corner.name,
        "cell": result.name,
        "transients": result.transients,
        "deck_wall_s": round(result.deck_seconds, 3),
        "analysis_s": round(result.analysis_seconds, 3),
        "max_capacitance_f": result.max_capacitance,
        "arcs": [{"pin": arc.pin, "rounds": arc.rounds, "size": [len(arc.index_1), len(arc.index_2)],
                  "first_round": arc.first_round, "worst_centre": arc.worst_centre} for arc in result.arcs],
        "missed": result.missed,
    } for result in results]


def build(libraries, corner_names, twins, out_dir, sample_dir, build_dir, record_path=None):
    """Characterise every library and corner in parallel and write the Liberty files."""
    build_dir = Path(build_dir)
    jobs = [(kits.find_kit(library), kits.find_corner(corner)) for library in libraries for corner in corner_names]
    for kit in {kit.key: kit for kit, _ in jobs}.values():
        for twin in twins:
            kit.cell_name(twin)
    # one conversion per kit, before any corner's decks read it
    netlists = {kit.key: netlist_for(kit, build_dir) for kit, _ in jobs}
    started = time.monotonic()
    cpu_before = _cpu_seconds()
    failed = threading.Event()
    characterised = _parallel(lambda job: characterise(job[0], job[1], twins, build_dir, netlists[job[0].key],
                                                       failed), jobs)
    cpu = _cpu_seconds() - cpu_before
    records, left_out = [], []
    for (kit, corner), (header, results) in zip(jobs, characterised):
        name = f"{library_name(kit, corner)}.lib"
        if out_dir is not None:
            left_out += write(kit, corner, header, results, Path(out_dir) / name)
        if sample_dir is not None:
            sample = [result for result in results if result.twin in kits.SAMPLE_CELLS]
            left_out += write(kit, corner, header, sample, Path(sample_dir) / name)
        records += summary(kit, corner, results)
    record = {"date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "source": _source_commit(),
              "command": " ".join(["python3 -m gistwire"] + sys.argv[1:]) if sys.argv[0].endswith("__main__.py")
              else "gistwire.build.build",
              "wall_s": round(time.monotonic() - started, 1), "cpu_s": round(cpu, 1),
              "workers": worker_count(), "cells": records}
    record_path = Path(record_path or build_dir / "characterisation.json")
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(record, indent=1))
    for result in {result.name: result for result in left_out}.values():
        for miss in result.missed:
            print(f"left out {result.name}: arc {miss['pin']} still misses {miss['cells']} centres, worst "
                  f"{miss['error_s'] * 1e12:+.2f} ps ({miss['error_pct']:+.1f}%)", file=sys.stderr)
    return record
