import functools
import os
import pickle
from pathlib import Path

import pytest

from gistwire import build, kits
from gistwire.cells import cell_spec
from gistwire.characterise import combinational
from gistwire.characterise.combinational import PointCache, SettleModel
from gistwire.liberty.writer import library_name

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_CORNER = "tt_025C_1v80"


def results_file(library):
    """Saved results of the last sample build of one library, under GISTWIRE_BUILD (default build/)."""
    build_dir = ROOT / os.environ.get("GISTWIRE_BUILD", "build")
    name = library_name(kits.find_kit(library), kits.find_corner(SAMPLE_CORNER))
    return build.results_path(build_dir, Path("sample") / f"{name}.lib")


def sample_models(library, twin, labels):
    """Settle models of these arc states from the last sample build, or None when it has none to give.

    A cell outside the sample or a missing results file gives None. A file that is there
    but cannot be read, or lacks the cell or a state, fails the test.
    """
    path = results_file(library)
    if twin not in kits.SAMPLE_CELLS or not path.exists():
        return None
    try:
        results = pickle.loads(path.read_bytes())[3]
        by_twin = {result.twin: result.settle_models for result in results}
    except Exception as error:
        pytest.fail(f"{path} cannot be read as sample results: {error!r}; run make sample again")
    if twin not in by_twin:
        pytest.fail(f"{path} holds no {twin}, only {', '.join(sorted(by_twin))}; run make sample again")
    missing = [label for label in labels if not isinstance(by_twin[twin].get(label), SettleModel)]
    if missing:
        pytest.fail(f"{path} holds no settle model of {twin} state {', '.join(missing)}; run make sample again")
    return {label: by_twin[twin][label] for label in labels}


def settle_models(conditions, twin, states):
    """Settle model of each state by label: the sample build's, else a max_capacitance search of these states.

    The sample's fast points sit at the cell's max_capacitance, the least over every state.
    A search of only these states puts them at the least over these, which serves as well,
    since the model sets a window and a step rather than a figure.
    """
    library = conditions.kit.key
    labels = [state.label for state in states]
    models = sample_models(library, twin, labels)
    if models is not None:
        print(f"settle models of {library} {twin} {', '.join(labels)}: sample build {results_file(library)}")
        return models

    reason = f"no {results_file(library)}" if twin in kits.SAMPLE_CELLS else "not in the sample"
    print(f"settle models of {library} {twin} {', '.join(labels)}: own max_capacitance search ({reason})")
    _, models = combinational.measure_max_capacitance(conditions, cell_spec(twin), states, PointCache())
    return {label: models[label] for label in labels}


@functools.cache
def deck_models(corner=SAMPLE_CORNER):
    """The corner's model files trimmed as a build trims them, written once per test process under build/tests."""
    return build.models_for(corner, ROOT / "build" / "tests")
