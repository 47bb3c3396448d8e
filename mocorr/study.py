# Study configuration and run identity

import datetime
import hashlib
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from .kit import CORNERS
from .sampling import OPTIMIZATIONS
from .transforms import DEFAULT_MENU, HYBRID_MEMBERS, SEARCH_DEFAULTS, MenuError, check_menu, search_settings
from .space import QUIET, WRITTEN_TEMP, WRITTEN_VDD
from .surrogates import MARS_DEFAULTS

KEYS = {"name", "seed", "processes", "cells", "methods", "workers", "quiet", "condition", "transforms", "mars",
        "sampling", "curve", "search", "droop"}
QUIET_KEYS = {"train", "faces", "edges", "spread", "spread_groups", "corner_groups", "optimization", "seen"}
DECK_KINDS = ("clock_arc", "comb_arc", "transparent_arc", "enable_arc", "gate_arc")
CONDITION_KEYS = {"name", "process", "vdd", "temp"}

# Surrogate methods; the hybrid weighs its members
METHODS = ("kriging", "rbf", "mars", "mars-friedman", "hybrid")

# Samplers of the training design; the Latin hypercube's design is the plan stage's
LATIN_HYPERCUBE = "latin-hypercube"
LOLA_VORONOI = "lola-voronoi"
SAMPLERS = (LATIN_HYPERCUBE, LOLA_VORONOI)
SAMPLING_DEFAULTS = {"written": LATIN_HYPERCUBE, "adaptive_tables": [], "initial": 64, "batch": 40,
                     "monte_carlo": 100}

# A study builds under a folder of its name beside these shared ones
STUDY_NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_-]*$")
RESERVED_NAMES = {"cache", "signoff"}

# Spread groups: spread, then spread-N for a whole N of at least 2
SPREAD_NAME = re.compile(r"^spread(-([2-9]|[1-9][0-9]+))?$")

# Droop family: the clock-to-output tables it is built on, its settings and its judging groups, droop then
# droop-N, each on the points of one spread group
DROOP_KINDS = ("clock_arc", "enable_arc", "gate_arc")
DROOP_KEYS = {"train", "groups", "seen", "curve", "curve_table"}
DROOP_NAME = re.compile(r"^droop(-([2-9]|[1-9][0-9]+))?$")

