# Files of a build folder

import csv
import json
from contextlib import contextmanager
from pathlib import Path

from .study import LATIN_HYPERCUBE
from .surrogates import ResponseModel

INPUTS = ["slew_ps", "load_ff", "vdd", "temp"]
TABLE_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class FlowError(Exception):
    pass


@contextmanager
def replacing(path):
    """A CSV file written beside PATH that replaces it only once the block ends, so a stop leaves the old one."""
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    with temporary.open("w", newline="") as handle:
        yield handle
    temporary.replace(path)


def response_kind(response):
    return "delay" if ".cell_" in response else "slew"


def responses(table):
    """Every fitted response of a table, four for each of its arcs."""
    return [f"{arc.key}.{group}" for arc in table.arcs for group in TABLE_GROUPS]


def read_plan(path):
    """Samples of one table as (index, group, inputs)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no sample table {path}; run the plan stage first")
    with path.open() as handle:
        return [(int(row["index"]), row["group"], [float(row[key]) for key in INPUTS])
                for row in csv.DictReader(handle)]


def read_results(flow, process, table):
    """Accepted rows and failures of one table."""
    path = flow.result_path(process, table)
    if not path.is_file():
        raise FlowError(f"no results {path}; run the simulate stage first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    with flow.failure_path(process, table).open() as handle:
        failures = list(csv.DictReader(handle))
    return rows, failures


def training_rows(flow, process, table, sampler):
    """Accepted training rows of one table under one sampler, in run order."""
    if sampler == LATIN_HYPERCUBE:
        rows, _ = read_results(flow, process, table)
        return [row for row in rows if row["group"] == "train"]
    path = flow.adaptive_path(process, table)
    if not path.is_file():
        raise FlowError(f"no {sampler} design {path}; run the simulate stage first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def read_choice(folder, response):
    """The method choice recorded beside a response's models."""
    path = Path(folder) / f"{response}.choice.json"
    if not path.is_file():
        raise FlowError(f"no model choice {path}; run the fit stage first")
    try:
        record = json.loads(path.read_text())
        record["winner"], record["methods"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"{path} can't be read ({error}); run the fit stage again") from error
    return record


def load_model(path):
    return ResponseModel.load(path)


def read_record(path, key, hint):
    """A JSON file holding a mapping under one key, and that mapping."""
    try:
        record = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} can't be read: {error}") from error
    mapping = record.get(key) if isinstance(record, dict) else None
    if not isinstance(mapping, dict):
        raise FlowError(f"{path} has no {key}{hint}")
    return record, mapping


def condition_record(condition):
    return {"process": condition.process, "vdd": condition.vdd, "temp": condition.temp,
            "extrapolated": condition.extrapolated}
