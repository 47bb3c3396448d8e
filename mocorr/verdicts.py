# Arc verdicts of the evaluate stage

from pathlib import Path

from . import evaluate
from .records import FlowError, read_record
from .study import SEEN, UNSEEN

VERDICT_FIELDS = {"passes", "verdict", "worst", "cell", "arc", "process", "groups", "responses"}
STATUSES = (SEEN, UNSEEN)


def read_verdicts(path):
    """The evaluate stage's summary, refusing an arc record that lacks a field."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no verdicts {path}; run the evaluate stage first")
    summary, arcs = read_record(path, "arcs", "")
    for key, arc in arcs.items():
        missing = VERDICT_FIELDS - set(arc)
        if missing:
            raise FlowError(f"{path}: arc {key} lacks {', '.join(sorted(missing))}; run the evaluate stage "
                            f"again")
    return summary


def worst_verdict(verdicts):
    """The verdict with the most failed samples, then the largest error against the bound."""
    def ratio(verdict):
        bound = max(evaluate.SPEC_REL * abs(verdict.worst_truth), evaluate.SPEC_ABS_PS)
        return verdict.failed, abs(verdict.worst_pred - verdict.worst_truth) / bound
    return max(verdicts, key=ratio)


def worst_text(verdicts):
    worst = worst_verdict(verdicts)
    return (f"worst {worst.worst_rel * 100:.2f} %, largest error {worst.worst_abs_ps:.2f} ps, on "
            f"{worst.response} {worst.group}, {worst.failed} failed samples")


def short_text(verdicts):
    worst = worst_verdict(verdicts)
    failed = f", {worst.failed} failed" if worst.failed else ""
    return (f"{worst.worst_rel * 100:.2f} % ({worst.worst_abs_ps:.2f} ps) on "
            f"{worst.response.split('/')[-1]}{failed}")


def response_figures(verdicts):
    """Word and worst figure of each response on each judging group."""
    responses = {}
    for verdict in verdicts:
        failed = f", {verdict.failed} failed" if verdict.failed else ""
        responses.setdefault(verdict.response.split("/")[-1], {})[verdict.group] = {
            "verdict": verdict.label, "figure": f"{verdict.worst_rel * 100:.2f} % ({verdict.worst_abs_ps:.2f} ps)"
                                                f"{failed}"}
    return responses


def group_summary(verdicts, status=None):
    summary = {"passes": evaluate.arc_passes(verdicts), "verdict": evaluate.combined_word(v.label for v in verdicts),
               "worst": worst_text(verdicts), "short": short_text(verdicts)}
    if status is not None:
        summary["status"] = checked_status(status, verdicts[0].group)
    return summary


def arc_summary(cell_name, label, process, verdicts, statuses=None):
    """Verdict of an arc over all its judging groups, and over each group alone with its status when given."""
    by_group = {}
    for verdict in verdicts:
        by_group.setdefault(verdict.group, []).append(verdict)
    if statuses is not None and set(by_group) - set(statuses):
        raise FlowError(f"{cell_name} {label}: no seen or unseen status for {sorted(set(by_group) - set(statuses))}")
    groups = {group: group_summary(members, statuses[group] if statuses is not None else None)
              for group, members in by_group.items()}
    return {"passes": evaluate.arc_passes(verdicts), "verdict": evaluate.combined_word(v.label for v in verdicts),
            "worst": worst_text(verdicts), "cell": cell_name, "arc": label, "process": process, "groups": groups,
            "responses": response_figures(verdicts),
            "conditions": [group.split(":", 1)[1] for group in groups if group.startswith("condition:")]}


def group_order(names):
    """Spread groups first, then corner groups, then the rest, each by name."""
    return sorted(names, key=lambda name: (not name.startswith("spread"), not name.startswith("corner"), name))


def checked_status(status, name):
    if status not in STATUSES:
        raise FlowError(f"judging group {name} has the status {status!r}, not seen or unseen; run the evaluate "
                        f"stage again")
    return status


def group_label(name, entry):
    """A group's name with its status, or the bare name when the verdicts record none."""
    status = entry.get("status")
    if status is None:
        return name
    return f"{name} ({checked_status(status, name)})"


def column_status(statuses):
    """One status for a column of several groups, given by name: seen, unseen or mixed."""
    found = {checked_status(status, name) for name, status in statuses.items()}
    if not found:
        raise FlowError("a column of judging groups needs at least one status")
    return found.pop() if len(found) == 1 else "mixed"


def names_text(names, noun=None):
    """Names in words, such as `a`, `b` and `c`, after a noun in the singular or plural."""
    quoted = [f"`{name}`" for name in names]
    text = quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]
    if noun is None:
        return text
    return f"{noun if len(names) == 1 else noun + 's'} {text}"


def groups_text(groups):
    """Worst figure of each judging group, the spread groups first."""
    return "; ".join(f"{group_label(name, groups[name])} {groups[name]['verdict']} "
                     f"{groups[name].get('short', groups[name]['worst'])}" for name in group_order(groups))


def blame_text(responses, groups):
    """Every response that keeps an arc out on the given groups, with its word and worst figure there."""
    blamed = []
    for response, by_group in responses.items():
        judged = {name: entry for name, entry in by_group.items() if name in groups}
        if not judged:
            continue
        word = evaluate.combined_word(entry["verdict"] for entry in judged.values())
        if word == "pass":
            continue
        worst = [name for name in group_order(judged) if judged[name]["verdict"] == word]
        figures = ", ".join(f"{judged[name]['figure']} on {group_label(name, groups[name])}" for name in worst)
        blamed.append(f"{response} {word} {figures}")
    return "; ".join(blamed)


def is_table_group(name):
    """A spread or corner group, which judges a table at every condition."""
    return name.split("-")[0] in ("spread", "corner")


def table_groups_of(arc):
    """The spread and corner groups of an arc, which decide it at every condition."""
    groups = arc.get("groups")
    found = {name: entry for name, entry in (groups if isinstance(groups, dict) else {}).items()
             if is_table_group(name)}
    for kind in ("spread", "corner"):
        if not any(name.split("-")[0] == kind for name in found):
            raise FlowError(f"{arc.get('cell')} {arc.get('arc')} has no {kind} verdict; run the evaluate stage "
                            f"again")
    return found


def judged_at(arc, condition):
    """The spread and corner groups and the condition's own group of an arc, which decide it there."""
    groups = arc.get("groups")
    if not isinstance(groups, dict) or f"condition:{condition}" not in groups:
        raise FlowError(f"{arc.get('cell')} {arc.get('arc')} was not judged at {condition}")
    return {**table_groups_of(arc), f"condition:{condition}": groups[f"condition:{condition}"]}


def arc_passes_at(arc, condition):
    """An arc passes at a condition when every spread and corner group and that condition's group pass."""
    return all(entry["passes"] for entry in judged_at(arc, condition).values())


def arc_word_at(arc, condition):
    return evaluate.combined_word(entry["verdict"] for entry in judged_at(arc, condition).values())
