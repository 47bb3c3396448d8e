# Stopping a run on a signal

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from support import stand_in_study

TESTS = Path(__file__).resolve().parent
POLL_SECONDS = 0.1
START_POLLS = 600
EXIT_POLLS = 100

# The stand-in ngspice holds for up to 3000 polls, far longer than the test waits for a stopped
# session to empty, so that a run left behind cannot end by itself before the check.
STAND_IN_NGSPICE = """\
#!{python}
import os
import sys
import time
from pathlib import Path

folder = Path({folder!r})
if sys.argv[1:] == ["-v"]:
    print("ngspice-stand-in")
    sys.exit(0)
(folder / f"busy-{{os.getpid()}}").write_text("")
for poll in range(3000):
    if (folder / "go").exists():
        break
    time.sleep(0.1)
"""

# The stand-in run_batch runs the deck twice, as run_batch reruns a rejected sample, so that a
# killed run is followed at once by another.
CHILD = """\
import sys

from mocorr import cli, runner
from support import stand_in


def held_batch(job, samples, folder, kit):
    for attempt in range(2):
        runner.run_deck(runner.deck_text(job, samples), folder, kit, job.netlist)
    return stand_in(job, samples, folder, kit)


runner.run_batch = held_batch
sys.exit(cli.main(["run", "--study", {study!r}, "--build", {build!r}]))
"""


def session_members(session):
    """Process id and state of every process of a session that has not exited."""
    members = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            fields = Path(f"/proc/{name}/stat").read_text().rpartition(")")[2].split()
        except OSError:
            continue
        if int(fields[3]) == session and fields[0] not in "ZX":
            members[int(name)] = fields[0]
    return members


def wait_for(check, what, polls):
    for poll in range(polls):
        if check():
            return
        time.sleep(POLL_SECONDS)
    raise AssertionError(f"gave up after {polls} polls waiting for {what}")


@pytest.fixture
def start_run(tmp_path):
    """Start stand-in runs in sessions of their own; release and end whatever is left afterwards."""
    started = []

    def start(workers):
        folder = tmp_path / f"run-{len(started)}"
        markers = folder / "markers"
        markers.mkdir(parents=True)
        (folder / "bin").mkdir()
        ngspice = folder / "bin" / "ngspice"
        ngspice.write_text(STAND_IN_NGSPICE.format(python=sys.executable, folder=str(markers)))
        ngspice.chmod(0o755)
        study = folder / "held.toml"
        study.write_text(stand_in_study("held", 30, 10).replace("workers = 1", f"workers = {workers}"))
        build = folder / "build"
        (folder / "child.py").write_text(CHILD.format(study=str(study), build=str(build)))

        env = dict(os.environ)
        env["PATH"] = f"{folder / 'bin'}{os.pathsep}{env['PATH']}"
        env["PYTHONPATH"] = os.pathsep.join([str(TESTS.parent), str(TESTS)])
        env.pop("MOCORR_WORKERS", None)

        # send the output to files, because a pipe would keep the test waiting on any process left behind
        with open(folder / "out.log", "w") as out, open(folder / "err.log", "w") as err:
            child = subprocess.Popen([sys.executable, str(folder / "child.py")], cwd=folder, env=env,
                                     stdout=out, stderr=err, start_new_session=True)
        started.append((child, markers))
        return child, markers, build, folder / "err.log"

    yield start

    # release the stand-in runs and kill a session whose run is still there
    for child, markers in started:
        (markers / "go").write_text("")
        if child.poll() is None:
            os.killpg(child.pid, signal.SIGKILL)
        child.wait()


@pytest.mark.parametrize("number, whole_group, workers", [
    (signal.SIGTERM, False, 2),
    (signal.SIGINT, False, 2),
    (signal.SIGINT, True, 2),
    (signal.SIGTERM, False, 1),
])
def test_signal_stops_run_and_its_workers(start_run, number, whole_group, workers):
    name = signal.Signals(number).name
    target = "the process group, as Ctrl-C in a terminal does" if whole_group else "the main process"
    print(f"stopping a stand-in run with workers = {workers} by {name} sent to {target}")
    child, markers, build, err_path = start_run(workers)

    # wait until every worker holds a stand-in ngspice run
    wait_for(lambda: len(list(markers.glob("busy-*"))) >= workers or child.poll() is not None,
             f"{workers} busy workers", START_POLLS)
    assert child.poll() is None, f"the run ended early:\n{err_path.read_text()}"
    runs = sorted(int(path.name.split("-")[1]) for path in markers.glob("busy-*"))
    members = session_members(child.pid)
    print(f"  session {child.pid} holds {len(members)} processes, stand-in ngspice runs {runs}")
    assert set(runs) <= set(members)

    # signal and wait for the exit
    if whole_group:
        os.killpg(child.pid, number)
    else:
        os.kill(child.pid, number)
    wait_for(lambda: child.poll() is not None, f"the run to exit after {name}", EXIT_POLLS)
    err = err_path.read_text()
    print(f"  exit code {child.returncode}, stderr:\n{err.rstrip()}")
    assert child.returncode == 128 + number
    assert "Traceback" not in err
    lines = [line for line in err.splitlines() if line.strip()]
    assert len(lines) == 1
    assert lines[0].startswith(f"mocorr: stopped by {name} in the simulate stage.")
    assert f"{build / 'cache'} keeps every finished ngspice run" in lines[0]

    # nothing of the session may be left, workers and stand-in ngspice runs alike
    wait_for(lambda: not session_members(child.pid), "the session to empty", EXIT_POLLS)
    assert not list(markers.glob("go"))
    print("  no process left in the session")


def test_handlers_are_restored_after_a_command(tmp_path, capsys):
    print("checking that a plan without a signal leaves the handlers as they were")
    from mocorr import cli
    study = tmp_path / "quiet.toml"
    study.write_text(stand_in_study("quiet", 30, 10))
    before = {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)}
    code = cli.main(["plan", "--study", str(study), "--build", str(tmp_path / "build")])
    assert code == 0 and capsys.readouterr().err == ""
    assert {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)} == before
