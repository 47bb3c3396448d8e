# Arcs taken over several side states

import numpy as np
import pytest

from mocorr import liberty
from mocorr.records import FlowError
from mocorr.stages.write import greatest, sources_verdict

SLEW = np.array([18.6, 100.0, 300.0, 700.0, 1263.0, 2507.0])
LOAD = np.array([1.0, 10.0, 50.0, 300.0])


# Two side states whose delays cross at a slew of 500 ps; the faster state in delay has the slower slew there

def state_a(slew, load):
    return {"cell_rise": 100.0 + 0.5 * slew + 2.0 * load, "rise_transition": 40.0 + 0.10 * slew + 3.0 * load}


def state_b(slew, load):
    return {"cell_rise": 250.0 + 0.2 * slew + 2.0 * load, "rise_transition": 20.0 + 0.16 * slew + 3.0 * load}


def table_of(states, group):
    def predict(slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        return greatest([state(slew, load)[group] for state in states]).reshape(slew.shape)
    return liberty.refine_table(predict, SLEW, LOAD, group=group)


@pytest.mark.parametrize("order", ["a-b", "b-a"])
def test_each_table_is_its_own_maximum(order):
    print(f"checking the greatest over two crossing states, states in order {order}")
    states = [state_a, state_b] if order == "a-b" else [state_b, state_a]
    for group in ("cell_rise", "rise_transition"):
        index_1, index_2, values = table_of(states, group)
        slew, load = np.meshgrid(index_1, index_2, indexing="ij")
        expected = np.maximum(state_a(slew, load)[group], state_b(slew, load)[group])
        assert np.allclose(values, expected)


def test_slew_table_has_no_step():
    print("checking that the slew table of the greatest has no step where the delays cross")
    index_1, index_2, values = table_of([state_a, state_b], "rise_transition")

    # bound each interval's change by the steeper state's slope
    steps = np.abs(np.diff(values, axis=0)) / np.diff(index_1)[:, None]
    print(f"  steepest slope along the slew axis {steps.max():.4f} ps/ps, states 0.10 and 0.16")
    assert steps.max() <= 0.16 + 1e-9

    # the slew of the state that is slower in delay drops by 10 ps where the delays cross
    fine = np.arange(18.6, 2507.0, 1.0)
    delays_a, delays_b = state_a(fine, 1.0)["cell_rise"], state_b(fine, 1.0)["cell_rise"]
    slow_state = np.where(delays_a >= delays_b, state_a(fine, 1.0)["rise_transition"],
                          state_b(fine, 1.0)["rise_transition"])
    jump = np.abs(np.diff(slow_state)).max()
    print(f"  slew taken from the slowest state in delay: largest change over 1 ps of slew {jump:.2f} ps")
    assert jump > 9.0


def test_greatest_needs_a_state():
    print("checking that an arc with no state has no table")
    with pytest.raises(FlowError, match="without a measured state"):
        greatest([])


def test_greatest_in_both_orders():
    print("checking the greatest of unequal values in both orders")
    first, second = np.array([1.0, 5.0, 3.0]), np.array([2.0, 4.0, 3.5])
    assert greatest([first, second]).tolist() == [2.0, 5.0, 3.5]
    assert greatest([second, first]).tolist() == [2.0, 5.0, 3.5]


# Verdict of an arc over its states

class Written:
    def __init__(self, sources):
        self.sources = sources


WORDS = {"CLK-Q@SCE=0": ("pass", "within 2.1 %"), "CLK-Q@SCE=1": ("fail", "worst 6.3 %")}


@pytest.mark.parametrize("order", [["CLK-Q@SCE=0", "CLK-Q@SCE=1"], ["CLK-Q@SCE=1", "CLK-Q@SCE=0"]])
def test_arc_fails_when_a_state_fails(order):
    print(f"checking that one failing state fails the arc, states in order {order}")
    verdict_at = sources_verdict(lambda cell, key: WORDS[key])
    word, text = verdict_at("sg13g2_sdfbbp_1", Written([("table", key) for key in order]))
    assert word == "fail"
    assert "CLK-Q@SCE=1: worst 6.3 %" in text and "CLK-Q@SCE=0: within 2.1 %" in text


def test_arc_of_one_state():
    print("checking that an arc of one state keeps that state's word and text")
    verdict_at = sources_verdict(lambda cell, key: WORDS[key])
    assert verdict_at("sg13g2_sdfbbp_1", Written([("table", "CLK-Q@SCE=0")])) == ("pass", "within 2.1 %")


def test_arc_without_state():
    print("checking that an arc with no measured state fails")
    verdict_at = sources_verdict(lambda cell, key: WORDS[key])
    assert verdict_at("sg13g2_sdfbbp_1", Written([]))[0] == "fail"
