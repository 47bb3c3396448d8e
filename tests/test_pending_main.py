# Pending list command checks

import pytest

from mocorr.pending import GATE_KEYS, gate_reason, main

SCOPE_ONLY = """\
# parts of the specification that are not built yet
scope:sg13g2_sdfbbp_1   scan flip-flop with set and reset is out of scope
scope:paths             whole-path timing is not built yet
scope:reference         the kit comparison is not built yet
"""


def say(capsys, text):
    # print past the capture, so progress shows while the command's output is checked
    with capsys.disabled():
        print(text)


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key, reason", [
    ("scope:paths", None),
    ("scope:reference", None),
    ("scope:mocorr:arcs:sg13g2_inv_1/tt/delay/A-Y/rise", None),
    ("paths:p1", GATE_KEYS["paths"]),
    ("paths", GATE_KEYS["paths"]),
    ("mocorr:reference", GATE_KEYS["reference"]),
    ("mocorr:paths:p1", GATE_KEYS["paths"]),
    ("mocorr:arcs:sg13g2_inv_1/tt/delay/A-Y/rise", GATE_KEYS["arcs"]),
    ("mocorr:arcs:sg13g2_inv_1/tt/leakage/A", None),
    ("accuracy:*", GATE_KEYS["accuracy"]),
    ("accuracy:sg13g2_inv_1/A-Y/tt", None),
])
def test_gate_reason(key, reason):
    print(f"checking the gate reason of {key}: {reason}")
    assert gate_reason(key) == reason


def test_gate_row_fails(tmp_path, capsys):
    say(capsys, "checking a list with a paths gate among scope rows returns 1 and names the row")
    path = write(tmp_path, SCOPE_ONLY + "paths:p1   the register path misses by 3 ps\n")
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "line 5: paths:p1 stands for whole paths" in out
    assert "4 rows, 1 accuracy gates" in out
    assert "scope:paths" not in out


def test_every_gate_printed(tmp_path, capsys):
    say(capsys, "checking every gate row is printed with its line")
    text = ("mocorr:reference   median error is high at ss\n"
            "scope:paths        not built yet\n"
            "accuracy:*         every arc\n")
    assert main([str(write(tmp_path, text))]) == 1
    out = capsys.readouterr().out
    assert "line 1: mocorr:reference stands for" in out
    assert "line 3: accuracy:* stands for" in out
    assert "line 2" not in out
    assert "3 rows, 2 accuracy gates" in out


def test_scope_rows_pass(tmp_path, capsys):
    say(capsys, "checking a list of scope rows only returns 0")
    assert main([str(write(tmp_path, SCOPE_ONLY))]) == 0
    out = capsys.readouterr().out
    assert "3 rows, 0 accuracy gates" in out
    assert "stands for" not in out


def test_empty_list_passes(tmp_path, capsys):
    say(capsys, "checking a list of comments only returns 0")
    assert main([str(write(tmp_path, "# nothing is pending\n\n"))]) == 0
    assert "0 rows, 0 accuracy gates" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("scope:sg13g2_sdfbbp_1\n", "has no reason"),
    ("scope::paths   an empty part\n", "empty part"),
    ("scope:paths   first\nscope:paths   again\n", "listed again"),
])
def test_garbled_list_fails(tmp_path, capsys, text, message):
    say(capsys, f"checking a garbled list returns 1 ({message})")
    assert main([str(write(tmp_path, text))]) == 1
    out = capsys.readouterr().out
    assert "pending: error:" in out and message in out


def test_missing_list_fails(tmp_path, capsys):
    say(capsys, "checking a missing list returns 1")
    assert main([str(tmp_path / "nolist")]) == 1
    assert "no pending list" in capsys.readouterr().out


def test_default_path(tmp_path, capsys, monkeypatch):
    say(capsys, "checking the default path is signoff/pending below the working folder")
    monkeypatch.chdir(tmp_path)
    assert main([]) == 1
    assert "no pending list at signoff/pending" in capsys.readouterr().out
    (tmp_path / "signoff").mkdir()
    write(tmp_path / "signoff", SCOPE_ONLY)
    assert main([]) == 0
    assert "3 rows, 0 accuracy gates" in capsys.readouterr().out
