import math
from bisect import bisect_right
from contextlib import contextmanager
from pathlib import Path
from statistics import median

from .gate import FANOUT_CLASSES, class_label
from .model import SelectionRow, WireLoadError, pending_key
from .select import select

GENERATOR = "python3 -m gistwire wire-load"

# the run that first read each held-out design's gate errors, None where the present run is the first
FIRST_READ = {
    "crc_alu": ("55cf4a5", ", whose fit had the two training designs mac and uart_fifo and one form, before the "
                "designs and forms of this fit were written"),
    "sort_net": ("5214efc", ", the first run of this fit"),
}
FIGURE_NAME = "wire_load_errors_{twin}.png"

# signed error bins; each edge belongs to the bin above it
EDGES = (-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0, 2.0)
BIN_LABELS = ("< -75", "-75", "-50", "-25", "0", "25", "50", "100", ">= 200")
RAMP = " .:-=+*#@"

# fixed size and resolution, so two runs give the same bytes
FIGURE_INCHES = (8.0, 10.0)
FIGURE_DPI = 100

RECORD_KEYS = ("commit", "date", "nets", "limit", "twins")
TWIN_KEYS = ("library", "form", "forms", "cross_validation", "designs", "classes", "bounds_um2",
             "held_out_by_class", "class_area_um2", "groups", "candidates", "written", "gates", "baseline",
             "other_kinds")


# RECORD

@contextmanager
def _reading(where):
    try:
        yield
    except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise WireLoadError(f"fit record, {where}: unreadable entry {error!r}") from None


def check_record(record):
    """Every section the report reads must be there, with at least one twin."""
    if not isinstance(record, dict):
        raise WireLoadError("fit record: not a mapping")
    missing = [key for key in RECORD_KEYS if key not in record]
    twins = record.get("twins")
    if isinstance(twins, dict):
        for twin, part in twins.items():
            if not isinstance(part, dict):
                missing.append(f"twins.{twin}")
                continue
            missing += [f"twins.{twin}.{key}" for key in TWIN_KEYS if key not in part]
    if missing:
        raise WireLoadError(f"fit record: no {', '.join(missing)}")
    if not isinstance(twins, dict) or not twins:
        raise WireLoadError("fit record: no twin")


def class_bounds(label):
    """(low, high) of a merged fanout class label such as 1, 5-7 or 16+; high is None when open."""
    text = str(label)
    try:
        if text.endswith("+"):
            return int(text[:-1]), None
        if "-" in text:
            low, high = text.split("-")
            return int(low), int(high)
        return int(text), int(text)
    except ValueError:
        raise WireLoadError(f"fit record: fanout class {label!r} is not a fanout or a range") from None


def _class_key(label):
    low, high = class_bounds(label)
    return low, math.inf if high is None else high


def _rows(pairs):
    return tuple(SelectionRow(float(low), float(high), str(group)) for low, high, group in pairs)


def candidate_gates(part):
    """The gate of each held-out block against the candidate group its row selects."""
    gates = part["gates"]
    if not gates:
        return []
    rows = _rows(part["candidates"]["rows"])
    chosen = [gate for gate in gates if gate["group"] == select(rows, float(gate["area_um2"]))]
    left = sorted({gate["block"] for gate in gates} - {gate["block"] for gate in chosen})
    if left:
        raise WireLoadError(f"fit record: no gate of {', '.join(left)} against the candidate group its row selects")
    return chosen


def pooled_errors(part):
    """Per merged fanout class, the capacitance and resistance errors of every candidate gate, in class order."""
    pooled = {}
    for gate in candidate_gates(part):
        for fanout_class in gate["classes"]:
            label = str(fanout_class["fanouts"])
            capacitance, resistance = pooled.setdefault(label, ([], []))
            capacitance += [float(error) for error in fanout_class["errors"]]
            resistance += [float(error) for error in fanout_class["resistance_errors"]]
    for label, (capacitance, resistance) in pooled.items():
        if not capacitance or len(capacitance) != len(resistance):
            raise WireLoadError(f"fit record: fanout class {label} holds {len(capacitance)} capacitance and "
                                f"{len(resistance)} resistance errors")
        if not all(math.isfinite(error) for error in capacitance + resistance):
            raise WireLoadError(f"fit record: fanout class {label} holds an error that is not a number")
    return [(label, *pooled[label]) for label in sorted(pooled, key=_class_key)]


