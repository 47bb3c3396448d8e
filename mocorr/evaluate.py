# Accuracy on judging points

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

# Acceptance of the specification: within 5 % or 2 ps, whichever is larger
SPEC_REL = 0.05
SPEC_ABS_PS = 2.0

# Bound for writing a response into Liberty
WRITE_REL = 0.035
WRITE_ABS_PS = 1.5

# A ratio this close above 1 is float rounding of a value exactly at a bound
TOLERANCE = 1e-9

HISTOGRAM_EDGES_PCT = (0.5, 1.0, 2.0, 3.5, 5.0)
HISTOGRAM_LABELS = ("0-0.5 %", "0.5-1 %", "1-2 %", "2-3.5 %", "3.5-5 %", "over 5 %")

# Verdict words of responses, arcs and groups, best first
WORDS = ("pass", "miss", "fail")

TABLE_COLUMNS = ("response", "method", "sampler", "group", "points", "failed", "worst %", "worst ps", "mean %", "outside", "verdict")


@dataclass(frozen=True)
class PointErrors:
    abs_ps: np.ndarray
    rel: np.ndarray
    spec_ratio: np.ndarray
    write_ratio: np.ndarray


@dataclass(frozen=True)
class Verdict:
    response: str
    method: str
    group: str
    count: int
    failed: int
    worst_abs_ps: float
    worst_rel: float
    worst_index: int
    worst_truth: float
    worst_pred: float
    mean_rel: float
    outside: int
    passes: bool
    writable: bool
    sampler: str = "latin-hypercube"

    @property
    def label(self):
        return verdict_word(self.passes, self.writable)


def _finite_pair(pred, truth):
    pred = np.asarray(pred, dtype=float).ravel()
    truth = np.asarray(truth, dtype=float).ravel()
    if pred.size == 0:
        raise ValueError("no points to judge")
    if pred.shape != truth.shape:
        raise ValueError(f"{pred.size} predictions against {truth.size} simulated values")
    if not (np.all(np.isfinite(pred)) and np.all(np.isfinite(truth))):
        raise ValueError("a prediction or a simulated value is NaN or infinite")
    return pred, truth


def bound_ratio(pred, truth, rel, abs_ps):
    pred, truth = _finite_pair(pred, truth)
    return np.abs(pred - truth) / np.maximum(rel * np.abs(truth), abs_ps)


def point_errors(pred, truth):
    pred, truth = _finite_pair(pred, truth)
    error = np.abs(pred - truth)

    # relative error of a zero value is infinite unless the prediction is exact
    with np.errstate(divide="ignore", invalid="ignore"):
        rel = np.where(error == 0, 0.0, error / np.abs(truth))

    return PointErrors(
        abs_ps=error,
        rel=rel,
        spec_ratio=bound_ratio(pred, truth, SPEC_REL, SPEC_ABS_PS),
        write_ratio=bound_ratio(pred, truth, WRITE_REL, WRITE_ABS_PS),
    )


def judge(response, method, group, pred, truth, failed=0, sampler="latin-hypercube"):
    if int(failed) != failed or failed < 0:
        raise ValueError(f"{response} {group}: the count of failed samples must be a whole number, got {failed!r}")
    try:
        errors = point_errors(pred, truth)
    except ValueError as error:
        raise ValueError(f"{response} {method} {group}: {error}") from None
    pred, truth = _finite_pair(pred, truth)

    # find the worst point by its ratio to the spec bound
    worst = int(np.argmax(errors.spec_ratio))
    outside = int(np.sum(errors.spec_ratio > 1 + TOLERANCE))
    within_write = bool(np.all(errors.write_ratio <= 1 + TOLERANCE))

    return Verdict(
        response=response,
        method=method,
        group=group,
        count=int(pred.size),
        failed=int(failed),
        worst_abs_ps=float(np.max(errors.abs_ps)),
        worst_rel=float(np.max(errors.rel)),
        worst_index=worst,
        worst_truth=float(truth[worst]),
        worst_pred=float(pred[worst]),
        mean_rel=float(np.mean(errors.rel)),
        outside=outside,
        passes=outside == 0 and failed == 0,
        writable=within_write and failed == 0,
        sampler=sampler,
    )


def verdict_word(within_spec, writable):
    """pass: written; miss: within the specification but past the write bound; fail: past the specification."""
    if writable and within_spec:
        return "pass"
    return "miss" if within_spec else "fail"


