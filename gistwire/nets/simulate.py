import re
import shutil
import subprocess
from pathlib import Path

from ..errors import GistwireError
from .designs import DESIGNS

SIZE_PARAMETER = {design: parameter for design, (_, parameter, _) in DESIGNS.items()}
SIZE_PARAMETER["pathcheck"] = "WIDTH"     # the path check's own design

RESULT_LINE = re.compile(r"^(PASS|FAIL)\b.*$", re.MULTILINE)


def icarus_binaries():
    """iverilog and the vvp of the same installation."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise GistwireError("iverilog is not on PATH")
    # Take vvp from iverilog's own folder rather than from PATH. Icarus 12 in /usr/bin
    # sits behind 13 in /usr/local/bin here, and vvp refuses a file of another version.
    vvp = Path(iverilog).with_name("vvp")
    if not vvp.is_file():
        raise GistwireError(f"{iverilog} has no vvp beside it")
    return iverilog, str(vvp)


def run_testbench(design, size, sources, work_dir, defines=(), include_dirs=(), cycles=None, seed=None):
    """Compile and run tb_<design> at one size; returns the number of checks of its PASS line."""
    if design not in SIZE_PARAMETER:
        raise GistwireError(f"{design}: no testbench size parameter for this design")
    label = f"{design} {SIZE_PARAMETER[design]}={size}"
    bench = f"tb_{design}"
    sources = [Path(source).resolve() for source in sources]
    missing = [source for source in sources if not source.is_file()]
    if missing:
        raise GistwireError(f"{label}: source {missing[0]} is missing")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = icarus_binaries()

    # COMPILE
    command = [iverilog, "-g2012", "-o", str(work_dir / "tb.vvp"), "-s", bench,
               "-P", f"{bench}.{SIZE_PARAMETER[design]}={size}"]
    if cycles is not None:
        command += ["-P", f"{bench}.CYCLES={cycles}"]
    if seed is not None:
        command += ["-P", f"{bench}.SEED={seed}"]
    command += [f"-D{define}" for define in defines]
    command += [f"-I{Path(folder).resolve()}" for folder in include_dirs]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, cwd=work_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work_dir / "compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0:
        raise GistwireError(f"{label}: iverilog failed (exit status {compiled.returncode}): "
                            f"{_first_error(compiled.stdout)}; see {work_dir / 'compile.log'}")

    # RUN
    ran = subprocess.run([vvp, "-n", "tb.vvp"], cwd=work_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    (work_dir / "sim.log").write_text(ran.stdout)
    if ran.returncode != 0:
        raise GistwireError(f"{label}: vvp failed (exit status {ran.returncode}): {_first_error(ran.stdout)}; "
                            f"see {work_dir / 'sim.log'}")

    # RESULT
    results = [match.group(0).strip() for match in RESULT_LINE.finditer(ran.stdout)]
    if not results:
        raise GistwireError(f"{label}: {bench} printed no PASS or FAIL line; see {work_dir / 'sim.log'}")
    if len(results) > 1:
        raise GistwireError(f"{label}: {bench} printed {len(results)} result lines; see {work_dir / 'sim.log'}")
    words = results[0].split()
    if words[0] == "FAIL":
        details = [line for line in ran.stdout.splitlines() if line.startswith("mismatch") or line.startswith("short")]
        detail = f" ({details[0]})" if details else ""
        raise GistwireError(f"{label}: {results[0]}{detail}; see {work_dir / 'sim.log'}")
    if len(words) != 4 or words[1:3] != [design, str(size)] or not words[3].isdigit() or int(words[3]) == 0:
        raise GistwireError(f"{label}: {bench} printed {results[0]!r}, not 'PASS {design} {size} <checks>'")
    return int(words[3])


def _first_error(text):
    """The first line that names an error, else the first line of the output."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"error|fatal|no such file", line, re.IGNORECASE)]
    return (errors or lines or ["no output"])[0]