# HISTOGRAM

def bin_counts(errors):
    counts = [0] * (len(EDGES) + 1)
    for error in errors:
        if not math.isfinite(error):
            raise WireLoadError(f"signed error {error} is not a number")
        counts[bisect_right(EDGES, error)] += 1
    return counts


def bar(counts):
    """One character per bin, darker with the count, scaled to the row's largest bin."""
    largest = max(counts)
    if not largest:
        return " " * len(counts)
    return "".join(RAMP[math.ceil(count * (len(RAMP) - 1) / largest)] for count in counts)


def _histogram_lines(title, classes):
    lines = [title, f"{'Fanouts':<8}{'Nets':>6}{'Median':>9}" + "".join(f"{label:>8}" for label in BIN_LABELS)
             + "  Bar"]
    for label, errors in classes:
        counts = bin_counts(errors)
        lines.append(f"{label:<8}{len(errors):>6}{median(errors):>+9.1%}" + "".join(f"{count:>8}" for count in counts)
                     + f"  |{bar(counts)}|")
    return lines


def text_histogram(record):
    """Signed errors of the held-out nets by twin and merged fanout class, capacitance then resistance."""
    check_record(record)
    lines = ["Wire-load gate: signed error of each held-out net against the candidate group its block selects. "
             "Columns count errors from their edge in percent up to the next edge."]
    for twin, part in record["twins"].items():
        with _reading(f"twin {twin}"):
            pooled = pooled_errors(part)
            blocks = ", ".join(gate["block"] for gate in candidate_gates(part))
        if not pooled:
            lines += ["", f"{twin}: no gate ran, because no group was fitted"]
            continue
        lines += [""] + _histogram_lines(f"{twin} wire capacitance ({blocks})",
                                         [(label, capacitance) for label, capacitance, _ in pooled])
        lines += [""] + _histogram_lines(f"{twin} wire resistance ({blocks})",
                                         [(label, resistance) for label, _, resistance in pooled])
    return "\n".join(lines)


# FIGURES

