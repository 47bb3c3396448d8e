# Progress of ngspice batches

import contextlib
import io

import pytest

from mocorr import cli, runner
from mocorr.progress import reporter, time_left
from support import stand_in, stand_in_study


class Terminal(io.StringIO):
    def isatty(self):
        return True


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def test_log_holds_one_line_a_tenth():
    print("reporting 400 runs in batches of 20 to a log")
    log, clock = io.StringIO(), Clock()
    report = reporter("dfrbp_CLK-Q", stream=log, clock=clock)
    for done in range(20, 401, 20):
        clock.now += 3.0
        report(done, 400)
    lines = log.getvalue().splitlines()
    print("\n".join(lines[2:4]))
    assert "\r" not in log.getvalue()
    assert len(lines) == 10
    assert [line.split("(")[1].split(")")[0] for line in lines] == [f"{10 * tenth} %" for tenth in range(1, 11)]

    # 120 runs in 18 s leave 280 runs for 42 s
    assert lines[2] == "  dfrbp_CLK-Q: 120/400 runs (30 %), about 42 s left"
    assert lines[-1] == "  dfrbp_CLK-Q: 400/400 runs (100 %)"


def test_jump_over_tenths_gives_one_line():
    print("reporting a jump from 5 % to 38 % and on to 40 %")
    log = io.StringIO()
    report = reporter("nand2", stream=log)
    report(5, 100)
    assert log.getvalue() == ""
    report(38, 100)
    assert log.getvalue().count("\n") == 1 and "38/100 runs (38 %)" in log.getvalue()
    report(39, 100)
    assert log.getvalue().count("\n") == 1
    report(40, 100)
    assert log.getvalue().count("\n") == 2


def test_short_table_writes_every_report():
    print("reporting a table of 3 runs one at a time")
    log = io.StringIO()
    report = reporter("inv", stream=log)
    for done in (1, 2, 3):
        report(done, 3)
    assert [line.split(": ")[1][:8] for line in log.getvalue().splitlines()] == ["1/3 runs", "2/3 runs", "3/3 runs"]


def test_terminal_redraws_one_bar():
    print("drawing a bar on a terminal: 100 of 400 runs after 50 s")
    screen, clock = Terminal(), Clock()
    report = reporter("nand2", stream=screen, clock=clock)
    assert screen.getvalue() == ""
    clock.now = 50.0
    report(100, 400)
    drawn = screen.getvalue()
    print(repr(drawn))
    assert drawn.startswith("\r  nand2: [")
    assert "100/400 runs" in drawn and "\n" not in drawn

    # 100 runs in 50 s leave 300 runs for 150 s
    assert drawn.endswith(", about 2 min 30 s left")

    # pad over the longer previous bar, then end the line
    clock.now = 200.0
    report(400, 400)
    last = screen.getvalue()[len(drawn):]
    assert last.startswith("\r") and last.endswith("\n") and "400/400 runs" in last and "left" not in last
    assert len(last) == len(drawn) + 1


@pytest.mark.parametrize("seconds, words", [
    (0.4, "less than 1 s left"),
    (59.4, "about 59 s left"),
    (60, "about 1 min 0 s left"),
    (3599, "about 59 min 59 s left"),
    (3600, "about 1 h 0 min left"),
])
def test_time_left_words(seconds, words):
    print(f"checking {seconds} s reads {words!r}")
    assert time_left(seconds) == words


@pytest.mark.parametrize("done, total", [(401, 400), (-1, 400), (0, -1)])
def test_bad_counts_fail(done, total):
    print(f"checking {done} of {total} runs fails")
    report = reporter("dfrbp_D-CLK", stream=io.StringIO())
    with pytest.raises(ValueError, match="dfrbp_D-CLK"):
        report(done, total)


@pytest.mark.parametrize("stream", [io.StringIO, Terminal])
def test_empty_table_says_so_once(stream):
    print(f"reporting a table the cache held whole to a {stream.__name__}")
    out = stream()
    report = reporter("nor2", stream=out)
    report(0, 0)
    report(0, 0)
    assert out.getvalue() == "  nor2: no runs needed, the cache holds every sample\n"


def test_default_stream_is_stdout_at_call_time(capsys):
    report = runner.print_progress("xor2")
    report(4, 4)
    out = capsys.readouterr().out
    print("checking the old name writes to the captured output")
    assert out == "  xor2: 4/4 runs (100 %)\n"


def test_run_to_a_file_holds_no_carriage_return(tmp_path, monkeypatch):
    print("running a stand-in study with its output sent to a file")
    study_path = tmp_path / "progress.toml"
    study_path.write_text(stand_in_study("progress", 30, 10))
    monkeypatch.setattr(runner, "run_batch", stand_in)
    with open(tmp_path / "run.log", "w") as log, contextlib.redirect_stdout(log):
        code = cli.main(["run", "--study", str(study_path), "--build", str(tmp_path / "build")])
    text = (tmp_path / "run.log").read_text()
    lines = [line for line in text.splitlines() if " runs (" in line]
    print("\n".join(lines[:3]))
    assert code == 0
    assert "\r" not in text
    assert lines and lines[-1].endswith(" runs (100 %)")