# Corner groups: corner, then corner-N; a study that names none gets the first
CORNER_NAME = re.compile(r"^corner(-([2-9]|[1-9][0-9]+))?$")
DEFAULT_CORNER_GROUPS = ["corner"]
SEEN, UNSEEN = "seen", "unseen"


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
    mars: dict = None
    sampling: dict = None
    budgets: dict = None
    seen: list = field(default_factory=list)
    written_only: bool = False
    edges: dict = field(default_factory=dict)
    search: dict = None
    corner_groups: list = field(default_factory=lambda: list(DEFAULT_CORNER_GROUPS))
    droop: dict = None

    def train_count(self, kind):
        """Latin hypercube points of a table of one deck kind, before corners and faces."""
        if kind not in self.train:
            raise StudyError(f"study {self.name} sets no training count for {kind} tables")
        return self.train[kind]

    @property
    def fit_settings(self):
        """Settings of the methods that a fit depends on, beside the seed and the menu."""
        return {"mars": dict(self.mars or MARS_DEFAULTS), "search": dict(self.search or SEARCH_DEFAULTS)}

    @property
    def written_sampler(self):
        return (self.sampling or SAMPLING_DEFAULTS)["written"]

    def samplers_of(self, table):
        """Samplers that design a table's training points, the written one first; only that one when the
        build is limited to what the written library needs."""
        sampling = self.sampling or SAMPLING_DEFAULTS
        adaptive = sampling["adaptive_tables"]
        if self.written_only:
            return [sampling["written"]]
        if sampling["written"] == LOLA_VORONOI or adaptive == "all" or table in adaptive:
            return [sampling["written"]] + [name for name in SAMPLERS if name != sampling["written"]]
        return [LATIN_HYPERCUBE]

    def full_budget(self, kind):
        """Runs of a table's full training design: the Latin hypercube, the box corners, the faces and the
        edges."""
        return self.train_count(kind) + 2 ** len(QUIET) + self.faces + self.edge_count(kind)

    def edge_count(self, kind):
        """Points on the four slew-load edges of a table of one deck kind."""
        return self.edges.get(kind, 0)

    def budgets_of(self, kind):
        """Runs a table at each budget of the learning curves, the full design last."""
        lower = (self.budgets or {}).get(kind, [])
        return list(lower) + [self.full_budget(kind)]

    @property
    def spread_names(self):
        """Names of the spread groups in study order, each drawn from its own seed."""
        if isinstance(self.spread_groups, list):
            return list(self.spread_groups)
        return ["spread"] + [f"spread-{number}" for number in range(2, self.spread_groups + 1)]

    @property
    def corner_names(self):
        """Names of the corner groups in study order, each drawing its conditions from its own seed."""
        return list(self.corner_groups)

    @property
    def table_groups(self):
        """Judging groups of every table at any condition: the spread groups, then the corner groups."""
        return self.spread_names + self.corner_names

    @property
    def condition_groups(self):
        return [f"condition:{condition.name}" for condition in self.conditions]

    @property
    def unseen_spread(self):
        """Spread groups that served no decision, the only ones held out."""
        return [name for name in self.spread_names if name not in self.seen]

    def droop_count(self, kind):
        """Droop training points of a table of one deck kind, or 0 where the study builds no droop family."""
        if self.droop is None or self.written_only:
            return 0
        return self.droop["train"].get(kind, 0)

    @property
    def droop_groups(self):
        """Droop judging groups by name, each with the spread group whose points it takes."""
        return dict(self.droop["groups"]) if self.droop else {}

    def droop_status(self, name):
        if name not in self.droop_groups:
            raise StudyError(f"study {self.name} has no droop group {name!r}")
        return SEEN if name in self.droop["seen"] else UNSEEN

    def group_status(self, name):
        """Status of a judging group: seen when it served a decision, unseen otherwise."""
        if name not in self.table_groups and name not in self.condition_groups:
            raise StudyError(f"study {self.name} has no judging group {name!r}")
        return SEEN if name in self.seen else UNSEEN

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
    required = QUIET_KEYS - {"spread_groups", "corner_groups", "optimization", "seen", "edges"}
    if set(quiet) - QUIET_KEYS or required - set(quiet):
        raise StudyError(f"{where}: [quiet] needs {sorted(required)} and may set edges, spread_groups, "
                         f"corner_groups, optimization and seen")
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
    spread_groups = check_spread_groups(quiet.get("spread_groups", 1), where)
    corner_groups = check_corner_groups(quiet.get("corner_groups", DEFAULT_CORNER_GROUPS), where)
    for count in list(train.values()) + [quiet["spread"]]:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise StudyError(f"{where}: sample counts must be positive whole numbers")
    faces = quiet["faces"]
    if isinstance(faces, bool) or not isinstance(faces, int) or faces < 0 or faces % 4:
        raise StudyError(f"{where}: faces must be a whole number of fours")
    edges = check_edges(quiet.get("edges", 0), where)

    # transform menus, the shipped ones when the study gives none
    try:
        menu = check_menu(data.get("transforms", DEFAULT_MENU))
    except MenuError as error:
        raise StudyError(f"{where}: [transforms]: {error}") from None
    methods = check_methods(data["methods"], where)
    mars = check_mars(data.get("mars", {}), where)
    sampling = check_sampling(data.get("sampling", {}), where)
    study = Study(data["name"], int(data["seed"]), list(data["processes"]), list(data["cells"]),
                  methods, int(data.get("workers", 0)), train, faces, quiet["spread"],
                  conditions, text, path, spread_groups, menu, optimization, mars, sampling)
    study.edges = edges
    study.corner_groups = corner_groups
    study.search = check_search(data.get("search", {}), where)
    study.budgets = check_budgets(data.get("curve", {}), study, where)
    study.seen = check_seen(quiet.get("seen", []), study, where)
    study.droop = check_droop(data.get("droop"), study, where)

    # give every table that both samplers design a cell of the study and a learning curve
    tables = sampling["adaptive_tables"]
    kinds = sorted(train) if tables == "all" else []
    for name in tables if isinstance(tables, list) else []:
        parts = name.split(".")
        if len(parts) != 3 or parts[0] not in study.cells or parts[1] not in DECK_KINDS:
            raise StudyError(f"{where}: [sampling] adaptive table {name!r} is not CELL.KIND.PIN of a cell of the study")
        kinds.append(parts[1])
    corners = 2 ** len(QUIET)
    for kind in kinds:
        if study.full_budget(kind) < corners + sampling["initial"]:
            raise StudyError(f"{where}: the full design of {kind} tables, {study.full_budget(kind)} runs, is smaller "
                             f"than the first LOLA-Voronoi design of {corners + sampling['initial']} runs")
        if kind not in study.budgets:
            raise StudyError(f"{where}: [curve] budgets must give the {kind} tables that LOLA-Voronoi designs "
                             f"their lower budgets")
    return study