def save_histograms(record, folder):
    """One PNG per twin, one row of panels per merged fanout class, capacitance left and resistance right."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    check_record(record)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for twin, part in record["twins"].items():
        with _reading(f"twin {twin}"):
            pooled = pooled_errors(part)
            library = str(part["library"])
        figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
        FigureCanvasAgg(figure)
        figure.suptitle(f"{library}: held-out nets against their candidate group")
        if not pooled:
            figure.text(0.5, 0.5, "no gate ran, because no group was fitted", ha="center", va="center")
        else:
            axes = figure.subplots(len(pooled), 2, squeeze=False, sharex=True)
            for row, (label, capacitance, resistance) in zip(axes, pooled):
                for axis, errors, quantity in zip(row, (capacitance, resistance), ("capacitance", "resistance")):
                    axis.bar(range(len(BIN_LABELS)), bin_counts(errors), color="tab:blue")
                    axis.set_title(f"fanout {label}, wire {quantity} ({len(errors)} nets)", fontsize=8)
                    axis.tick_params(labelsize=7)
                    axis.set_ylabel("nets", fontsize=7)
            for axis in axes[-1]:
                axis.set_xticks(range(len(BIN_LABELS)), BIN_LABELS, rotation=45)
                axis.set_xlabel("signed error from edge (%)", fontsize=7)
            figure.tight_layout()
        path = folder / FIGURE_NAME.format(twin=twin)
        # no Software entry, so the bytes depend on the picture alone
        figure.savefig(path, format="png", metadata={"Software": None})
        paths.append(path)
    return paths


# REPORT

def _percent(value, missing="no net"):
    return missing if value is None else f"{float(value):+.1%}"


def _area(value):
    return f"{float(value):.1f}"


def _share(errors, limit):
    return sum(1 for error in errors if abs(error) <= limit) / len(errors)


def _classes_section(part):
    groups = [group["name"] for group in part["groups"]]
    bounds = [float(bound) for bound in part["bounds_um2"]]
    candidates = _rows(part["candidates"]["rows"])
    written = _rows(part["written"]["rows"])
    if not (len(groups) == len(part["classes"]) == len(part["held_out_by_class"]) == len(bounds) - 1):
        raise WireLoadError(f"fit record: {len(groups)} groups, {len(part['classes'])} classes, "
                            f"{len(part['held_out_by_class'])} held-out lists and {len(bounds)} bounds")
    lines = ["### Area classes and selection", "",
             "| Class | Row (um2) | Training blocks (um2) | Class area (um2) | Held-out blocks | Candidate group "
             "| Written group |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for index, (name, members, held_out) in enumerate(zip(groups, part["classes"], part["held_out_by_class"])):
        low, high = bounds[index], bounds[index + 1]
        middle = (low + high) / 2
        training = ", ".join(f"{block['design']} {block['size']} ({_area(block['area_um2'])})" for block in members)
        candidate = select(candidates, middle) if candidates else "none"
        chosen = select(written, middle) if written else "none"
        lines.append(f"| {name} | {_area(low)} to {_area(high)} | {training} | "
                     f"{_area(part['class_area_um2'][name])} | {', '.join(held_out) or 'none'} | {candidate} | "
                     f"{chosen} |")
    return lines + [""]


def _groups_section(part):
    form = part["form"]
    lines = ["### Fitted groups", "",
             f"The groups are fitted in form ({form}), {part['forms'][form]}.", "",
             "| Group | C (fF/um) | R (ohm/um) | Slope (um) | Area (um2/um) | Training nets | Slope nets | Fit |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for group in part["groups"]:
        if group.get("reason"):
            lines.append(f"| {group['name']} | | | | | {group['nets']} | {group['slope_nets']} | "
                         f"not fitted: {group['reason']} |")
            continue
        lines.append(f"| {group['name']} | {float(group['capacitance_F_per_um']) * 1e15:.4f} | "
                     f"{float(group['resistance_ohm_per_um']):.3f} | {float(group['slope_um']):.2f} | "
                     f"{float(group['area_um2_per_um']):.4f} | {group['nets']} | {group['slope_nets']} | fitted |")
    if part.get("surface"):
        surface = part["surface"]
        lines += ["", f"The twin's surface is C = {float(surface['scale_F']) * 1e15:.4g} fF x "
                      f"f^{float(surface['fanout_exponent']):.4f} x A^{float(surface['area_exponent']):.4f}, with A in "
                      f"um2, fitted to {surface['points']} block points."]
    lines += ["", "Each entry's wire capacitance is the form's value at its fanout, and its length is that over the "
              "group's capacitance per um. Nets and designs count the training nets of the class at that fanout, "
              "and the weight is what those designs weigh together.", "",
              "| Group | Fanout | Nets | Designs | Weight | Wire C (fF) | Length (um) |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for group in part["groups"]:
        if group.get("reason"):
            continue
        lengths = {int(fanout): float(length) for fanout, length in group["fanout_length_um"]}
        if sorted(lengths) != [int(entry["fanout"]) for entry in group["entries"]]:
            raise WireLoadError(f"fit record: {group['name']} has fanout_length at {sorted(lengths)} but entries "
                                f"at {[entry['fanout'] for entry in group['entries']]}")
        for entry in group["entries"]:
            lines.append(f"| {group['name']} | {entry['fanout']} | {entry['nets']} | {entry['designs']} | "
                         f"{float(entry['weight']):.2f} | {float(entry['capacitance_F']) * 1e15:.3f} | "
                         f"{lengths[int(entry['fanout'])]:.2f} |")
    return lines + [""]


def _designs_section(part):
    designs = part["designs"]
    labels = [class_label(low, high) for low, high in FANOUT_CLASSES]
    lines = ["### Designs", "",
             "Median wire capacitance in fF of each design's signal and port nets per fanout class, over its "
             "three sizes, with the count of nets behind it.", "",
             "| Design | Role | " + " | ".join(f"Fanout {label}" for label in labels) + " |",
             "| --- | --- | " + " | ".join("---" for _ in labels) + " |"]
    for design, entry in designs.items():
        cells = []
        for label in labels:
            found = entry["classes"].get(label)
            cells.append(f"{float(found['median_fF']):.2f} ({found['nets']})" if found else "none")
        lines.append(f"| {design} | {entry['role']} | " + " | ".join(cells) + " |")
    return lines + [""]


def _fold_text(fold):
    if fold["reason"]:
        return f"not fitted: {fold['reason']}"
    return ", ".join(f"{item['fanouts']} {_percent(item['median'])}" for item in fold["classes"])


def _cross_validation_section(part, limit):
    scores = part["cross_validation"]
    lines = ["### Cross-validation", "",
             f"Each form was fitted with one training design left out, and each block of that design was scored "
             f"against the group its area selects, by the gate's merged fanout classes and its {limit:.0%} bound. "
             f"The form with the most passing classes is chosen, then the one with the smaller median absolute "
             f"error, then the earlier in the list. No held-out net is read here.", "",
             "| Form | Passing classes | Classes | Median absolute error | Chosen |",
             "| --- | --- | --- | --- | --- |"]
    for score in scores:
        error = score["median_absolute_error"]
        lines.append(f"| ({score['form']}) {part['forms'][score['form']]} | {score['passed']} | {score['scored']} | "
                     f"{'none' if error is None else f'{float(error):.1%}'} | "
                     f"{'yes' if score['form'] == part['form'] else ''} |")
    lines += ["", "| Form | Left out | Block | Group | Median error per merged fanout class |",
              "| --- | --- | --- | --- | --- |"]
    for score in scores:
        for design, folds in score["folds"].items():
            for fold in folds:
                lines.append(f"| ({score['form']}) | {design} | {fold['block']} | {fold['group'] or 'none'} | "
                             f"{_fold_text(fold)} |")
    return lines + [""]


def _baseline_classes(part):
    return {(gate["block"], fanout_class["fanouts"]): fanout_class
            for gate in part["baseline"]["gates"] for fanout_class in gate["classes"]}


def _result(fanout_class, limit):
    passed = abs(float(fanout_class["median"])) <= limit
    if passed != bool(fanout_class["passed"]):
        raise WireLoadError(f"fit record: fanout class {fanout_class['fanouts']} has median "
                            f"{float(fanout_class['median']):+.2%} against {limit:.0%}, but passed is "
                            f"{fanout_class['passed']}")
    return "pass" if passed else "miss"


def _gate_section(part, limit):
    kit = part["baseline"]["group"]
    baseline = _baseline_classes(part)
    lines = ["### Held-out gate", "",
             f"Each row is one merged fanout class of a held-out block against one group. The error is the "
             f"predicted wire capacitance over the net's own, less one, and a class passes when its median lies "
             f"within {limit:.0%}. A median without port nets is given where at least 10 nets are left. The "
             f"kit's own default group ({kit} of {part['baseline']['library']}) is measured the same way on the "
             f"same nets.", "",
             f"| Block | Area (um2) | Group | Fanouts | Nets | Median error | Without port nets | Nets without "
             f"ports | Kit {kit} | Result |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    resistance = ["Resistance is reported without a bound, as the median of the predicted wire resistance over "
                  "the net's own, less one.", "",
                  f"| Block | Group | Fanouts | Nets | Median R error | Kit {kit} |",
                  "| --- | --- | --- | --- | --- | --- |"]
    for gate in part["gates"]:
        for fanout_class in gate["classes"]:
            key = (gate["block"], fanout_class["fanouts"])
            if key not in baseline:
                raise WireLoadError(f"fit record: the kit baseline has no fanout class {key[1]} on {key[0]}")
            kit_class = baseline[key]
            lines.append(f"| {gate['block']} | {_area(gate['area_um2'])} | {gate['group']} | "
                         f"{fanout_class['fanouts']} | {fanout_class['nets']} | {_percent(fanout_class['median'])} | "
                         f"{_percent(fanout_class['signal_median'], 'under 10 nets')} | {fanout_class['signal_nets']} | "
                         f"{_percent(kit_class['median'])} | {_result(fanout_class, limit)} |")
            resistance.append(f"| {gate['block']} | {gate['group']} | {fanout_class['fanouts']} | "
                              f"{fanout_class['nets']} | {_percent(fanout_class['resistance_median'])} | "
                              f"{_percent(kit_class['resistance_median'])} |")
    if not part["gates"]:
        lines = ["### Held-out gate", "", "No gate ran, because no group was fitted.", ""]
        return lines
    return lines + [""] + resistance + [""]


def _other_section(part):
    lines = ["### Clock and reset nets", "",
             "Clock and reset nets stay out of the fit and the gate, and are set against the candidate group of "
             "their block here.", "",
             "| Block | Kind | Nets | Median fanout | Median wire C (fF) | Group | Median error |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    if not part["other_kinds"]:
        return ["### Clock and reset nets", "", "The held-out blocks have no clock or reset net.", ""]
    for entry in part["other_kinds"]:
        lines.append(f"| {entry['block']} | {entry['kind']} | {entry['nets']} | {entry['fanout_median']:g} | "
                     f"{float(entry['median_fF']):.2f} | {entry.get('group', 'none')} | "
                     f"{_percent(entry.get('median_error'))} |")
    return lines + [""]



def _written_section(twin, part, limit):
    written = part["written"]
    lines = ["### Written and left out", ""]
    if written["groups"]:
        lines += [f"The Liberty carries {', '.join(written['groups'])}, with `default_wire_load` "
                  f"{written['default']} and these selection rows:", "",
                  "| Row (um2) | Group |", "| --- | --- |"]
        lines += [f"| {_area(row.minimum)} to {_area(row.maximum)} | {row.group} |" for row in _rows(written["rows"])]
        lines.append("")
    else:
        lines += ["No group is written, so the Liberty carries no wire-load group, selection or default.", ""]

    left_out = [group for group in part["groups"] if group["name"] not in written["groups"]]
    if not left_out:
        return lines + ["Every fitted group is written.", ""]
    lines += ["Each group left out stands in `signoff/pending` under its key with the errors below.", "",
              "| Group | Pending key | Block | Errors per fanout class |", "| --- | --- | --- | --- |"]
    for group in left_out:
        key = pending_key(twin, group["name"])
        if group.get("reason"):
            lines.append(f"| {group['name']} | `{key}` | | not fitted: {group['reason']} |")
            continue
        gates = [gate for gate in part["gates"] if gate["group"] == group["name"]]
        if not gates:
            lines.append(f"| {group['name']} | `{key}` | | not gated |")
        for gate in gates:
            errors = ", ".join(f"{fanout_class['fanouts']} {_percent(fanout_class['median'])}"
                               + (" (miss)" if _result(fanout_class, limit) == "miss" else "")
                               for fanout_class in gate["classes"])
            lines.append(f"| {group['name']} | `{key}` | {gate['block']} | {errors} |")
    return lines + [""]


def _figures_section(record, limit):
    lines = ["## What the figures show", ""]
    for twin, part in record["twins"].items():
        pooled = pooled_errors(part)
        figure = FIGURE_NAME.format(twin=twin)
        if not pooled:
            lines += [f"No gate ran on {twin}, so `{figure}` holds no histogram.", ""]
            continue
        capacitance = [error for _, errors, _ in pooled for error in errors]
        resistance = [error for _, _, errors in pooled for error in errors]
        medians = [(median(errors), label) for label, errors, _ in pooled]
        resistance_medians = [(median(errors), label) for label, _, errors in pooled]
        shares = [(_share(errors, limit), label, len(errors)) for label, errors, _ in pooled]
        lowest = min(shares)
        lines += [
            f"On {twin}, `{figure}` pools {len(capacitance)} held-out nets over "
            f"{len(candidate_gates(part))} blocks, each against the candidate group its block selects. "
            f"Of these nets, {_share(capacitance, limit):.0%} lie within {limit:.0%} of their own wire capacitance "
            f"and {_share(resistance, limit):.0%} within {limit:.0%} of their resistance. The pooled median "
            f"capacitance error runs from {min(medians)[0]:+.1%} (fanout {min(medians)[1]}) to "
            f"{max(medians)[0]:+.1%} (fanout {max(medians)[1]}), and the resistance error from "
            f"{min(resistance_medians)[0]:+.1%} (fanout {min(resistance_medians)[1]}) to "
            f"{max(resistance_medians)[0]:+.1%} (fanout {max(resistance_medians)[1]}). Fanout {lowest[1]} has the "
            f"fewest nets within {limit:.0%} of their wire capacitance, {lowest[0]:.0%} of {lowest[2]}."]
        overlaps = _overlaps([label for label, _, _ in pooled])
        if overlaps:
            lines[-1] += (" The blocks merged their fanout classes differently, and each merged class keeps its own "
                          f"row, so the rows {', '.join(overlaps[:-1])} and {overlaps[-1]} overlap.")
        lines.append("")
    return lines


def _overlaps(labels):
    """Labels whose fanout ranges meet another label's, in class order."""
    spans = [(label, *_class_key(label)) for label in labels]
    return [label for label, low, high in spans
            if any(other != label and low <= other_high and other_low <= high
                   for other, other_low, other_high in spans)]


