# Accuracy checks on judging points

import csv

import numpy as np
import pytest

from mocorr.evaluate import (
    arc_passes,
    combined_word,
    histogram_counts,
    histogram_png,
    histogram_text,
    judge,
    markdown_table,
    point_errors,
    write_error_table,
)


def verdict_at(truth, pred, failed=0):
    return judge("delay", "kriging", "between", [pred], [truth], failed=failed)


def test_hand_calculation():
    print("checking 103 ps predicted on 100 ps gives 3 % and 3 ps")
    errors = point_errors([103.0], [100.0])
    assert errors.abs_ps[0] == pytest.approx(3.0)
    assert errors.rel[0] == pytest.approx(0.03)
    assert errors.spec_ratio[0] == pytest.approx(3.0 / 5.0)
    assert errors.write_ratio[0] == pytest.approx(3.0 / 3.5)


def test_write_bound_edge():
    print("checking 3.5 % is writable and 3.6 % is not")
    assert verdict_at(100.0, 103.5).writable
    assert verdict_at(100.0, 96.5).writable
    assert not verdict_at(100.0, 103.6).writable
    assert not verdict_at(100.0, 96.4).writable
    assert verdict_at(100.0, 103.6).passes


def test_spec_bound_edge():
    print("checking 5 % passes and 5.1 % does not")
    assert verdict_at(100.0, 105.0).passes
    assert verdict_at(100.0, 95.0).passes
    assert not verdict_at(100.0, 105.1).passes
    assert not verdict_at(100.0, 94.9).passes
    assert verdict_at(100.0, 105.1).outside == 1


def test_absolute_floors_at_small_delay():
    print("checking the 1.5 ps and 2 ps floors on a 10 ps delay")
    assert verdict_at(10.0, 11.4).writable
    assert not verdict_at(10.0, 11.6).writable
    assert verdict_at(10.0, 11.6).passes
    assert verdict_at(10.0, 12.0).passes
    assert not verdict_at(10.0, 12.1).passes


def test_negative_delay_uses_floor():
    print("checking a negative delay is judged by its magnitude and the 2 ps floor")
    assert verdict_at(-10.0, -11.9).passes
    assert not verdict_at(-10.0, -12.1).passes
    assert verdict_at(-100.0, -104.9).passes
    assert not verdict_at(-100.0, -105.2).passes


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_point_in_both_orders(order):
    print(f"checking the worst point is found with the points in order {order}")
    truth = np.array([100.0, 10.0, 1000.0])[list(order)]
    pred = np.array([104.0, 11.0, 1030.0])[list(order)]
    verdict = judge("delay", "rbf", "grid", pred, truth)

    # The ratios to the spec bound are 0.8, 0.5 and 0.6, so the 100 ps point is the worst
    assert verdict.worst_truth == 100.0
    assert verdict.worst_pred == 104.0
    assert verdict.worst_index == list(order).index(0)

    # check the largest error in ps and the largest relative error, which lie elsewhere
    assert verdict.worst_abs_ps == pytest.approx(30.0)
    assert verdict.worst_rel == pytest.approx(0.1)


def test_failed_sample_fails_a_perfect_fit():
    print("checking one failed simulation fails an otherwise exact group")
    verdict = judge("slew", "kriging", "grid", [50.0, 60.0], [50.0, 60.0], failed=1)
    assert verdict.outside == 0
    assert not verdict.passes
    assert not verdict.writable
    assert judge("slew", "kriging", "grid", [50.0, 60.0], [50.0, 60.0]).writable


@pytest.mark.parametrize("pred, truth", [([np.nan], [10.0]), ([10.0], [np.nan]), ([], []), ([1.0, 2.0], [1.0])])
def test_bad_input_fails(pred, truth):
    print(f"checking judge refuses pred={pred} truth={truth}")
    with pytest.raises(ValueError):
        judge("delay", "kriging", "grid", pred, truth)


def test_bad_failed_count():
    print("checking a negative or fractional failed count is refused")
    with pytest.raises(ValueError):
        judge("delay", "kriging", "grid", [1.0], [1.0], failed=-1)
    with pytest.raises(ValueError):
        judge("delay", "kriging", "grid", [1.0], [1.0], failed=0.5)


def test_arc_passes():
    print("checking an arc passes only when every verdict passes and is writable")
    good = verdict_at(100.0, 101.0)
    loose = verdict_at(100.0, 104.0)
    assert arc_passes([good, good])
    assert not arc_passes([good, loose])
    assert not arc_passes([loose, good])
    with pytest.raises(ValueError):
        arc_passes([])


