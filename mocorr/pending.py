# Reader of the pending list

from dataclasses import dataclass
from pathlib import Path

# Accuracy gates that no pending row may stand for, by check part
GATE_KEYS = {
    "reference": "the median error against the kit's tables",
    "arcs": "a delay or slew item of the arcs check",
    "paths": "whole paths",
    "accuracy": "the accuracy of every arc or of a wildcard of arcs",
}

# Kinds of arcs items that are no delay or slew
OTHER_ARC_KINDS = ("capacitance", "energy", "leakage", "setup", "hold", "recovery", "removal", "pulse")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")

    rows, seen = [], {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue

        # split the key from its reason
        fields = stripped.split(None, 1)
        key = fields[0]
        reason = fields[1].strip() if len(fields) > 1 else ""
        if not reason:
            raise PendingError(f"{path}:{number}: the row {key} has no reason")
        if any(not part.strip() for part in key.split(":")):
            raise PendingError(f"{path}:{number}: the key {key} has an empty part")
        if key in seen:
            raise PendingError(f"{path}:{number}: the key {key} is listed again (first on line {seen[key]})")

        seen[key] = number
        rows.append(Row(key, reason, number))
    return rows


def _arcs_item_is_gate(item):
    if not item or "/delay/" in item or "/slew/" in item:
        return True

    # A wildcard can reach delay and slew items unless the item fixes another kind
    if "*" in item:
        return not any(f"/{kind}/" in item or item.endswith(f"/{kind}") for kind in OTHER_ARC_KINDS)
    return False


def gate_reason(key):
    parts = key.split(":")

    # rows for parts of the specification that are not built yet are no gates
    if parts[0] == "scope":
        return None
    if parts[0] == "paths":
        return GATE_KEYS["paths"]
    if parts[0] == "accuracy":
        if len(parts) == 1 or "*" in key:
            return GATE_KEYS["accuracy"]
        return None
    if len(parts) < 2:
        return None

    check = parts[1]
    item = ":".join(parts[2:])
    if check == "arcs":
        return GATE_KEYS["arcs"] if _arcs_item_is_gate(item) else None
    if check in ("reference", "paths"):
        return GATE_KEYS[check]
    return None


def is_gate(key):
    return gate_reason(key) is not None


def gate_rows(rows):
    return [row for row in rows if is_gate(row.key)]


def compare_misses(misses, rows):
    problems = []
    listed = {row.key: row for row in rows}

    # report gates that stand in the list
    for row in gate_rows(rows):
        problems.append(f"line {row.line}: {row.key} stands for {gate_reason(row.key)}, which can never be pending")

    # report misses with no row
    for key, measured in misses.items():
        if key not in listed:
            problems.append(f"{key} misses ({measured}) and has no pending row")

    # report accuracy rows of arcs that pass
    for row in rows:
        if row.key.startswith("accuracy:") and not is_gate(row.key) and row.key not in misses:
            problems.append(f"line {row.line}: {row.key} is listed, but the arc passes: remove the row")
    return problems


def main(argv=None):
    """Print the rows of a pending list and fail when an accuracy gate stands among them."""
    import sys
    arguments = sys.argv[1:] if argv is None else argv
    path = arguments[0] if arguments else "signoff/pending"
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: error: {error}")
        return 1
    gates = gate_rows(rows)
    for row in gates:
        print(f"pending: line {row.line}: {row.key} stands for {gate_reason(row.key)}, which can never be pending")
    print(f"pending: {len(rows)} rows, {len(gates)} accuracy gates among them")
    return 1 if gates else 0


if __name__ == "__main__":
    raise SystemExit(main())
