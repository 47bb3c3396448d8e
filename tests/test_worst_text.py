# Worst verdict of an arc

from mocorr.evaluate import judge
from mocorr.verdicts import worst_text


def verdict(response, error_ps, truth_ps=100.0, failed=0):
    return judge(response, "kriging", "spread", [truth_ps + error_ps], [truth_ps], failed)


def test_worst_in_both_orders():
    print("checking the larger error is named whichever comes first")
    small, large = verdict("a.cell_rise", 1.0), verdict("a.cell_fall", 4.0)
    for order in ([small, large], [large, small]):
        text = worst_text(order)
        print(f"  {text}")
        assert "a.cell_fall" in text and "4.00 %" in text


def test_bound_not_percentage_decides():
    print("checking the worst is judged against the bound: 1.9 ps on 10 ps beats 3 % on 100 ps")
    # 1.9 ps on a 10 ps delay is 0.95 of the 2 ps floor; 3 ps on 100 ps is 0.6 of 5 %
    floor, relative = verdict("a.rise_transition", 1.9, truth_ps=10.0), verdict("a.cell_rise", 3.0)
    for order in ([floor, relative], [relative, floor]):
        assert "a.rise_transition" in worst_text(order)


def test_failed_samples_come_first():
    print("checking a verdict with a failed sample is worst even when its points are exact")
    exact_but_failed, large = verdict("a.cell_rise", 0.0, failed=1), verdict("a.cell_fall", 4.0)
    for order in ([exact_but_failed, large], [large, exact_but_failed]):
        assert "1 failed" in worst_text(order)