def whole(value):
    return not isinstance(value, bool) and isinstance(value, int)


def check_spread_groups(value, where):
    """A count of spread groups, or a list of their names, each name drawing from a seed of its own."""
    if whole(value):
        if value < 1:
            raise StudyError(f"{where}: [quiet] spread_groups must be a positive whole number or a list of "
                             f"group names, got {value!r}")
        return value
    if not isinstance(value, list):
        raise StudyError(f"{where}: [quiet] spread_groups must be a positive whole number or a list of group "
                         f"names, got {value!r}")
    if not value:
        raise StudyError(f"{where}: [quiet] spread_groups is an empty list; name at least one group")
    return checked_names(value, "spread", SPREAD_NAME, where)


def check_corner_groups(value, where):
    """A list of corner group names, each drawing its conditions from a seed of its own."""
    if not isinstance(value, list) or not value:
        raise StudyError(f"{where}: [quiet] corner_groups must be a non-empty list of group names, got {value!r}; "
                         f"every table is judged on a corner group")
    return checked_names(value, "corner", CORNER_NAME, where)


def checked_names(value, kind, pattern, where):
    """Group names of one kind, each KIND or KIND-N, none twice."""
    for name in value:
        if not isinstance(name, str) or not pattern.match(name):
            raise StudyError(f"{where}: [quiet] {kind} group {name!r} must be {kind} or {kind}-N, N a whole "
                             f"number of at least 2")
    if len(set(value)) != len(value):
        raise StudyError(f"{where}: [quiet] a {kind} group is listed twice in {value}")
    return list(value)


def checked_seen(value, known, table, what, where):
    """Refuse a seen list of a [TABLE] that is no list of names, names another group or names one twice."""
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise StudyError(f"{where}: [{table}] seen must be a list of names of {what}")
    unknown = [name for name in value if name not in known]
    if unknown:
        raise StudyError(f"{where}: [{table}] seen names {unknown}, which are not {what}; known: "
                         f"{', '.join(known)}")
    if len(set(value)) != len(value):
        raise StudyError(f"{where}: [{table}] a group is listed twice in seen {value}")


def check_seen(value, study, where):
    """Judging groups that served a decision; at least one spread and one corner group must stay unseen."""
    checked_seen(value, study.table_groups + study.condition_groups, "quiet", "judging groups of the study", where)
    # keep one spread group and one corner group unseen
    for kind, names in (("spread", study.spread_names), ("corner", study.corner_names)):
        if set(names) <= set(value):
            numbers = [int(name.split("-")[1]) if "-" in name else 1 for name in names]
            raise StudyError(f"{where}: [quiet] every {kind} group is seen; at least one {kind} group must stay "
                             f"unseen, so add a new group with a seed of its own, such as {kind}-{max(numbers) + 1}, "
                             f"and leave it out of seen")
    return list(value)


