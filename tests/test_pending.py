# Pending list reader checks

import pytest

from mocorr.pending import PendingError, Row, compare_misses, gate_rows, is_gate, read_pending

GOOD = """\
# open items of the library

mocorr:liberty:sg13g2_dlhq_1/tt/present   the latch is left out until its arcs fit
accuracy:sg13g2_nand2_1/A-Y/tt    worst 6.1 % between grid points
  accuracy:droop:sg13g2_inv_1/A-Y/ss	droop corner not yet within bound
scope:sg13g2_sdfbbp_1   scan flip-flop with set and reset is out of scope
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    print("checking a good pending list is read with its line numbers")
    rows = read_pending(write(tmp_path, GOOD))
    assert [row.key for row in rows] == [
        "mocorr:liberty:sg13g2_dlhq_1/tt/present",
        "accuracy:sg13g2_nand2_1/A-Y/tt",
        "accuracy:droop:sg13g2_inv_1/A-Y/ss",
        "scope:sg13g2_sdfbbp_1",
    ]
    assert [row.line for row in rows] == [3, 4, 5, 6]
    assert rows[1].reason == "worst 6.1 % between grid points"
    assert rows[2].reason == "droop corner not yet within bound"


def test_duplicate_key(tmp_path):
    print("checking a duplicate key names its line")
    path = write(tmp_path, GOOD + "accuracy:sg13g2_nand2_1/A-Y/tt  listed twice\n")
    with pytest.raises(PendingError, match=r":7: .*listed again \(first on line 4\)"):
        read_pending(path)


def test_row_without_reason(tmp_path):
    print("checking a row without a reason names its line")
    path = write(tmp_path, "# header\naccuracy:sg13g2_inv_1/A-Y/tt   \n")
    with pytest.raises(PendingError, match=r":2: .*no reason"):
        read_pending(path)


def test_empty_key_part(tmp_path):
    print("checking a key with an empty part is refused")
    with pytest.raises(PendingError, match=r":1: .*empty part"):
        read_pending(write(tmp_path, "mocorr::delay   no check named\n"))
    with pytest.raises(PendingError, match=r":1: .*empty part"):
        read_pending(write(tmp_path, "accuracy:   trailing colon\n"))


def test_missing_file(tmp_path):
    print("checking a missing pending list fails")
    with pytest.raises(PendingError, match="no pending list"):
        read_pending(tmp_path / "pending")


@pytest.mark.parametrize(
    "key, gate",
    [
        ("mocorr:reference", True),
        ("mocorr:reference:tt", True),
        ("mocorr:arcs:sg13g2_inv_1/tt/delay/A-Y/rise", True),
        ("mocorr:arcs:sg13g2_inv_1/tt/slew/A-Y/fall", True),
        ("mocorr:arcs", True),
        ("mocorr:arcs:*", True),
        ("mocorr:arcs:sg13g2_inv_1/*", True),
        ("mocorr:arcs:sg13g2_inv_1/tt/energy/A", False),
        ("mocorr:arcs:*/energy/*", False),
        ("mocorr:arcs:sg13g2_inv_1/tt/capacitance/A", False),
        ("mocorr:paths", True),
        ("mocorr:paths:reg2reg", True),
        ("accuracy", True),
        ("accuracy:*", True),
        ("accuracy:sg13g2_nand2_1/*/tt", True),
        ("accuracy:droop:*", True),
        ("accuracy:sg13g2_nand2_1/A-Y/tt", False),
        ("accuracy:droop:sg13g2_nand2_1/A-Y/tt", False),
        ("mocorr:liberty:sg13g2_dlhq_1/tt/present", False),
        ("scope:sg13g2_sdfbbp_1", False),
    ],
)
def test_gate_detection(key, gate):
    print(f"checking {key} is {'a gate' if gate else 'no gate'}")
    assert is_gate(key) == gate


def test_gate_rows():
    print("checking gate_rows picks only the gates")
    rows = [Row("mocorr:reference", "kit median high", 1), Row("scope:x", "out of scope", 2), Row("accuracy:*", "all arcs", 3)]
    assert [row.line for row in gate_rows(rows)] == [1, 3]


def test_compare_misses_clean():
    print("checking a list that matches the misses has no problems")
    rows = [Row("accuracy:sg13g2_nand2_1/A-Y/tt", "worst 6.1 %", 4)]
    misses = {"accuracy:sg13g2_nand2_1/A-Y/tt": "worst 6.1 % at 40 ps, 12 fF"}
    assert compare_misses(misses, rows) == []


def test_compare_misses_unlisted():
    print("checking a miss with no row is a problem")
    problems = compare_misses({"accuracy:sg13g2_inv_1/A-Y/tt": "worst 5.4 %"}, [])
    assert len(problems) == 1
    assert "accuracy:sg13g2_inv_1/A-Y/tt" in problems[0] and "no pending row" in problems[0]


def test_compare_misses_passed_row():
    print("checking a listed arc that passes is a problem")
    rows = [Row("accuracy:sg13g2_nand2_1/A-Y/tt", "worst 6.1 %", 4), Row("scope:sg13g2_sdfbbp_1", "out of scope", 5)]
    problems = compare_misses({}, rows)
    assert len(problems) == 1
    assert "line 4" in problems[0] and "passes" in problems[0]


def test_compare_misses_gate_row():
    print("checking a gate row in the list is a problem")
    problems = compare_misses({}, [Row("accuracy:*", "every arc", 2)])
    assert len(problems) == 1
    assert "never be pending" in problems[0]
