# Build context and the wiring of the stages

from pathlib import Path

from . import catalogue as catalogue_module
from . import droop
from . import kit as kitmod
from . import runner
from .records import FlowError
from .space import Space
from .stages import evaluate, fit, plan, simulate, write
from .study import LOLA_VORONOI, run_identity

__all__ = ["Flow", "FlowError"]


class Flow:
    """One study's build folder, kit and run identity, and its stages in order."""

    def __init__(self, study, build="build", kit=None, say=print, cache_folder=None):
        self.study = study
        self.build = Path(build)
        self.cache_folder = Path(cache_folder) if cache_folder is not None else self.build / "cache"
        self.kit = kit or kitmod.find_kit()
        self.space = Space()
        self.say = say
        self.identity = run_identity(study)
        self.study_report = None
        self._cache = None

    # paths of the build folder
    def plan_path(self, process, table):
        return self.build / "plan" / process / f"{table}.csv"

    def result_path(self, process, table):
        return self.build / "results" / process / f"{table}.csv"

    def failure_path(self, process, table):
        return self.build / "results" / process / f"{table}.failures.csv"

    def adaptive_path(self, process, table):
        return self.build / "results" / process / f"{table}.{LOLA_VORONOI}.csv"

    def model_folder(self, process, table, sampler=None):
        return self.build / "models" / (sampler or self.study.written_sampler) / process / table

    @property
    def evaluate_folder(self):
        return self.build / "evaluate"

    @property
    def lib_folder(self):
        return self.build / "lib"

    @property
    def written_path(self):
        return self.lib_folder / "written.json"

    # ngspice cache, shared by every study of the build root
    def cache(self):
        if self._cache is None:
            self._cache = runner.Cache(self.cache_folder, self.kit_digest() + kitmod.ngspice_version())
        return self._cache

    @property
    def new_runs(self):
        """Samples that ngspice had to run since this flow was made, because the cache lacked them."""
        return self._cache.misses if self._cache is not None else 0

    def kit_digest(self):
        inputs = [self.kit.models, *sorted(self.kit.models.parent.glob("sg13g2_moslv*.lib")),
                  self.kit.spiceinit, *self.kit.osdi]
        return kitmod.file_digest(inputs)

    # stages
    def catalogue(self):
        self.kit.check_cells(self.study.cells)
        cells = []
        for name in self.study.cells:
            kitmod.prepare_netlist(self.kit, name, self.build / "netlists")
            cells.append(catalogue_module.describe(self.kit, name))

        # refuse an adaptive table that no selected cell has
        tables = {table.name for cell in cells for table in cell.tables}
        named = self.study.sampling["adaptive_tables"] if self.study.sampling else []
        for name in named if isinstance(named, list) else []:
            cell = name.split(".")[0]
            if cell in self.study.cells and name not in tables:
                raise FlowError(f"[sampling] adaptive_tables names {name}, which is not a table of {cell}; its "
                                f"tables are {', '.join(sorted(t for t in tables if t.startswith(cell)))}")
        return cells

    def plan(self, cells):
        plan.plan(self, cells)
        for process, _, table in droop.tables_of(self.study, cells):
            droop.write_plan(self, process, table)

    def simulate(self, cells):
        simulate.simulate(self, cells)

        # place each droop run from its point's quiet sample, so the quiet tables run first
        for process, cell, table in droop.tables_of(self.study, cells):
            droop.simulate_table(self, process, cell, table)

    def fit(self, cells):
        fit.fit(self, cells)

        # take each droop fit's transforms from the quiet fit of the same response
        droop.fit(self, cells)

    def evaluate(self, cells):
        return evaluate.evaluate(self, cells)

    def write(self, cells):
        return write.write(self, cells)

    def liberty(self, cells, condition):
        return write.liberty_at(self, cells, condition)
