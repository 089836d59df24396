import dataclasses
import json
import os
import pickle
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import kits, lef
from .cells import cell_spec, is_sequential
from .characterise.combinational import Conditions, characterise_cell
from .characterise.constraints import characterise_constraints
from .errors import GistwireError
from .liberty.header import check_corner, read_header
from .liberty.writer import library_name, write_liberty
from .spice.models import deck_models
from .spice.netlist import check_subcircuits, deck_netlist
from .spice.runner import clear_deck_records, deck_records, first_cause, ngspice_binary, worker_count

GENERATOR = "gistwire.build (python3 -m gistwire)"


class BuildError(GistwireError):
    pass


def _parallel(function, items, failed):
    """Run function on every item in its own thread; the first exception is raised.

    Any exception sets the build's shared failed event, so that the other threads start no new deck.
    """
    results, errors = {}, []

    def work(item):
        try:
            results[item] = function(item)
        except BaseException as error:   # re-raised below in the caller's thread
            errors.append(error)
            failed.set()

    threads = [threading.Thread(target=work, args=(item,)) for item in items]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise first_cause(errors)
    return [results[item] for item in items]


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def source_commit():
    """Commit of the package, marked dirty only when the package itself has changed.

    Written Liberty and reports are outputs of the build, so they do not count.
    """
    package = Path(__file__).parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=package)
    if head.returncode != 0:
        return "outside git"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "."], capture_output=True, text=True,
                             cwd=package)
    return head.stdout.strip() + ("-dirty" if changed.returncode != 0 or changed.stdout.strip() else "")


def netlist_for(kit, build_dir):
    return deck_netlist(kit, [kit.cell_name(twin) for twin in kits.BUILT_CELLS], Path(build_dir))


def models_for(corner, build_dir):
    """Model parameters and files of one corner for the decks, trimmed to the devices of every kit's netlist.

    Every kit counts, not only the kits of one build, so that builds and checks that share
    build_dir write the same trimmed files: a build of hd alone would otherwise rewrite them
    without the bins that a running hdll build still includes.
    """
    return deck_models(corner, [netlist_for(kit, build_dir) for kit in kits.KITS.values()], build_dir)


def check_cells(twins, allowed, label):
    for twin in map(kits.find_twin, twins):
        if twin not in allowed:
            raise kits.KitError(f"cell {twin!r} is not one of the {label}: {', '.join(allowed)}")


def destinations(twins, out_dir, sample_dir, build_dir, record_path):
    """Library folder, sample folder, record path, and whether the build is partial.

    Only a build of every built cell writes out_dir, and a sample build of every sample
    cell writes sample_dir. Any other build is placed under build_dir/lib/partial, so that
    a partial library never replaces a full one.
    """
    partial = Path(build_dir) / "lib" / "partial"
    if out_dir is not None:
        if set(twins) != set(kits.BUILT_CELLS):
            return partial, None, partial / "characterisation.json", True
    elif sample_dir is not None and set(twins) != set(kits.SAMPLE_CELLS):
        return None, partial / "sample", partial / "sample" / "characterisation.json", True
    record_path = Path(record_path) if record_path is not None else Path(build_dir) / "characterisation.json"
    return (None if out_dir is None else Path(out_dir), None if sample_dir is None else Path(sample_dir),
            record_path, False)


def check_folder(folder):
    """Create the folder, then write and remove a probe file in it."""
    folder = Path(folder)
    probe = folder / f".gistwire_probe_{os.getpid()}"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise BuildError(f"{folder}: output folder cannot be written ({error.strerror or error})") from None


def characterise(kit, corner, header, twins, build_dir, netlist, models, failed, constraints=True):
    conditions = Conditions(kit, corner, header, netlist.resolve(), Path(build_dir).resolve() / "run",
                            failed=failed, models=models)

    # a flop's constraint searches run beside its tables, because their rounds use few cores
    parts = [(twin, "tables") for twin in twins]
    if constraints:
        parts += [(twin, "constraints") for twin in twins if is_sequential(cell_spec(twin))]

    def run(part):
        twin, kind = part
        if kind == "tables":
            return characterise_cell(conditions, twin)
        return characterise_constraints(conditions, cell_spec(twin))

    done = dict(zip(parts, _parallel(run, parts, failed)))
    results = []
    for twin in twins:
        result = done[twin, "tables"]
        if (twin, "constraints") in done:
            result.constraints, result.constraint_misses, counter = done[twin, "constraints"]
            result.transients += counter.transients
            result.bisection_steps = counter.bisection_steps
            result.retried_decks = counter.retried
            result.deck_seconds += counter.seconds
            result.analysis_seconds += counter.analysis_seconds
        results.append(result)
    return results