def _run_section(record):
    lines = ["## What was run", ""]
    for twin, part in record["twins"].items():
        training = sum(len(members) for members in part["classes"])
        fitted = [group["name"] for group in part["groups"] if not group.get("reason")]
        blocks = sorted({gate["block"] for gate in part["gates"]})
        lines.append(f"- {twin}: {len(fitted)} of {len(part['groups'])} groups fitted on {training} training "
                     f"blocks, {len(part['gates'])} gates of a block against a group on {len(blocks)} held-out "
                     f"blocks, and the kit baseline on {len(part['baseline']['gates'])} blocks.")
    lines += ["",
              "Both sides of the gate come from the same global route and the same whole SPEF, so the gate does "
              "not measure the estimate itself against an extraction of a detailed route. The fit and the gate "
              "ran at the corner of the net statistics with the nominal RC file only. The own checks of the "
              "candidate and written Liberty (`make wire-load-check`) run apart from this step and are not "
              "reported here.", ""]
    return lines


def _first_read_lines(record):
    held_out = sorted({design for part in record["twins"].values() for design, entry in part["designs"].items()
                       if entry["role"] == "held out"})
    unknown = [design for design in held_out if design not in FIRST_READ]
    if unknown:
        raise WireLoadError(f"fit record: held-out design {', '.join(unknown)} has no first-read run in the report")
    sentences = []
    for design in held_out:
        commit, note = FIRST_READ[design]
        if commit is None:
            sentences.append(f"The gate errors of `{design}` were first read by this run, at commit "
                             f"{record['commit']}.")
        else:
            sentences.append(f"The gate errors of `{design}` were first read by the run at {commit}{note}.")
    return " ".join(sentences)