def check_droop(table, study, where):
    """Droop training counts by deck kind, its judging groups on spread groups, the seen ones and its curve."""
    if table is None:
        return None
    if not isinstance(table, dict) or set(table) - DROOP_KEYS or not {"train", "groups"} <= set(table):
        raise StudyError(f"{where}: [droop] needs train and groups and may set seen, curve and curve_table")
    train = table["train"]
    if not isinstance(train, dict) or not train or set(train) - set(DROOP_KINDS):
        raise StudyError(f"{where}: [droop] train is a table of counts by deck kind, of "
                         f"{', '.join(DROOP_KINDS)}, got {train!r}")
    for kind, count in train.items():
        if not whole(count) or count < 32:
            raise StudyError(f"{where}: [droop] train of {kind} must be a whole number of at least 32, "
                             f"got {count!r}")
    groups = table["groups"]
    if not isinstance(groups, dict) or not groups:
        raise StudyError(f"{where}: [droop] groups is a table of droop group names, each naming the spread "
                         f"group whose points it takes, got {groups!r}")
    for name, spread in groups.items():
        if not DROOP_NAME.match(name):
            raise StudyError(f"{where}: [droop] group {name!r} must be droop or droop-N, N a whole number of at "
                             f"least 2")
        if spread not in study.spread_names:
            raise StudyError(f"{where}: [droop] group {name} takes the points of {spread!r}, which is not a spread "
                             f"group of the study; known: {', '.join(study.spread_names)}")
    seen = table.get("seen", [])
    checked_seen(seen, list(groups), "droop", "droop groups", where)
    if set(groups) <= set(seen):
        raise StudyError(f"{where}: [droop] every droop group is seen; at least one must stay unseen, so add a "
                         f"new group and leave it out of seen")
    curve = table.get("curve", [])
    if not isinstance(curve, list) or (curve and (len(curve) < 2 or not all(whole(count) for count in curve)
                                                  or curve != sorted(set(curve)) or curve[0] < 32)):
        raise StudyError(f"{where}: [droop] curve must list rising whole budgets of at least 32 runs, two or more, "
                         f"got {curve!r}")
    curve_table = table.get("curve_table")
    if bool(curve) != bool(curve_table):
        raise StudyError(f"{where}: [droop] curve and curve_table go together")
    if curve_table is not None:
        parts = curve_table.split(".") if isinstance(curve_table, str) else []
        if len(parts) != 3 or parts[0] not in study.cells or parts[1] not in train:
            raise StudyError(f"{where}: [droop] curve_table {curve_table!r} is not CELL.KIND.PIN of a cell of the "
                             f"study, with a droop count for its kind")
    return {"train": dict(train), "groups": dict(groups), "seen": list(seen), "curve": list(curve),
            "curve_table": curve_table}


def check_edges(edges, where):
    """Edge points by deck kind, from one count for every kind or a table of counts."""
    counts = edges if isinstance(edges, dict) else {kind: edges for kind in DECK_KINDS}
    unknown = set(counts) - set(DECK_KINDS)
    if unknown:
        raise StudyError(f"{where}: [quiet] edges names unknown deck kinds {sorted(unknown)}; "
                         f"known: {', '.join(DECK_KINDS)}")
    for count in counts.values():
        if not whole(count) or count < 0 or count % 4:
            raise StudyError(f"{where}: [quiet] edges must be a whole number of fours, or a table of them by "
                             f"deck kind, got {edges!r}")
    return {kind: count for kind, count in counts.items() if count}


def check_methods(methods, where):
    if not isinstance(methods, list) or not methods:
        raise StudyError(f"{where}: methods must be a non-empty list of {', '.join(METHODS)}")
    unknown = [method for method in methods if method not in METHODS]
    if unknown:
        raise StudyError(f"{where}: unknown methods {unknown}; known: {', '.join(METHODS)}")
    if len(set(methods)) != len(methods):
        raise StudyError(f"{where}: a method is listed twice in {methods}")
    if "hybrid" in methods and not set(HYBRID_MEMBERS) <= set(methods):
        raise StudyError(f"{where}: the hybrid weighs {', '.join(HYBRID_MEMBERS)}, so methods must list them too")
    return list(methods)