def results_folder(build_dir, liberty_folder):
    """Where a build keeps the results of the Liberty files in liberty_folder.

    A partial build's folder repeats the name of a whole build's (build/lib/partial/sample
    beside build/lib/sample), so its parent's name goes in front, and a partial sample never
    replaces the results that the ngspice tests read from a whole one.
    """
    folder = Path(liberty_folder)
    name = f"{folder.parent.name}_{folder.name}" if folder.parent.name == "partial" else folder.name
    return Path(build_dir) / "results" / name


def results_path(build_dir, liberty_path):
    liberty_path = Path(liberty_path)
    return results_folder(build_dir, liberty_path.parent) / f"{liberty_path.stem}.pickle"


def _save(saved, arguments, wire_loads=None):
    """Keep the writer's arguments, with the wire loads as a seventh item when there are any."""
    saved.parent.mkdir(parents=True, exist_ok=True)
    partial = saved.with_name(saved.name + ".partial")
    partial.write_bytes(pickle.dumps(arguments if wire_loads is None else (*arguments, wire_loads)))
    os.replace(partial, saved)


def _load(saved):
    """The writer's arguments and the wire loads kept in saved; a pickle from before wire loads holds six items."""
    try:
        kept = pickle.loads(saved.read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ImportError, IndexError, TypeError,
            ValueError) as error:
        raise BuildError(f"{saved}: saved results cannot be read ({error}); build it again") from None
    if not isinstance(kept, tuple) or len(kept) not in (6, 7):
        raise BuildError(f"{saved}: saved results are not the writer's arguments; build it again")
    return kept[:6], kept[6] if len(kept) == 7 else None


def write(kit, corner, header, results, areas, path, build_dir):
    """Write the cells whose centres all pass; return the names left out with their errors.

    The characterised results are kept under build_dir/results, so that the Liberty can be
    written again without simulating. A full build keeps no wire loads, so the wire-load step
    must write them again afterwards.
    """
    kept = [result for result in results if not result.missed]
    arguments = (header, library_name(kit, corner), corner.name, kept, areas, GENERATOR)
    write_liberty(path, *arguments)
    _save(results_path(build_dir, path), arguments)
    return [result for result in results if result.missed]


def write_wire_loads(liberty_path, build_dir, wire_loads, out=None):
    """Write the Liberty of liberty_path again from its saved results, with wire_loads added, to out if given.

    The file written keeps its own saved results with the wire loads, so that rewrite of its folder
    carries them, while the saved results of liberty_path stay as they are when out is another file.
    """
    liberty_path = Path(liberty_path)
    saved = results_path(build_dir, liberty_path)
    if not saved.is_file():
        raise BuildError(f"no saved results for {liberty_path} at {saved}; build it first")
    arguments, _ = _load(saved)
    target = liberty_path if out is None else Path(out)
    write_liberty(target, *arguments, wire_loads=wire_loads)
    _save(results_path(build_dir, target), arguments, wire_loads)
    return target


def rewrite(folder, build_dir):
    """Write every Liberty of folder again from the results and wire loads that its last build kept."""
    saved = sorted(results_folder(build_dir, folder).glob("*.pickle"))
    if not saved:
        raise BuildError(f"no saved results for {folder} under {results_folder(build_dir, folder)}; build it first")
    written = []
    for path in saved:
        arguments, wire_loads = _load(path)
        written.append(write_liberty(Path(folder) / f"{path.stem}.lib", *arguments, wire_loads=wire_loads))
        print(f"wrote {written[-1]}")
    return written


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
        "bisection_steps": result.bisection_steps,
        "retried_decks": result.retried_decks,
        "constraints": [{"pin": group.pin, "related_pin": group.related_pin, "timing_type": group.timing_type,
                         "indices_s": group.indices, "tables_s": group.tables, "states": group.states,
                         "brackets_s": group.brackets, "steps": group.steps, "refinement": group.refinement}
                        for group in result.constraints],
        "constraint_misses": result.constraint_misses,
    } for result in results]


def results_of(characterised):
    return [result for results in characterised for result in results]