def report_text(record, run_line):
    check_record(record)
    with _reading("limit"):
        limit = float(record["limit"])
    lines = [f"<!-- Generated by {GENERATOR} at commit {record['commit']} on {record['date']} from "
             f"{record['nets']}; do not edit. -->",
             "# Wire-load models", "",
             run_line, "",
             "The training blocks of each twin are split by cell area into classes, and one wire_load group is "
             "fitted to the signal and port nets of each class, with every training design weighing alike. The "
             "form of `fanout_length` is chosen from a fixed list by leave-one-design-out cross-validation on the "
             "training designs alone. Two selection rows meet at the geometric mean of the largest training area "
             "below and the smallest above. "
             "A group is written only when every merged fanout class of each held-out block it is gated on "
             "passes, and the row of a group left out names the nearest passing group.", ""]
    with _reading("held-out designs"):
        lines += [_first_read_lines(record), ""]
    for twin, part in record["twins"].items():
        with _reading(f"twin {twin}"):
            lines += [f"## {twin} ({part['library']})", ""]
            lines += _designs_section(part)
            lines += _cross_validation_section(part, limit)
            lines += _classes_section(part)
            lines += _groups_section(part)
            lines += _gate_section(part, limit)
            lines += _other_section(part)
            lines += _written_section(twin, part, limit)
    with _reading("figures"):
        lines += _figures_section(record, limit)
    with _reading("run"):
        lines += _run_section(record)
    return "\n".join(lines)


def write_report(path, record, run_line):
    text = report_text(record, run_line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