def combined_word(words):
    """The worst of several verdict words, so an arc is as bad as its worst response."""
    words = list(words)
    if not words:
        raise ValueError("no verdicts to combine")
    unknown = set(words) - set(WORDS)
    if unknown:
        raise ValueError(f"unknown verdict words {sorted(unknown)}; the words are {', '.join(WORDS)}")
    return max(words, key=WORDS.index)


def arc_passes(verdicts):
    verdicts = list(verdicts)
    if not verdicts:
        raise ValueError("an arc with no verdicts can't pass")
    return all(verdict.passes and verdict.writable for verdict in verdicts)


def histogram_counts(rel_errors):
    rel_errors = np.asarray(rel_errors, dtype=float).ravel()
    if rel_errors.size == 0:
        raise ValueError("no relative errors to count")
    if not np.all(np.isfinite(rel_errors)) or np.any(rel_errors < 0):
        raise ValueError("relative errors must be finite and not negative")

    # round off float noise so that a value exactly at an edge falls into the lower bin
    percent = np.round(rel_errors * 100.0, 9)
    bins = np.searchsorted(HISTOGRAM_EDGES_PCT, percent, side="left")
    return np.bincount(bins, minlength=len(HISTOGRAM_LABELS))


def histogram_text(rel_errors, title, width=40):
    counts = histogram_counts(rel_errors)
    scale = width / max(int(counts.max()), 1)
    lines = [title]
    for label, count in zip(HISTOGRAM_LABELS, counts):
        bar = "#" * int(round(count * scale))
        lines.append(f"{label:>9} | {bar:<{width}} {count}")
    return "\n".join(lines)


def complete_grid(values, methods, samplers, what):
    """Refuse a grid of methods and samplers with a missing or empty entry, so no panel is drawn empty."""
    methods, samplers = list(methods), list(samplers)
    if not methods or not samplers:
        raise ValueError(f"{what}: no methods or no samplers to show")
    for sampler in samplers:
        for method in methods:
            entry = values.get((method, sampler))
            if entry is None or len(entry) == 0:
                raise ValueError(f"{what}: nothing for {method} under {sampler}")
    extra = set(values) - {(method, sampler) for method in methods for sampler in samplers}
    if extra:
        raise ValueError(f"{what}: entries outside the grid: {sorted(extra)}")


def histogram_png(rel_errors, methods, samplers, path, title):
    """One panel of error bins for each sampler (rows) and method (columns)."""
    complete_grid(rel_errors, methods, samplers, "histogram")
    counts = {key: histogram_counts(errors) for key, errors in rel_errors.items()}
    figure = Figure(figsize=(2.6 * len(methods) + 1, 2.4 * len(samplers) + 0.8))
    FigureCanvasAgg(figure)
    grid = figure.subplots(len(samplers), len(methods), squeeze=False, sharey=True)
    positions = np.arange(len(HISTOGRAM_LABELS))
    for row, sampler in enumerate(samplers):
        for column, method in enumerate(methods):
            axes = grid[row][column]
            values = counts[(method, sampler)]
            axes.bar(positions, values, width=0.8)
            axes.set_xticks(positions, [label.replace(" %", "") for label in HISTOGRAM_LABELS], rotation=45,
                            fontsize=7)
            axes.set_title(f"{method}, {sampler}\n{int(values.sum())} points", fontsize=8)
            if column == 0:
                axes.set_ylabel("points")
            if row == len(samplers) - 1:
                axes.set_xlabel("relative error, %")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return Path(path)


def table_rows(verdicts):
    verdicts = list(verdicts)
    if not verdicts:
        raise ValueError("no verdicts to tabulate")
    return [
        (
            verdict.response,
            verdict.method,
            verdict.sampler,
            verdict.group,
            str(verdict.count),
            str(verdict.failed),
            f"{verdict.worst_rel * 100:.2f}",
            f"{verdict.worst_abs_ps:.2f}",
            f"{verdict.mean_rel * 100:.2f}",
            str(verdict.outside),
            verdict.label,
        )
        for verdict in verdicts
    ]


def write_error_table(verdicts, path):
    rows = table_rows(verdicts)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        writer.writerows(rows)
    return Path(path)


def markdown_table(verdicts):
    rows = table_rows(verdicts)
    lines = ["| " + " | ".join(TABLE_COLUMNS) + " |", "|" + "---|" * len(TABLE_COLUMNS)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"
