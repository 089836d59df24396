import math
import statistics
from dataclasses import dataclass, field

from . import fit, forms, gate
from .model import WireLoadError
from .select import select

SELECTION = "gistwire_fold"


@dataclass
class FoldBlock:
    """One block of the left-out design, scored against the group that its area selects in the fold."""
    design: str
    size: int
    group: str | None
    classes: list           # (label, nets, median or None)
    reason: str | None = None

    @property
    def passed(self):
        return sum(1 for _, _, median in self.classes if median is not None and abs(median) <= gate.LIMIT)


@dataclass
class FormScore:
    form: str
    passed: int = 0
    scored: int = 0
    absolute: list = field(default_factory=list)    # |median| of every class; inf where nothing was fitted
    folds: dict = field(default_factory=dict)       # left-out design -> [FoldBlock]

    @property
    def median_absolute(self):
        return statistics.median(self.absolute) if self.absolute else math.inf


def fold_blocks(form, blocks, rows_by_block, layers, widths, left_out):
    """Fit form without left_out, then score each of its blocks by the gate's rule."""
    kept = [block for block in blocks if block.design != left_out]
    scored = [block for block in blocks if block.design == left_out]
    try:
        loads = fit.candidate_loads(fit.fit_classes(kept, rows_by_block, form, layers, widths), SELECTION)
        problem = None if loads.groups else "no group was fitted"
    except WireLoadError as error:
        loads, problem = None, str(error)

    results = []
    for block in scored:
        nets = rows_by_block[block.design, block.size]
        missed = problem
        if missed is None:
            try:
                name = select(loads.rows, block.area)
            except WireLoadError as error:
                missed = str(error)
        if missed is not None:
            labels = [gate.class_label(low, high)
                      for low, high in gate.merged_classes([row.fanout for row in nets if row.kind in gate.GATED_KINDS])]
            results.append(FoldBlock(block.design, block.size, None, [(label, None, None) for label in labels],
                                     missed))
            continue
        result = gate.gate_block(f"{block.design} {block.size}", block.area, loads.group(name), nets)
        results.append(FoldBlock(block.design, block.size, name,
                                 [(item.label, len(item.errors), item.median) for item in result.classes]))
    return results


def cross_validate(blocks, rows_by_block, layers, widths, form_list=tuple(forms.FORMS)):
    """Leave-one-design-out scores of every form on the training blocks alone."""
    for block in blocks:
        fit.check_training(rows_by_block[block.design, block.size])
    designs = sorted({block.design for block in blocks})
    if len(designs) < 2:
        raise WireLoadError(f"cross-validation needs two training designs or more, found {designs}")
    scores = []
    for form in form_list:
        score = FormScore(form)
        for design in designs:
            score.folds[design] = fold_blocks(form, blocks, rows_by_block, layers, widths, design)
            for result in score.folds[design]:
                for _, _, median in result.classes:
                    score.scored += 1
                    score.absolute.append(math.inf if median is None else abs(median))
                score.passed += result.passed
        scores.append(score)
    return scores


def choose(scores):
    """Most passing classes, then the smaller median absolute error, then the earlier form in the list."""
    if not scores:
        raise WireLoadError("no form was scored")
    order = list(forms.FORMS)
    unknown = [score.form for score in scores if score.form not in order]
    if unknown:
        raise WireLoadError(f"forms {unknown} are not in the list {order}")
    return min(scores, key=lambda score: (-score.passed, score.median_absolute, order.index(score.form)))


def score_record(score):
    return {"form": score.form, "passed": score.passed, "scored": score.scored,
            "median_absolute_error": None if math.isinf(score.median_absolute) else score.median_absolute,
            "folds": {design: [{"block": f"{result.design} {result.size}", "group": result.group,
                                "reason": result.reason,
                                "classes": [{"fanouts": label, "nets": nets, "median": median}
                                            for label, nets, median in result.classes]}
                               for result in results]
                      for design, results in score.folds.items()}}