def build(libraries, corner_names, twins, out_dir, sample_dir, build_dir, record_path=None):
    """Check every input, then characterise every library and corner in parallel and write the Liberty files."""
    build_dir = Path(build_dir)
    twins = list(dict.fromkeys(twins))

    # NAMES
    jobs = [(kits.find_kit(library), kits.find_corner(corner)) for library in libraries for corner in corner_names]
    used_kits = list({kit.key: kit for kit, _ in jobs}.values())
    used_corners = list({corner.name: corner for _, corner in jobs}.values())
    if out_dir is not None:
        check_cells(twins, kits.BUILT_CELLS, "built cells")
    else:
        check_cells(twins, kits.SAMPLE_CELLS, "sample cells")
    asked_out, asked_sample = out_dir, sample_dir
    out_dir, sample_dir, record_path, partial = destinations(twins, out_dir, sample_dir, build_dir, record_path)

    # ENVIRONMENT AND OUTPUT FOLDERS
    kits.check_environment()
    ngspice_binary()
    workers = worker_count()
    for folder in dict.fromkeys([out_dir, sample_dir, build_dir, record_path.parent]):
        if folder is not None:
            check_folder(folder)

    # KIT INPUTS
    headers = {}
    for kit, corner in jobs:
        path = kit.liberty_path(corner.name)
        headers[kit.key, corner.name] = read_header(path)
        check_corner(headers[kit.key, corner.name], corner, path)
    for corner in used_corners:
        kits.model_section(corner.name)
    areas = {kit.key: lef.cell_areas(kit.cell_lef_path, [kit.cell_name(twin) for twin in twins]) for kit in used_kits}

    # one conversion per kit, before any corner's decks read it
    netlists = {}
    for kit in used_kits:
        netlists[kit.key] = check_subcircuits(netlist_for(kit, build_dir), [kit.cell_name(twin) for twin in twins])

    # one trimmed model set per corner
    models = {corner.name: models_for(corner.name, build_dir) for corner in used_corners}

    # CHARACTERISATION
    # the commit is read before the decks run, so that a commit made meanwhile is not named
    source = source_commit()
    started = time.monotonic()
    epoch = time.time()
    clear_deck_records()
    cpu_before = _cpu_seconds()
    failed = threading.Event()
    # The sample carries no constraint groups: its refined tables would take CI far past its hour, so
    # only a build of the library characterises them, and the own checks judge them in lib/.
    characterised = _parallel(lambda job: characterise(job[0], job[1], headers[job[0].key, job[1].name], twins,
                                                       build_dir, netlists[job[0].key], models[job[1].name],
                                                       failed, constraints=out_dir is not None), jobs, failed)
    cpu = _cpu_seconds() - cpu_before

    # LIBERTY
    records, left_out, written = [], [], []
    for (kit, corner), results in zip(jobs, characterised):
        header = headers[kit.key, corner.name]
        name = f"{library_name(kit, corner)}.lib"
        if out_dir is not None:
            left_out += write(kit, corner, header, results, areas[kit.key], out_dir / name, build_dir)
            written.append(out_dir / name)
        if sample_dir is not None:
            sample = [dataclasses.replace(result, constraints=[], constraint_misses=[]) for result in results
                      if result.twin in kits.SAMPLE_CELLS]
            left_out += write(kit, corner, header, sample, areas[kit.key], sample_dir / name, build_dir)
            written.append(sample_dir / name)
        records += summary(kit, corner, results)

    # RECORD
    record = {"date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "source": source,
              "command": " ".join(["python3 -m gistwire"] + sys.argv[1:]) if sys.argv[0].endswith("__main__.py")
              else "gistwire.build.build",
              "wall_s": round(time.monotonic() - started, 1), "cpu_s": round(cpu, 1),
              "workers": workers, "cells": records,
              "decks": [{**deck, "start": round(deck["start"] - epoch, 3), "end": round(deck["end"] - epoch, 3)}
                        for deck in deck_records()]}
    record_path.write_text(json.dumps(record, indent=1))

    for result in results_of(characterised):
        for miss in result.constraint_misses:
            print(f"left out {result.name} {miss['group']}: {'; '.join(miss['errors'])}", file=sys.stderr)
    for result in {result.name: result for result in left_out}.values():
        for miss in result.missed:
            print(f"left out {result.name}: arc {miss['pin']} still misses {miss['cells']} centres, worst "
                  f"{miss['error_s'] * 1e12:+.2f} ps ({miss['error_pct']:+.1f}%)", file=sys.stderr)
    if partial:
        untouched = " or ".join(str(folder) for folder in (asked_out, asked_sample) if folder is not None)
        print(f"partial build ({', '.join(twins)}), so nothing is written into {untouched}")
    for path in written:
        print(f"wrote {path}")
    return record
