# Study configuration and run identity

import datetime
import hashlib
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .kit import CORNERS
from .sampling import OPTIMIZATIONS
from .transforms import DEFAULT_MENU, MenuError, check_menu
from .space import QUIET, WRITTEN_TEMP, WRITTEN_VDD

KEYS = {"name", "seed", "processes", "cells", "methods", "workers", "quiet", "condition", "transforms"}
QUIET_KEYS = {"train", "faces", "spread", "spread_groups", "optimization"}
DECK_KINDS = ("clock_arc", "comb_arc")
CONDITION_KEYS = {"name", "process", "vdd", "temp"}

# A study builds under a folder of its name beside these shared ones
STUDY_NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_-]*$")
RESERVED_NAMES = {"cache", "signoff"}


# Temperatures strictly inside the training box may be written
BOX_TEMP = (QUIET[3].low, QUIET[3].high)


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
    train: dict
    faces: int
    spread: int
    conditions: list
    text: str
    path: Path
    spread_groups: int = 1
    menu: dict = None
    optimization: str = "none"

    def train_count(self, kind):
        """Latin hypercube points of a table of one deck kind, before corners and faces."""
        if kind not in self.train:
            raise StudyError(f"study {self.name} sets no training count for {kind} tables")
        return self.train[kind]

    @property
    def spread_names(self):
        """Names of the spread held-out groups: spread, then spread-2 and on, each from its own seed."""
        return ["spread"] + [f"spread-{number}" for number in range(2, self.spread_groups + 1)]

    @property
    def worker_count(self):
        if self.workers:
            return self.workers
        # count the cores this process may run on, which a pinned CI run narrows
        cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
        return int(os.environ.get("MOCORR_WORKERS", 0)) or cores or 1


def condition_name(process, vdd, temp):
    """A Liberty-safe name such as tt_1p55V_m20C."""
    volts = f"{vdd:.3f}".rstrip("0").rstrip(".")
    if "." not in volts:
        volts += ".0"
    degrees = f"{abs(temp):g}".replace(".", "p")
    return f"{process}_{volts.replace('.', 'p')}V_{'m' if temp < 0 else ''}{degrees}C"


def requested(process, vdd, temp, name=None, processes=None):
    """A written condition, checked against the written supply range and the training box."""
    for what, value in (("supply", vdd), ("temperature", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise StudyError(f"the {what} must be a number, got {value!r}")
    vdd, temp = float(vdd), float(temp)
    name = name or condition_name(process, vdd, temp)
    if process not in CORNERS:
        raise StudyError(f"condition {name}: unknown process corner {process!r}; the kit has {', '.join(CORNERS)}")
    if processes is not None and process not in processes:
        raise StudyError(f"condition {name} is at {process}, which the study does not characterise")
    if not WRITTEN_VDD[0] <= vdd <= WRITTEN_VDD[1]:
        raise StudyError(f"condition {name} supply {vdd:g} V lies outside the written range "
                         f"{WRITTEN_VDD[0]:g} to {WRITTEN_VDD[1]:g} V")
    if not BOX_TEMP[0] < temp < BOX_TEMP[1]:
        raise StudyError(f"condition {name} temperature {temp:g} C lies outside the training box "
                         f"({BOX_TEMP[0]:g} to {BOX_TEMP[1]:g} C)")
    return Condition(name, process, vdd, temp)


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
    name = data["name"]
    if not isinstance(name, str) or not STUDY_NAME.match(name) or name in RESERVED_NAMES:
        raise StudyError(f"{where}: name {name!r} must be letters, digits, '-' and '_', starting with a letter "
                         f"or digit, and not {' or '.join(sorted(RESERVED_NAMES))}, because the study builds "
                         f"under a folder of that name")
    quiet = data["quiet"]
    required = QUIET_KEYS - {"spread_groups", "optimization"}
    if set(quiet) - QUIET_KEYS or required - set(quiet):
        raise StudyError(f"{where}: [quiet] needs {sorted(required)} and may set spread_groups and optimization")
    optimization = quiet.get("optimization", "none")
    if optimization not in OPTIMIZATIONS:
        raise StudyError(f"{where}: [quiet] optimization {optimization!r} is not one of {', '.join(OPTIMIZATIONS)}")
    for process in data["processes"]:
        if process not in CORNERS:
            raise StudyError(f"{where}: unknown process corner {process!r}")

    # check each written condition
    conditions = []
    for entry in data["condition"]:
        if set(entry) != CONDITION_KEYS:
            raise StudyError(f"{where}: a [[condition]] needs exactly {sorted(CONDITION_KEYS)}")
        try:
            condition = requested(entry["process"], entry["vdd"], entry["temp"], entry["name"], data["processes"])
        except StudyError as error:
            raise StudyError(f"{where}: {error}") from None
        conditions.append(condition)
    # training counts, one for every table or one for each deck kind
    train = quiet["train"]
    if isinstance(train, dict):
        unknown = set(train) - set(DECK_KINDS)
        if unknown or not train:
            raise StudyError(f"{where}: [quiet] train names unknown deck kinds {sorted(unknown)}; "
                             f"known: {', '.join(DECK_KINDS)}")
    else:
        train = {kind: train for kind in DECK_KINDS}
    spread_groups = quiet.get("spread_groups", 1)
    for count in list(train.values()) + [quiet["spread"], spread_groups]:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise StudyError(f"{where}: sample counts must be positive whole numbers")
    faces = quiet["faces"]
    if isinstance(faces, bool) or not isinstance(faces, int) or faces < 0 or faces % 4:
        raise StudyError(f"{where}: faces must be a whole number of fours")

    # transform menus, the shipped ones when the study gives none
    try:
        menu = check_menu(data.get("transforms", DEFAULT_MENU))
    except MenuError as error:
        raise StudyError(f"{where}: [transforms]: {error}") from None
    return Study(data["name"], int(data["seed"]), list(data["processes"]), list(data["cells"]),
                 list(data["methods"]), int(data.get("workers", 0)), train, faces, quiet["spread"],
                 conditions, text, path, spread_groups, menu, optimization)


def commit(folder=None):
    """The commit of the package's checkout, with a digest of any uncommitted change to its tracked files."""
    folder = folder or Path(__file__).resolve().parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short=8", "HEAD"], cwd=folder, capture_output=True,
                              text=True)
        change = subprocess.run(["git", "diff", "HEAD", "--no-ext-diff", "--", "."], cwd=folder,
                                capture_output=True)
    except FileNotFoundError:
        return "nogit"
    if head.returncode or not head.stdout.strip():
        return "nogit"
    if change.returncode == 0 and change.stdout:
        return f"{head.stdout.strip()}+{hashlib.sha256(change.stdout).hexdigest()[:8]}"
    return head.stdout.strip()


def run_identity(study, today=None):
    """Study name, UTC date and a short hash of the configuration and the commit."""
    day = today or datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%d")
    digest = hashlib.sha256((study.text + commit()).encode()).hexdigest()[:6]
    return f"{study.name}-{day}-{digest}"
