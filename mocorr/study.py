# Study configuration and run identity

import datetime
import hashlib
import os
import subprocess
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .kit import CORNERS
from .space import WRITTEN_TEMP, WRITTEN_VDD

KEYS = {"name", "seed", "processes", "cells", "methods", "workers", "quiet", "condition"}
QUIET_KEYS = {"train", "faces", "spread"}
CONDITION_KEYS = {"name", "process", "vdd", "temp"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def extrapolated(self):
        return not WRITTEN_TEMP[0] <= self.temp <= WRITTEN_TEMP[1]


@dataclass
class Study:
    name: str
    seed: int
    processes: list
    cells: list
    methods: list
    workers: int
    train: int
    faces: int
    spread: int
    conditions: list
    text: str
    path: Path

    @property
    def worker_count(self):
        if self.workers:
            return self.workers
        # count the cores this process may run on, which a pinned CI run narrows
        cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
        return int(os.environ.get("MOCORR_WORKERS", 0)) or cores or 1


def locate(name_or_path):
    path = Path(name_or_path)
    if path.suffix == ".toml":
        if not path.is_file():
            raise StudyError(f"study file {path} does not exist")
        return path
    shipped = resources.files("mocorr").joinpath(f"studies/{name_or_path}.toml")
    if not shipped.is_file():
        raise StudyError(f"no shipped study named {name_or_path!r}")
    return Path(str(shipped))


def load(name_or_path):
    path = locate(name_or_path)
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from error
    where = str(path)

    # reject unknown and missing keys
    unknown = set(data) - KEYS
    if unknown:
        raise StudyError(f"{where}: unknown keys {sorted(unknown)}")
    for key in ("name", "seed", "processes", "cells", "methods", "quiet", "condition"):
        if key not in data:
            raise StudyError(f"{where}: {key} is missing")
    quiet = data["quiet"]
    if set(quiet) - QUIET_KEYS or QUIET_KEYS - set(quiet):
        raise StudyError(f"{where}: [quiet] needs exactly {sorted(QUIET_KEYS)}")
    for process in data["processes"]:
        if process not in CORNERS:
            raise StudyError(f"{where}: unknown process corner {process!r}")

    # check each written condition
    conditions = []
    for entry in data["condition"]:
        if set(entry) != CONDITION_KEYS:
            raise StudyError(f"{where}: a [[condition]] needs exactly {sorted(CONDITION_KEYS)}")
        condition = Condition(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        if condition.process not in data["processes"]:
            raise StudyError(f"{where}: condition {condition.name} is at {condition.process}, "
                             f"which the study does not characterise")
        if not WRITTEN_VDD[0] <= condition.vdd <= WRITTEN_VDD[1]:
            raise StudyError(f"{where}: condition {condition.name} supply {condition.vdd} V lies outside "
                             f"the written range {WRITTEN_VDD[0]} to {WRITTEN_VDD[1]} V")
        if not -50.0 < condition.temp < 135.0:
            raise StudyError(f"{where}: condition {condition.name} temperature {condition.temp} C lies "
                             f"outside the training box")
        conditions.append(condition)
    for count in (quiet["train"], quiet["spread"]):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise StudyError(f"{where}: sample counts must be positive whole numbers")
    faces = quiet["faces"]
    if isinstance(faces, bool) or not isinstance(faces, int) or faces < 0 or faces % 4:
        raise StudyError(f"{where}: faces must be a whole number of fours")
    return Study(data["name"], int(data["seed"]), list(data["processes"]), list(data["cells"]),
                 list(data["methods"]), int(data.get("workers", 0)), quiet["train"], faces, quiet["spread"],
                 conditions, text, path)


def commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short=8", "HEAD"], capture_output=True, text=True)
    except FileNotFoundError:
        return "nogit"
    return out.stdout.strip() or "nogit"


def run_identity(study, today=None):
    """Study name, UTC date and a short hash of the configuration and the commit."""
    day = today or datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%d")
    digest = hashlib.sha256((study.text + commit()).encode()).hexdigest()[:6]
    return f"{study.name}-{day}-{digest}"