def test_histogram_bins():
    print("checking bin edges of the histogram")
    counts = histogram_counts([0.0, 0.005, 0.0051, 0.01, 0.02, 0.035, 0.036, 0.05, 0.051])
    assert list(counts) == [2, 2, 1, 1, 2, 1]
    text = histogram_text([0.001, 0.001, 0.04], "delay A-Y")
    print(text)
    lines = text.splitlines()
    assert lines[0] == "delay A-Y"
    assert len(lines) == 7
    assert lines[1].endswith(" 2") and "#" in lines[1]
    assert lines[5].endswith(" 1")
    with pytest.raises(ValueError):
        histogram_text([0.01, np.nan], "garbled")
    with pytest.raises(ValueError):
        histogram_text([], "empty")


GRID = {("kriging", "latin-hypercube"): [0.001, 0.02], ("rbf", "latin-hypercube"): [0.01, 0.06],
        ("kriging", "lola-voronoi"): [0.002], ("rbf", "lola-voronoi"): [0.04, 0.03]}


def test_histogram_png(tmp_path):
    print("checking the PNG histogram of two methods under two samplers is written")
    path = histogram_png(GRID, ["kriging", "rbf"], ["latin-hypercube", "lola-voronoi"], tmp_path / "errors.png",
                         "delay A-Y")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("drop", [("rbf", "lola-voronoi"), ("kriging", "latin-hypercube")])
def test_histogram_png_refuses_a_missing_panel(tmp_path, drop):
    print(f"checking a histogram without {drop} fails rather than drawing an empty panel")
    errors = {key: value for key, value in GRID.items() if key != drop}
    with pytest.raises(ValueError, match=f"nothing for {drop[0]} under {drop[1]}"):
        histogram_png(errors, ["kriging", "rbf"], ["latin-hypercube", "lola-voronoi"], tmp_path / "e.png", "t")
    errors[drop] = []
    with pytest.raises(ValueError, match="nothing for"):
        histogram_png(errors, ["kriging", "rbf"], ["latin-hypercube", "lola-voronoi"], tmp_path / "e.png", "t")
    with pytest.raises(ValueError, match="no methods"):
        histogram_png({}, [], ["latin-hypercube"], tmp_path / "none.png", "empty")
    assert not (tmp_path / "e.png").exists()


def test_tables(tmp_path):
    print("checking the CSV and markdown error tables")
    verdicts = [verdict_at(100.0, 101.0), verdict_at(100.0, 104.0), verdict_at(100.0, 106.0)]
    path = write_error_table(verdicts, tmp_path / "errors.csv")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["response", "method", "sampler", "group", "points", "failed", "worst %", "worst ps", "mean %",
                       "outside", "verdict"]
    assert [row[-1] for row in rows[1:]] == ["pass", "miss", "fail"]
    assert rows[1][2] == "latin-hypercube"
    assert rows[3][6] == "6.00" and rows[3][7] == "6.00" and rows[3][9] == "1"

    text = markdown_table(verdicts)
    print(text)
    assert text.count("\n") == 5
    assert "| delay | kriging | latin-hypercube | between | 1 | 0 | 4.00 | 4.00 | 4.00 | 0 | miss |" in text
    with pytest.raises(ValueError):
        markdown_table([])
    with pytest.raises(ValueError):
        write_error_table([], tmp_path / "empty.csv")


@pytest.mark.parametrize("truth, pred, word", [(100.0, 103.5, "pass"), (100.0, 103.6, "miss"),
                                               (100.0, 105.0, "miss"), (100.0, 105.1, "fail")])
def test_verdict_words_at_both_bounds(truth, pred, word):
    print(f"checking {pred:g} ps against {truth:g} ps is a {word}")
    assert verdict_at(truth, pred).label == word


def test_failed_sample_is_a_fail():
    print("checking a failed sample makes an exact response a fail")
    assert judge("delay", "rbf", "spread", [50.0], [50.0], failed=1).label == "fail"


@pytest.mark.parametrize("words, worst", [(["pass", "miss"], "miss"), (["miss", "pass"], "miss"),
                                          (["miss", "fail"], "fail"), (["fail", "miss"], "fail"),
                                          (["pass", "pass"], "pass")])
def test_combined_word_is_the_worst(words, worst):
    print(f"checking {' and '.join(words)} combine to {worst}")
    assert combined_word(words) == worst


@pytest.mark.parametrize("words", [[], ["pass", "writable"]])
def test_combined_word_refuses_bad_input(words):
    print(f"checking {words} can't be combined")
    with pytest.raises(ValueError):
        combined_word(words)
