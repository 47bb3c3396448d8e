# Shared stand-in study run

import contextlib
import io
import sys
from types import SimpleNamespace

import pytest

import mocorr.cli
import mocorr.runner
import support

SEEN = ["spread"]

# Every method and both samplers on the one table of sg13g2_inv_1, with two spread groups of which one is seen
STUDY = support.every_method_study("claims", spread_groups=2, seen=SEEN)


class Tee(io.StringIO):
    """Keeps what is written and passes it on to the stream it replaces."""

    def __init__(self, stream):
        super().__init__()
        self.stream = stream

    def write(self, text):
        self.stream.write(text)
        return super().write(text)

    def flush(self):
        self.stream.flush()
        super().flush()


@pytest.fixture(scope="session")
def study_run(tmp_path_factory):
    """One run of every stage on the bent stand-in simulator, with every fit's training rows recorded."""
    folder = tmp_path_factory.mktemp("claims")
    study = folder / "claims.toml"
    study.write_text(STUDY)
    build, reports = folder / "build", folder / "reports"
    spy = support.FitSpy()
    print("\nrunning every stage with both samplers and five methods on the stand-in simulator, spread seen, "
          "fits spied")

    # run the study with the stand-in and the spy in place
    output, errors = Tee(sys.stdout), Tee(sys.stderr)
    with pytest.MonkeyPatch.context() as patcher, contextlib.redirect_stdout(output), \
            contextlib.redirect_stderr(errors):
        patcher.setattr(mocorr.runner, "run_batch", support.bent)
        spy.install(patcher)
        status = mocorr.cli.main(["run", "--study", str(study), "--build", str(build), "--reports", str(reports)])
    text = output.getvalue()
    tail = "\n".join(text.splitlines()[-10:] + errors.getvalue().splitlines()[-10:])
    assert status == 0, f"the shared stand-in study run ended with exit status {status}, last lines:\n{tail}"

    plan = support.read_plans(build / "claims" / "plan")
    return SimpleNamespace(study=study, build=build, reports=reports, spy=spy, plan=plan, status=status,
                           output=text, seen=SEEN)
