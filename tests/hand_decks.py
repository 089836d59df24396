import os
import re
import subprocess
from pathlib import Path

from gistwire import kits

CASES = Path(__file__).parent / "cases"
CAPTURE_KEYS = {"before", "before_long", "edge", "delay", "final"}


def hand_figures(folder, deck, edit):
    """Measures of one hand-written deck of tests/cases at tt, after edit has set its parameters.

    Every hand deck holds a flop and a twin clocked as the reference, and must print the levels of both
    before the first edge, the clock edge, the reference delay and Q's final level; a crossing line
    is there only when Q crossed.
    """
    params, includes = kits.model_section("tt_025C_1v80")
    text = (CASES / deck).read_text()
    text = text.replace("@PDK_ROOT@", os.environ["PDK_ROOT"]).replace("@MODEL_PARAMS@", " ".join(params))
    text = edit(text.replace("@MODEL_INCLUDES@", "\n".join(f'.include "{path}"' for path in includes)))
    folder.mkdir(parents=True)
    (folder / "hand.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    completed = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.eE+]+)", completed.stdout, flags=re.M))
    assert CAPTURE_KEYS <= figures.keys(), completed.stdout[-2000:]
    return {key: float(value) for key, value in figures.items()}


def captures_in_time(figures, target, vdd=1.8):
    """Q crosses within 110% of the twin's delay after the clock edge and ends within 10% of target."""
    return ("crossing" in figures and figures["crossing"] <= figures["edge"] + 1.1 * figures["delay"]
            and abs(figures["final"] - target) <= 0.1 * vdd)