def check_mars(table, where):
    """Term budget, least relative improvement and knot count of the MARS forward pass."""
    if not isinstance(table, dict) or set(table) - set(MARS_DEFAULTS):
        raise StudyError(f"{where}: [mars] may set only {', '.join(MARS_DEFAULTS)}")
    mars = {**MARS_DEFAULTS, **table}

    # hold the forward pass to 2D + 1 pairs, D being the four quiet inputs
    if not whole(mars["pairs"]) or not 1 <= mars["pairs"] <= 2 * len(QUIET) + 1:
        raise StudyError(f"{where}: [mars] pairs must be a whole number from 1 to {2 * len(QUIET) + 1}, "
                         f"got {mars['pairs']!r}")
    if not whole(mars["knots"]) or mars["knots"] < 1:
        raise StudyError(f"{where}: [mars] knots must be a positive whole number, got {mars['knots']!r}")
    least = mars["least_improvement"]
    if isinstance(least, bool) or not isinstance(least, (int, float)) or not 0 <= least < 1:
        raise StudyError(f"{where}: [mars] least_improvement must be a number from 0 to below 1, got {least!r}")
    mars["least_improvement"] = float(least)
    return mars


def check_search(table, where):
    """Mode, subset size and carried candidates of the Kriging menu search."""
    if not isinstance(table, dict):
        raise StudyError(f"{where}: [search] must be a table")
    try:
        return search_settings({"search": table})
    except MenuError as error:
        raise StudyError(f"{where}: [search]: {error}") from None


def check_sampling(table, where):
    """The written sampler, the tables that LOLA-Voronoi designs too, and its counts."""
    if not isinstance(table, dict) or set(table) - set(SAMPLING_DEFAULTS):
        raise StudyError(f"{where}: [sampling] may set only {', '.join(SAMPLING_DEFAULTS)}")
    sampling = {**SAMPLING_DEFAULTS, **table}
    if sampling["written"] not in SAMPLERS:
        raise StudyError(f"{where}: [sampling] written must be one of {', '.join(SAMPLERS)}, "
                         f"got {sampling['written']!r}")
    tables = sampling["adaptive_tables"]
    if tables != "all" and (not isinstance(tables, list) or not all(isinstance(name, str) for name in tables)):
        raise StudyError(f"{where}: [sampling] adaptive_tables must be \"all\" or a list of table names")
    if sampling["written"] == LOLA_VORONOI and tables != "all":
        raise StudyError(f"{where}: [sampling] a written {LOLA_VORONOI} design needs adaptive_tables = \"all\"")
    for key in ("initial", "batch", "monte_carlo"):
        least = 0 if key == "initial" else 1
        if not whole(sampling[key]) or sampling[key] < least:
            raise StudyError(f"{where}: [sampling] {key} must be a whole number of at least {least}, "
                             f"got {sampling[key]!r}")
    return sampling


def check_budgets(table, study, where):
    """Lower budgets of the learning curves by deck kind, each a whole number of runs below the full design."""
    if not isinstance(table, dict) or set(table) - {"budgets"}:
        raise StudyError(f"{where}: [curve] may set only budgets")
    budgets = table.get("budgets", {})
    if not isinstance(budgets, dict) or set(budgets) - set(DECK_KINDS):
        raise StudyError(f"{where}: [curve] budgets is a table by deck kind ({', '.join(DECK_KINDS)})")
    checked = {}
    for kind, counts in budgets.items():
        if not isinstance(counts, list) or len(counts) < 2 or not all(whole(count) for count in counts):
            raise StudyError(f"{where}: [curve] budgets of {kind} must list at least two whole numbers of runs, "
                             f"so that a curve has three points with the full design")
        full = study.full_budget(kind)

        # start every budget past the adaptive sampler's first design and the hypercube's fixed points
        corners = 2 ** len(QUIET)
        least = max(corners + study.sampling["initial"], corners + study.faces + study.edge_count(kind) + 1)
        if counts != sorted(set(counts)) or counts[0] < least or counts[-1] >= full:
            raise StudyError(f"{where}: [curve] budgets of {kind} must rise from at least {least} runs to below "
                             f"the full design of {full} runs, got {counts}")
        checked[kind] = counts
    return checked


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
